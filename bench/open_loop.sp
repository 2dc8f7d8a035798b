* DDA loop gain opened at vo, on every tap, at vc = 0 and with vw held at each trip point

.include ../design/checker_core.spice
.include supplies.inc

* scripts/open_loop.tcl runs this deck on the netlist with each DDA opened at vo, where
* the loop through fb and the loop through vrep both pass.
.csparam near_trip = 0
.csparam at_vo = 1
.include loop_gain.inc

.end
