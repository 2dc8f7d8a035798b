* Enable to first valid decision with the self-test, inside the window

.include ../design/checker.spice
.include supplies.inc
.include logic.inc

* INPUTS
* Nine enable cycles with test high, each 2.5 us high after 0.5 us low, the inputs set 0.25 us
* after en falls. vc = 0, +0.8 Vth and -0.8 Vth at vd = 0, 400 and 800 mV, so the self-test
* must pass in every case and no alarm may come from ready on. The sources sit at
* (+-0.8 Vth - 5 mV)/0.964, as in the wake bench.
vcm cm 0 1.65
vcommon c cm pwl(0 0 2.95u 0 2.951u 0.0363 5.95u 0.0363 5.951u -0.0467
+ 8.95u -0.0467 8.951u 0 11.95u 0 11.951u 0.0778 14.95u 0.0778 14.951u -0.0882
+ 17.95u -0.0882 17.951u 0 20.95u 0 20.951u 0.1193 23.95u 0.1193 23.951u -0.1297)
vhalf_1 s1 c pwl(0 0 8.95u 0 8.951u 0.2 17.95u 0.2 17.951u 0.4)
vhalf_2 c s2 pwl(0 0 8.95u 0 8.951u 0.2 17.95u 0.2 17.951u 0.4)
vtest test 0 {dvdd}

* MACRO
* en rises at 0.2 + 3k us and falls 2.5 us later, k = 0 to 8
ven en 0 pwl(0 0 0.2u 0 0.201u {dvdd} 2.7u {dvdd} 2.701u 0
+ 3.2u 0 3.201u {dvdd} 5.7u {dvdd} 5.701u 0 6.2u 0 6.201u {dvdd} 8.7u {dvdd} 8.701u 0
+ 9.2u 0 9.201u {dvdd} 11.7u {dvdd} 11.701u 0 12.2u 0 12.201u {dvdd} 14.7u {dvdd} 14.701u 0
+ 15.2u 0 15.201u {dvdd} 17.7u {dvdd} 17.701u 0 18.2u 0 18.201u {dvdd} 20.7u {dvdd} 20.701u 0
+ 21.2u 0 21.201u {dvdd} 23.7u {dvdd} 23.701u 0 24.2u 0 24.201u {dvdd} 26.7u {dvdd} 26.701u 0)
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 en clk rst_n test alarm_hi alarm_lo ready test_fail avdd 0 dvdd 0 checker

.option method=gear reltol=1e-4
.control
save v(en) v(ready) v(alarm_hi) v(alarm_lo) v(test_fail) v(dvdd) v(v1) v(v2) v(vref)
+ v(xdut.test_up) v(xdut.test_down) v(xdut.hi) v(xdut.lo) v(xdut.xcore.vw) v(xdut.xcore.vrep)
set wr_singlescale
set wr_vecnames

* The sequencer runs in one Icarus process, which a second analysis can't restart.
tran 0.5n 26.8u 0 2n
let half = v(dvdd)[0]/2
set logic_half = $&half
let vcpin = (v(v1) + v(v2))/2 - v(vref)
let vdpin = v(v1) - v(v2)

* Each case has measures of its own name, so that one that fails leaves nothing to print.
let failures = 0
let tested = 0
foreach case 0 1 2 3 4 5 6 7 8
  let start = 0.2u + 3u*$case
  let stop = start + 2.49u
  meas tran fail_peak_$case max v(test_fail) from=$&start to=$&stop
  let failures = failures + (fail_peak_{$case} gt half)
  meas tran up_peak_$case max v(xdut.test_up) from=$&start to=$&stop
  meas tran down_peak_$case max v(xdut.test_down) from=$&start to=$&stop
  let tested = tested + (up_peak_{$case} gt half)*(down_peak_{$case} gt half)
  meas tran t_ready_$case trig v(en) val=$logic_half rise=1 td=$&start targ v(ready) val=$logic_half rise=1 td=$&start
  let t_wake_ns = t_ready_{$case}*1e9
  print t_wake_ns
  let settled = start + 1.5u
  meas tran vc_mean_$case avg vcpin from=$&settled to=$&stop
  meas tran vd_mean_$case avg vdpin from=$&settled to=$&stop
  let position = vc_mean_{$case}/(0.125*abs(vd_mean_{$case}) + 0.05)
  print position
end
let test_failures = failures
print test_failures
let tests_run = tested
print tests_run
let vw_rep = v(xdut.xcore.vw) - v(xdut.xcore.vrep)
wrdata wake_test.txt v(en) v(ready) v(alarm_hi) v(alarm_lo) v(xdut.test_up) v(xdut.test_down)
+ v(xdut.hi) v(xdut.lo) v(test_fail) vw_rep
.endc

.end
