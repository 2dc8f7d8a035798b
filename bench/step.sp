* Common-mode step to alarm delay

.include ../design/checker.spice
.include supplies.inc
.include logic.inc

* INPUTS
* +150 mV and -150 mV steps of vc, each held 1 us with 1 ns edges: at vd = 0 from 3 us,
* and at vd = 400 mV from 8.5 us, where the lower trip sits nearest the nMOS threshold.
vcm cm 0 1.65
vcommon c cm pwl(0 0 3u 0 3.001u 0.15 4u 0.15 4.001u 0 5u 0 5.001u -0.15 6u -0.15 6.001u 0
+ 8.5u 0 8.501u 0.15 9.5u 0.15 9.501u 0 10.5u 0 10.501u -0.15 11.5u -0.15 11.501u 0)
vhalf_1 s1 c pwl(0 0 7u 0 7.001u 0.2)
vhalf_2 c s2 pwl(0 0 7u 0 7.001u 0.2)

* MACRO
ven en 0 pwl(0 0 0.1u 0 0.101u {dvdd})
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 en clk rst_n 0 alarm_hi alarm_lo ready test_fail avdd 0 dvdd 0 checker

.option method=gear reltol=1e-4
.control
save v(v1) v(v2) v(vref) v(alarm_hi) v(alarm_lo) v(dvdd) v(xdut.xcore.vw) v(xdut.xcore.vrep)
tran 0.5n 12u 0 2n
let vcpin = (v(v1) + v(v2))/2 - v(vref)
let vdpin = v(v1) - v(v2)
let vw_rep = v(xdut.xcore.vw) - v(xdut.xcore.vrep)
set wr_singlescale
set wr_vecnames
wrdata step.txt vcpin vdpin vw_rep v(alarm_hi) v(alarm_lo)
let half = v(dvdd)[0]/2
set logic_half = $&half
foreach start 2.9u 8.4u
  meas tran t_up trig vcpin val=0.075 rise=1 td=$start targ v(alarm_hi) val=$logic_half rise=1 td=$start
  let t_up_ns = t_up*1e9
  print t_up_ns
end
foreach start 4.9u 10.4u
  meas tran t_down trig vcpin val=-0.075 fall=1 td=$start targ v(alarm_lo) val=$logic_half rise=1 td=$start
  let t_down_ns = t_down*1e9
  print t_down_ns
end
.endc

.end
