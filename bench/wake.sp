* Enable to first valid decision, with the sequencer

.include ../design/checker.spice
.include supplies.inc
.include logic.inc

* INPUTS
* Seven enable cycles, each 2 us high after 1 us low, with the inputs set 0.5 us before en
* rises. vc = +150 mV, outside the window, in the first two, so the first valid decision
* is alarm_hi. Inside the window in the other five, where no alarm may come from ready on:
* vc = 0, then vc = +0.8 Vth and -0.8 Vth at vd = 0 and at vd = 400 mV. The sources sit at
* (0.8 Vth - 5 mV)/0.964 and (-0.8 Vth - 5 mV)/0.964, since the 1 kohm sources scale vc by
* about 0.964 at the pins and vref's sinks the I0 string's 5 uA.
vcm cm 0 1.65
vcommon c cm pwl(0 0.15 5.7u 0.15 5.701u 0 8.7u 0 8.701u 0.036 11.7u 0.036 11.701u -0.047
+ 14.7u -0.047 14.701u 0.078 17.7u 0.078 17.701u -0.088)
vhalf_1 s1 c pwl(0 0 14.7u 0 14.701u 0.2)
vhalf_2 c s2 pwl(0 0 14.7u 0 14.701u 0.2)

* MACRO
* en rises at 0.2 + 3k us and falls 2 us later, k = 0 to 6
ven en 0 pwl(0 0 0.2u 0 0.201u {dvdd} 2.2u {dvdd} 2.201u 0
+ 3.2u 0 3.201u {dvdd} 5.2u {dvdd} 5.201u 0 6.2u 0 6.201u {dvdd} 8.2u {dvdd} 8.201u 0
+ 9.2u 0 9.201u {dvdd} 11.2u {dvdd} 11.201u 0 12.2u 0 12.201u {dvdd} 14.2u {dvdd} 14.201u 0
+ 15.2u 0 15.201u {dvdd} 17.2u {dvdd} 17.201u 0 18.2u 0 18.201u {dvdd} 20.2u {dvdd} 20.201u 0)
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 en clk rst_n 0 alarm_hi alarm_lo ready test_fail avdd 0 dvdd 0 checker

.option method=gear reltol=1e-4
.control
save v(en) v(ready) v(alarm_hi) v(alarm_lo) v(dvdd) v(xdut.pd_b) v(xdut.xcore.vrep)
+ v(v1) v(v2) v(vref)
set wr_singlescale
set wr_vecnames

* The sequencer runs in one Icarus process, which a second analysis can't restart.
tran 0.5n 20.3u 0 2n
let half = v(dvdd)[0]/2
set logic_half = $&half
meas tran t_first trig v(en) val=$logic_half rise=1 targ v(alarm_hi) val=$logic_half rise=1
meas tran t_second trig v(en) val=$logic_half rise=2 targ v(alarm_hi) val=$logic_half rise=2
let t_valid_ns = t_first*1e9
print t_valid_ns
let t_valid_ns = t_second*1e9
print t_valid_ns

* Where the in-window cases sit at the pins, as a fraction of the law's half-width
let vcpin = (v(v1) + v(v2))/2 - v(vref)
let vdpin = v(v1) - v(v2)
* Each case has measures of its own name, so that one that fails leaves nothing to print.
foreach case 3 4 5 6
  let start = 0.5u + 3u*$case
  let stop = start + 1.6u
  meas tran vc_mean_$case avg vcpin from=$&start to=$&stop
  meas tran vd_mean_$case avg vdpin from=$&start to=$&stop
  let position = vc_mean_{$case}/(0.125*abs(vd_mean_{$case}) + 0.05)
  print position
end
wrdata wake.txt v(en) v(ready) v(alarm_hi) v(alarm_lo) v(xdut.pd_b) v(xdut.xcore.vrep)
.endc

.end
