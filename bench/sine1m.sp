* Sine of 400 mV peak difference at 1m, with and without an in-window common mode

.include ../design/checker.spice
.include supplies.inc
.include logic.inc

* INPUTS
* From 2 us, 20 cycles with vc = 0, then 20 with vc = +0.2*vd and 20 with vc = -0.2*vd.
* At the peaks vc is 80 mV against a threshold of 100 mV, so the window must follow |vd|.
vcm cm 0 1.65
bcommon c cm v=0.08*sin(2*pi*1meg*(time-2u))*(u(time-22u)-2*u(time-42u))
vhalf_1 s1 c sin(0 0.2 1meg 2u)
vhalf_2 c s2 sin(0 0.2 1meg 2u)

* MACRO
ven en 0 pwl(0 0 0.1u 0 0.101u {dvdd})
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 en clk rst_n 0 alarm_hi alarm_lo ready test_fail avdd 0 dvdd 0 checker

.option method=gear reltol=1e-4
.control
save v(alarm_hi) v(alarm_lo) v(ready)
set wr_singlescale
set wr_vecnames
tran 1n 62u 0 5n
wrdata sine.txt v(alarm_hi) v(alarm_lo) v(ready)
.endc

.end
