* Self-test at wake with an error already standing, and one healthy case

.include ../design/checker.spice
.include supplies.inc
.include logic.inc

* INPUTS
* Four enable cycles with test high, each 2.5 us high after 0.5 us low, the inputs set 0.25 us
* after en falls: vc = 0 at vd = 0, where the self-test runs and must pass; then vc = +0.36 V
* and -0.36 V at vd = 0, beyond the window and beyond what the test's -V_T phase could pull
* back inside; then vd = 1.2 V at vc = 0, beyond the range trip. In the last three the
* sequencer must skip the test and show the alarm or code 11 at ready.
vcm cm 0 1.65
vcommon c cm pwl(0 0 2.95u 0 2.951u 0.373 5.95u 0.373 5.951u -0.373 8.95u -0.373 8.951u 0)
vhalf_1 s1 c pwl(0 0 8.95u 0 8.951u 0.6)
vhalf_2 c s2 pwl(0 0 8.95u 0 8.951u 0.6)
vtest test 0 {dvdd}

* MACRO
* en rises at 0.2 + 3k us and falls 2.5 us later, k = 0 to 3
ven en 0 pwl(0 0 0.2u 0 0.201u {dvdd} 2.7u {dvdd} 2.701u 0
+ 3.2u 0 3.201u {dvdd} 5.7u {dvdd} 5.701u 0 6.2u 0 6.201u {dvdd} 8.7u {dvdd} 8.701u 0
+ 9.2u 0 9.201u {dvdd} 11.7u {dvdd} 11.701u 0)
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 en clk rst_n test alarm_hi alarm_lo ready test_fail avdd 0 dvdd 0 checker

.option method=gear reltol=1e-4
.control
save v(en) v(ready) v(alarm_hi) v(alarm_lo) v(test_fail) v(dvdd) v(xdut.test_up) v(xdut.test_down)
set wr_singlescale
set wr_vecnames
tran 0.5n 11.8u 0 2n
let half = v(dvdd)[0]/2
set logic_half = $&half

* HEALTHY CASE
meas tran fail_peak_quick max v(test_fail) from=0.2u to=2.69u
let quick_failures = fail_peak_quick gt half
print quick_failures
meas tran up_peak_quick max v(xdut.test_up) from=0.2u to=2.69u
meas tran down_peak_quick max v(xdut.test_down) from=0.2u to=2.69u
let quick_tested = (up_peak_quick gt half)*(down_peak_quick gt half)
print quick_tested
meas tran t_ready_quick trig v(en) val=$logic_half rise=1 targ v(ready) val=$logic_half rise=1
let t_quick_ns = t_ready_quick*1e9
print t_quick_ns

* STANDING ERRORS
meas tran t_hi trig v(en) val=$logic_half rise=2 targ v(alarm_hi) val=$logic_half rise=1 td=3.2u
let t_standing_hi_ns = t_hi*1e9
print t_standing_hi_ns
meas tran t_lo trig v(en) val=$logic_half rise=3 targ v(alarm_lo) val=$logic_half rise=1 td=6.2u
let t_standing_lo_ns = t_lo*1e9
print t_standing_lo_ns
meas tran t_range_hi trig v(en) val=$logic_half rise=4 targ v(alarm_hi) val=$logic_half rise=1 td=9.2u
meas tran t_range_lo trig v(en) val=$logic_half rise=4 targ v(alarm_lo) val=$logic_half rise=1 td=9.2u
let later = (t_range_hi gt t_range_lo)*t_range_hi + (t_range_hi le t_range_lo)*t_range_lo
let t_standing_range_ns = later*1e9
print t_standing_range_ns
meas tran fail_peak_standing max v(test_fail) from=3.2u to=11.7u
meas tran up_peak_standing max v(xdut.test_up) from=3.2u to=11.7u
meas tran down_peak_standing max v(xdut.test_down) from=3.2u to=11.7u
let standing_tested = (up_peak_standing gt half) + (down_peak_standing gt half)
print standing_tested
let standing_failures = fail_peak_standing gt half
print standing_failures
wrdata wake_standing.txt v(en) v(ready) v(alarm_hi) v(alarm_lo)
.endc

.end
