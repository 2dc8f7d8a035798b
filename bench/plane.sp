* Trip boundary over the difference range, for the datasheet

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
let half = v(dvdd)/2
set logic_half = $&half
echo "# vd_pin vc_hi vc_lo v1_hi v2_hi v1_lo v2_lo (V at the pins)" > plane.txt

* EACH DIFFERENCE
* The sources are scaled once so that vd stands at the pins, as in rise.sp.
foreach vd -0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8
  alter vcommon dc = 0
  alter vhalf_1 dc = $vd/2
  alter vhalf_2 dc = $vd/2
  op
  if abs($vd) > 0
    let source_half = $vd*$vd/2/(v(v1) - v(v2))
  else
    let source_half = 0
  end
  alter vhalf_1 dc = $&source_half
  alter vhalf_2 dc = $&source_half

  dc vcommon 0 0.3 0.0005
  let vcpin = (v(v1) + v(v2))/2 - v(vref)
  let vdpin = v(v1) - v(v2)
  meas dc vc_hi find vcpin when v(hi)=$logic_half rise=1
  meas dc vd_pin find vdpin when v(hi)=$logic_half rise=1
  meas dc v1_hi find v(v1) when v(hi)=$logic_half rise=1
  meas dc v2_hi find v(v2) when v(hi)=$logic_half rise=1
  let vth_hi_mv = vc_hi*1000
  let vd_pin_mv = vd_pin*1000
  print vd_pin_mv vth_hi_mv
  set upper = "$&vd_pin $&vc_hi"
  set upper_pins = "$&v1_hi $&v2_hi"

  dc vcommon 0 -0.3 -0.0005
  let vcpin = (v(v1) + v(v2))/2 - v(vref)
  meas dc vc_lo find vcpin when v(lo)=$logic_half rise=1
  meas dc v1_lo find v(v1) when v(lo)=$logic_half rise=1
  meas dc v2_lo find v(v2) when v(lo)=$logic_half rise=1

  let vth_lo_mv = -vc_lo*1000
  print vth_lo_mv
  echo "$upper $&vc_lo $upper_pins $&v1_lo $&v2_lo" >> plane.txt
end
.endc

.end
