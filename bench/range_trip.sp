* Range alarm trip and hysteresis

.include ../design/checker_core.spice
.include supplies.inc

* INPUTS
* vd is swept in DC through the trip, up from below it and down from above it, first with
* vd > 0 and then with vd < 0, each side of the pair carrying half. Each sweep starts from the
* operating point at its first value and follows the comparator's branch, so the trips are
* static and have no ramp lag. vc = 0, inside the window.
* The trip lands between two points of a sweep, so 1 mV steps read Vr to 1 mV and the
* hysteresis to 2 mV.
vcm cm 0 1.65
vcommon c cm 0
vdiff d 0 0
ehalf_1 s1 c d 0 0.5
ehalf_2 c s2 d 0 0.5

* MACRO
vpd pd_b 0 {dvdd}
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 pd_b 0 0 hi lo range avdd 0 dvdd 0 checker_core
xload_hi hi 0 cparasitic c=20f
xload_lo lo 0 cparasitic c=20f
xload_range range 0 cparasitic c=20f

.option method=gear reltol=1e-4
* The comparator's positive feedback makes each trip a fold of the DC curve, where Newton
* needs more than the default 50 iterations to land on the other branch.
.option itl2=200
.control
save v(v1) v(v2) v(range) v(dvdd)
set wr_singlescale
set wr_vecnames

* VD > 0
dc vdiff 0.80 1.06 0.001
let half = v(dvdd)[0]/2
set logic_half = $&half
let vd = v(v1) - v(v2)
wrdata range_up_pos.txt vd v(range)
meas dc rise_pos find vd when v(range)=$logic_half rise=1
let vr_pos_v = rise_pos
print vr_pos_v
set rise_pos_text = "$&rise_pos"
dc vdiff 1.06 0.80 -0.001
let vd = v(v1) - v(v2)
wrdata range_down_pos.txt vd v(range)
meas dc fall_pos find vd when v(range)=$logic_half fall=1
let hyst_pos_mv = ($rise_pos_text - fall_pos)*1e3
print hyst_pos_mv

* VD < 0
dc vdiff -0.80 -1.06 -0.001
let vd = v(v1) - v(v2)
wrdata range_up_neg.txt vd v(range)
meas dc rise_neg find vd when v(range)=$logic_half rise=1
let vr_neg_v = -rise_neg
print vr_neg_v
set rise_neg_text = "$&rise_neg"
dc vdiff -1.06 -0.80 0.001
let vd = v(v1) - v(v2)
wrdata range_down_neg.txt vd v(range)
meas dc fall_neg find vd when v(range)=$logic_half fall=1
let hyst_neg_mv = (fall_neg - $rise_neg_text)*1e3
print hyst_neg_mv
.endc

.end
