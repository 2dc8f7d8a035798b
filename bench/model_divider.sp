* Divider block run for the model: vcd and v1d - v2d against the pins, in the core

* The divider's loads are the DDA's pair A and the FDTA's input pair, whose input capacitance
* is only right with their own loops closed, so the divider is run in the core and read at its
* own nodes.
.include ../design/checker_core.spice
.include supplies.inc

* INPUTS
vcm cm 0 1.65
vcommon c cm dc 0 ac 0
* s1 = 1.65 V + vc + h and s2 = 1.65 V + vc - h at the sources
vhalf h 0 dc 0 ac 0
ehalf_1 s1 c h 0 1
ehalf_2 c s2 h 0 1

* MACRO
vpd pd_b 0 {dvdd}
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 pd_b 0 0 hi lo range avdd 0 dvdd 0 checker_core
xload_hi hi 0 cparasitic c=20f
xload_lo lo 0 cparasitic c=20f

.control
save v(v1) v(v2) v(vref) v(xdut.v1d) v(xdut.v2d) v(xdut.vcd)
set wr_singlescale
set wr_vecnames

* STATIC TRANSFER
* vc from -200 to +200 mV at vd = 0, then vd from -0.8 to +0.8 V at vc = 0.
dc vcommon -0.2 0.2 0.01
let vc_pin = (v(v1) + v(v2))/2 - v(vref)
let vd_pin = v(v1) - v(v2)
let x = v(xdut.vcd) - v(vref)
let u = v(xdut.v1d) - v(xdut.v2d)
wrdata divider_cm.txt vc_pin vd_pin x u
dc vhalf -0.4 0.4 0.02
let vc_pin = (v(v1) + v(v2))/2 - v(vref)
let vd_pin = v(v1) - v(v2)
let x = v(xdut.vcd) - v(vref)
let u = v(xdut.v1d) - v(xdut.v2d)
wrdata divider_dm.txt vc_pin vd_pin x u

* SMALL SIGNAL
* The common mode, then the difference, each against its own pin value.
alter vcommon ac = 1
ac dec 40 10k 200meg
let x_ratio = (v(xdut.vcd) - v(vref))/((v(v1) + v(v2))/2 - v(vref))
let cm_mag = mag(x_ratio)
let cm_phase = cph(x_ratio)
wrdata divider_cm_ac.txt cm_mag cm_phase
alter vcommon ac = 0
alter vhalf ac = 1
ac dec 40 10k 200meg
let u_ratio = (v(xdut.v1d) - v(xdut.v2d))/(v(v1) - v(v2))
let dm_mag = mag(u_ratio)
let dm_phase = cph(u_ratio)
wrdata divider_dm_ac.txt dm_mag dm_phase
.endc

.end
