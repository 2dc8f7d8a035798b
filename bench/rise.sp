* Threshold rise from zero to 400 mV difference

.include ../design/checker_core.spice
.include supplies.inc

* INPUTS
* s1 = 1.65 V + vc + vd/2, s2 = 1.65 V + vc - vd/2; vc is swept at each vd
vcm cm 0 1.65
vcommon c cm 0
vhalf_1 s1 c 0
vhalf_2 c s2 0

* MACRO
vpd pd_b 0 {dvdd}
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 pd_b 0 0 hi lo range avdd 0 dvdd 0 checker_core
xload_hi hi 0 cparasitic c=20f
xload_lo lo 0 cparasitic c=20f

.control
save v(v1) v(v2) v(vref) v(hi) v(lo) v(dvdd)

* ZERO DIFFERENCE
* Results are kept in variables, since each analysis opens a new plot.
dc vcommon 0 0.2 0.0005
let vcpin = (v(v1) + v(v2))/2 - v(vref)
let half = v(dvdd)[0]/2
set logic_half = $&half
meas dc hi_0 find vcpin when v(hi)=$logic_half rise=1
set hi_zero = $&hi_0
dc vcommon 0 -0.2 -0.0005
let vcpin = (v(v1) + v(v2))/2 - v(vref)
meas dc lo_0 find vcpin when v(lo)=$logic_half rise=1
set lo_zero = $&lo_0

* 400 MV DIFFERENCE, BOTH SIGNS
* The rectifier's two halves carry the two signs, so each is measured. The sources are
* scaled once so that 400 mV stands at the pins.
foreach sign 1 -1
  alter vhalf_1 dc = $sign*0.2
  alter vhalf_2 dc = $sign*0.2
  op
  let half_vd = $sign*0.2*0.4/abs(v(v1) - v(v2))
  set source_half = $&half_vd
  alter vhalf_1 dc = $source_half
  alter vhalf_2 dc = $source_half
  dc vcommon 0 0.2 0.0005
  let vcpin = (v(v1) + v(v2))/2 - v(vref)
  let vdpin = v(v1) - v(v2)
  meas dc hi_4 find vcpin when v(hi)=$logic_half rise=1
  meas dc vd_hi find vdpin when v(hi)=$logic_half rise=1
  let rise_hi_mv = (hi_4 - $hi_zero)*1000
  let vd_pin_mv = vd_hi*1000
  print vd_pin_mv rise_hi_mv
  dc vcommon 0 -0.2 -0.0005
  let vcpin = (v(v1) + v(v2))/2 - v(vref)
  meas dc lo_4 find vcpin when v(lo)=$logic_half rise=1
  let rise_lo_mv = ($lo_zero - lo_4)*1000
  print rise_lo_mv
end
.endc

.end
