* Bias settling from power-down release, with every block's mirror gates on nbias and pbias

.include ../build/blocks/divider.spice
.include ../build/blocks/dda.spice
.include ../build/blocks/fdta.spice
.include ../build/blocks/rectifier.spice
.include ../build/blocks/window.spice
.include ../build/blocks/range.spice
.include ../build/blocks/selftest.spice
.include ../build/blocks/lshift_up.spice
.include supplies.inc

* INPUTS
vcm cm 0 1.65
vcommon c cm 0
vhalf_1 s1 c 0
vhalf_2 c s2 0

* POWER-DOWN
* pd_b released at 1 us with a 1 ns edge, after a microsecond in power-down
vpd pd_b 0 pwl(0 0 1u 0 1.001u {dvdd})
xshift_pd pd_b pd_hv pd_hv_b avdd 0 dvdd 0 lshift_up
xw_pd pd_hv 0 cparasitic c=60f
xw_pd_b pd_hv_b 0 cparasitic c=60f

* BIAS AND ITS LINES
xdut ibias nbias pbias pd_hv pd_hv_b avdd 0 bias
xw_nbias nbias 0 cparasitic c=50f
xw_pbias pbias avdd cparasitic c=50f

* LOADS
* The blocks fed by the bias, wired as in the checker with fb on tap_g4 and vc = 0, so that
* every mirror gate sits at its own operating point.
xdivider v1 v2 vref v1d v2d vcd 0 divider
xdda vcd vref fb vrep vo vw tap_g2 fb tap_g8 nbias pbias pd_hv pd_hv_b avdd 0 dda
xfdta v1d v2d ia_p ia_n ib_p ib_n ic_p ic_n nbias pbias pd_hv pd_hv_b avdd 0 fdta
xrectifier ia_p ia_n ib_p ib_n vref vc0 vc_hi vc_lo nbias pbias pd_hv pd_hv_b avdd 0 rectifier
xwindow vw vc_hi vc_lo vc0 vrep hi_hv lo_hv nbias pbias pd_hv pd_hv_b avdd 0 window
xrange ic_p ic_n vref range_hv nbias pmode pd_hv pd_hv_b avdd 0 range
xselftest vcd 0 avdd 0 avdd nbias pmode avdd 0 selftest

.option method=gear reltol=1e-4
.control
save v(pd_b) v(dvdd) v(avdd) v(nbias) v(pbias)
tran 1n 4u 0 5n
let half = v(dvdd)[0]/2
set logic_half = $&half
meas tran t_release when v(pd_b)=$logic_half rise=1
set release = $&t_release

* SETTLING
* nbias is taken from avss and pbias from avdd, each as its own gate drive.
let drive_n = v(nbias)
let drive_p = v(avdd) - v(pbias)
meas tran final_n avg drive_n from=3.5u to=4u
meas tran final_p avg drive_p from=3.5u to=4u
let error_n = abs(drive_n/final_n - 1)
let error_p = abs(drive_p/final_p - 1)
meas tran t_n when error_n=0.02 cross=last
meas tran t_p when error_p=0.02 cross=last
let nbias_ns = (t_n - $release)*1e9
let pbias_ns = (t_p - $release)*1e9
print nbias_ns pbias_ns
let settle_ns = nbias_ns
if pbias_ns gt nbias_ns
  let settle_ns = pbias_ns
end
print settle_ns
.endc

.end
