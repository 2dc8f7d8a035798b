* Static threshold at zero difference

.include ../design/checker_core.spice
.include supplies.inc

* COMMON MODE
* s1 = s2 = 1.65 V + vc; vc is swept
vcm cm 0 1.65
vcommon c cm 0
vhalf_1 s1 c 0
vhalf_2 c s2 0

* MACRO
* fb strapped to tap_g4; pd_b released by the bench
vpd pd_b 0 {dvdd}
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 pd_b 0 0 hi lo range avdd 0 dvdd 0 checker_core
xload_hi hi 0 cparasitic c=20f
xload_lo lo 0 cparasitic c=20f

.control
save v(v1) v(v2) v(vref) v(hi) v(lo) v(dvdd)

* UPPER EDGE
dc vcommon 0 0.12 0.0005
let vcpin = (v(v1) + v(v2))/2 - v(vref)
let half = v(dvdd)[0]/2
meas dc thr_hi find vcpin when v(hi)=$&half rise=1
let thr_hi_mv = thr_hi*1000
print thr_hi_mv

* LOWER EDGE
dc vcommon 0 -0.12 -0.0005
let vcpin = (v(v1) + v(v2))/2 - v(vref)
let half = v(dvdd)[0]/2
meas dc thr_lo find vcpin when v(lo)=$&half rise=1
let thr_lo_mv = -thr_lo*1000
print thr_lo_mv
.endc

.end
