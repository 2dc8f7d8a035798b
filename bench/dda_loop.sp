* DDA loop gain on every tap, at vc = 0 and with vw held at each trip point

.include ../design/checker_core.spice
.include supplies.inc

.csparam near_trip = 0
.csparam at_vo = 0
.include loop_gain.inc

.end
