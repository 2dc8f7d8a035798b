* DDA loop gain on every tap with a window first stage just off its trip

.include ../design/checker_core.spice
.include supplies.inc

.csparam near_trip = 1
.csparam at_vo = 0
.include loop_gain.inc

.end
