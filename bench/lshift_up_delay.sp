* Up level shifter delay, with the power-down gates of every block on pd_hv and pd_hv_b

.include ../build/blocks/divider.spice
.include ../build/blocks/dda.spice
.include ../build/blocks/fdta.spice
.include ../build/blocks/rectifier.spice
.include ../build/blocks/window.spice
.include ../build/blocks/range.spice
.include ../build/blocks/selftest.spice
.include ../build/blocks/lshift_dn.spice
.include ../build/blocks/bias.spice
.include ../design/checker_core.spice
.include supplies.inc

* INPUTS
vcm cm 0 1.65
vcommon c cm 0
vhalf_1 s1 c 0
vhalf_2 c s2 0

* MACRO
* pd_b released at 1 us, back in power-down at 2 us and released again at 3 us, 1 ns edges
vpd pd_b 0 pwl(0 0 1u 0 1.001u {dvdd} 2u {dvdd} 2.001u 0 3u 0 3.001u {dvdd})
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 pd_b 0 0 hi lo range avdd 0 dvdd 0 checker_core
xload_hi hi 0 cparasitic c=20f
xload_lo lo 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
save v(pd_b) v(dvdd) v(avdd) v(xdut.pd_hv) v(xdut.pd_hv_b)
tran 0.5n 3.5u 0 1n
let half_lv = v(dvdd)[0]/2
let half_hv = v(avdd)[0]/2
set lv = $&half_lv
set hv = $&half_hv

* DELAYS
* From the second and third edges of pd_b, after the start-up edge at 1 us. pd_b falling
* raises pd_hv and lowers pd_hv_b.
meas tran hv_rise trig v(pd_b) val=$lv td=1.5u fall=1 targ v(xdut.pd_hv) val=$hv td=1.5u rise=1
meas tran hv_fall trig v(pd_b) val=$lv td=2.5u rise=1 targ v(xdut.pd_hv) val=$hv td=2.5u fall=1
meas tran hv_b_fall trig v(pd_b) val=$lv td=1.5u fall=1 targ v(xdut.pd_hv_b) val=$hv td=1.5u fall=1
meas tran hv_b_rise trig v(pd_b) val=$lv td=2.5u rise=1 targ v(xdut.pd_hv_b) val=$hv td=2.5u rise=1
let pd_hv_rise_ns = hv_rise*1e9
let pd_hv_fall_ns = hv_fall*1e9
let pd_hv_b_rise_ns = hv_b_rise*1e9
let pd_hv_b_fall_ns = hv_b_fall*1e9
print pd_hv_rise_ns pd_hv_fall_ns pd_hv_b_rise_ns pd_hv_b_fall_ns
let delay_ns = pd_hv_rise_ns
if pd_hv_fall_ns gt delay_ns
  let delay_ns = pd_hv_fall_ns
end
if pd_hv_b_rise_ns gt delay_ns
  let delay_ns = pd_hv_b_rise_ns
end
if pd_hv_b_fall_ns gt delay_ns
  let delay_ns = pd_hv_b_fall_ns
end
print delay_ns
.endc

.end
