* Range alarm delay on a step of the difference, to code 11 at the alarms

.include ../design/checker.spice
.include supplies.inc
.include logic.inc

* INPUTS
* vd steps 0.4 -> 1.2 V at 3 us and back at 4.5 us, then -0.4 -> -1.2 V at 8 us and back at
* 9.5 us, with 1 ns edges and vc = 0
vcm cm 0 1.65
vcommon c cm 0
vhalf_1 s1 c pwl(0 0.2 3u 0.2 3.001u 0.6 4.5u 0.6 4.501u 0.2 6u 0.2 6.2u -0.2 8u -0.2 8.001u -0.6
+ 9.5u -0.6 9.501u -0.2)
vhalf_2 c s2 pwl(0 0.2 3u 0.2 3.001u 0.6 4.5u 0.6 4.501u 0.2 6u 0.2 6.2u -0.2 8u -0.2 8.001u -0.6
+ 9.5u -0.6 9.501u -0.2)

* MACRO
ven en 0 pwl(0 0 0.1u 0 0.101u {dvdd})
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 en clk rst_n 0 alarm_hi alarm_lo ready test_fail avdd 0 dvdd 0 checker

.option method=gear reltol=1e-4
.control
save v(v1) v(v2) v(alarm_hi) v(alarm_lo) v(ready) v(dvdd)
tran 0.5n 11u 0 2n
let vdpin = v(v1) - v(v2)
let half = v(dvdd)[0]/2
set logic_half = $&half
set wr_singlescale
set wr_vecnames
wrdata range_step.txt v(alarm_hi) v(alarm_lo) v(ready)

* Code 11 comes when the later of the two alarms rises.
meas tran t_pos_hi trig vdpin val=0.8 rise=1 td=2.9u targ v(alarm_hi) val=$logic_half rise=1 td=2.9u
meas tran t_pos_lo trig vdpin val=0.8 rise=1 td=2.9u targ v(alarm_lo) val=$logic_half rise=1 td=2.9u
meas tran t_neg_hi trig vdpin val=-0.8 fall=1 td=7.9u targ v(alarm_hi) val=$logic_half rise=1 td=7.9u
meas tran t_neg_lo trig vdpin val=-0.8 fall=1 td=7.9u targ v(alarm_lo) val=$logic_half rise=1 td=7.9u
let t_pos = (t_pos_hi gt t_pos_lo)*t_pos_hi + (t_pos_hi le t_pos_lo)*t_pos_lo
let t_neg = (t_neg_hi gt t_neg_lo)*t_neg_hi + (t_neg_hi le t_neg_lo)*t_neg_lo
let t_range_ns = t_pos*1e9
print t_range_ns
let t_range_ns = t_neg*1e9
print t_range_ns
.endc

.end
