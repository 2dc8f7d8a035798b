* Whole-circuit thresholds at 400 mV difference, for the comparison with the model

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
op
let half_level = v(dvdd)/2
set half = $&half_level

* BOTH SIGNS OF THE DIFFERENCE
* The sources are scaled once so that 400 mV stands at the pins, as in the rise bench, and
* each edge is read against the pin voltages. The sweeps start inside the window.
set signs = ( 1 -1 )
set tags = ( plus minus )
foreach index 1 2
  set sign = $signs[$index]
  set tag = $tags[$index]
  alter vhalf_1 dc = $sign*0.2
  alter vhalf_2 dc = $sign*0.2
  op
  let half_vd = $sign*0.2*0.4/abs(v(v1) - v(v2))
  set source_half = $&half_vd
  alter vhalf_1 dc = $source_half
  alter vhalf_2 dc = $source_half

  dc vcommon 0.04 0.2 0.0005
  let vcpin = (v(v1) + v(v2))/2 - v(vref)
  let vdpin = v(v1) - v(v2)
  meas dc vth_hi_{$tag} find vcpin when v(hi)=$half rise=1
  meas dc vd_hi_{$tag} find vdpin when v(hi)=$half rise=1
  let vth_hi_{$tag}_mv = vth_hi_{$tag}*1e3
  let vd_hi_{$tag}_mv = vd_hi_{$tag}*1e3
  print vth_hi_{$tag}_mv vd_hi_{$tag}_mv

  dc vcommon -0.04 -0.2 -0.0005
  let vcpin = (v(v1) + v(v2))/2 - v(vref)
  let vdpin = v(v1) - v(v2)
  meas dc vth_lo_{$tag} find vcpin when v(lo)=$half rise=1
  meas dc vd_lo_{$tag} find vdpin when v(lo)=$half rise=1
  let vth_lo_{$tag}_mv = vth_lo_{$tag}*1e3
  let vd_lo_{$tag}_mv = vd_lo_{$tag}*1e3
  print vth_lo_{$tag}_mv vd_lo_{$tag}_mv
end
.endc

.end
