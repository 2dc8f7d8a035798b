* Enable to first valid decision, with the sequencer

.include ../design/checker.spice
.include supplies.inc
.include logic.inc

* INPUTS
* vc = +150 mV, outside the window, for the first two enable cycles, so the first valid
* decision is alarm_hi; vc = 0 for the third, so no alarm may come at all.
vcm cm 0 1.65
vcommon c cm pwl(0 0.15 6.5u 0.15 6.501u 0)
vhalf_1 s1 c 0
vhalf_2 c s2 0

* MACRO
* en rises at 0.2, 4 and 7 us, and falls at 3 and 6 us
ven en 0 pwl(0 0 0.2u 0 0.201u {dvdd} 3u {dvdd} 3.001u 0 4u 0 4.001u {dvdd}
+ 6u {dvdd} 6.001u 0 7u 0 7.001u {dvdd})
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 en clk rst_n alarm_hi alarm_lo ready avdd 0 dvdd 0 checker

.option method=gear reltol=1e-4
.control
save v(en) v(ready) v(alarm_hi) v(alarm_lo) v(dvdd) v(xdut.pd_b) v(xdut.xcore.vrep)
set wr_singlescale
set wr_vecnames

* The sequencer runs in one Icarus process, which a second analysis can't restart.
tran 0.5n 10u 0 2n
let half = v(dvdd)[0]/2
set logic_half = $&half
meas tran t_first trig v(en) val=$logic_half rise=1 targ v(alarm_hi) val=$logic_half rise=1
meas tran t_second trig v(en) val=$logic_half rise=2 targ v(alarm_hi) val=$logic_half rise=2
let t_valid_ns = t_first*1e9
print t_valid_ns
let t_valid_ns = t_second*1e9
print t_valid_ns
wrdata wake.txt v(en) v(ready) v(alarm_hi) v(alarm_lo) v(xdut.pd_b) v(xdut.xcore.vrep)
.endc

.end
