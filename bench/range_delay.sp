* Range alarm delay from a step of the difference to range_hv

.include ../build/blocks/divider.spice
.include ../build/blocks/fdta.spice
.include ../build/blocks/rectifier.spice
.include ../build/blocks/lshift_dn.spice
.include ../build/blocks/lshift_up.spice
.include ../build/blocks/bias.spice
.include supplies.inc

* INPUTS
* vd steps 0.4 -> 1.2 V at 2 us and back at 3.5 us, then -0.4 -> -1.2 V at 5 us and back at
* 6.5 us, with 1 ns edges and vc = 0
vcm cm 0 1.65
vcommon c cm 0
vhalf_1 s1 c pwl(0 0.2 2u 0.2 2.001u 0.6 3.5u 0.6 3.501u 0.2 4u 0.2 4.2u -0.2 5u -0.2 5.001u -0.6
+ 6.5u -0.6 6.501u -0.2)
vhalf_2 c s2 pwl(0 0.2 2u 0.2 2.001u 0.6 3.5u 0.6 3.501u 0.2 4u 0.2 4.2u -0.2 5u -0.2 5.001u -0.6
+ 6.5u -0.6 6.501u -0.2)
vpd pd_b 0 pwl(0 0 0.2u 0 0.201u {dvdd})

* SIGNAL PATH
* The divider and the FDTA as in the core, with the rectifier on stages A and B and the range
* block on stage C. range_hv drives its down-shifter as in the core.
xdivider v1 v2 vref v1d v2d vcd 0 divider
xfdta v1d v2d ia_p ia_n ib_p ib_n ic_p ic_n nbias pbias pd_hv pd_hv_b avdd 0 fdta
xrectifier ia_p ia_n ib_p ib_n vref vc0 vc_hi vc_lo nbias pbias pd_hv pd_hv_b avdd 0 rectifier
xrange ic_p ic_n vref range_hv nbias pmode pd_hv pd_hv_b avdd 0 range
xshift_range range_hv range avdd 0 dvdd 0 lshift_dn
xload_range range 0 cparasitic c=20f

* BIAS
xshift_pd pd_b pd_hv pd_hv_b avdd 0 dvdd 0 lshift_up
xbias ibias nbias pbias pd_hv pd_hv_b avdd 0 bias

* WIRE LOADS
* As in design/checker_core.spice
xw_vcd vcd 0 cparasitic c=20f
xw_v1d v1d 0 cparasitic c=30f
xw_v2d v2d 0 cparasitic c=30f
xw_ia_p ia_p 0 cparasitic c=15f
xw_ia_n ia_n 0 cparasitic c=15f
xw_ib_p ib_p 0 cparasitic c=15f
xw_ib_n ib_n 0 cparasitic c=15f
xw_ic_p ic_p 0 cparasitic c=15f
xw_ic_n ic_n 0 cparasitic c=15f
xw_pmode pmode avdd cparasitic c=20f
xw_vc_hi vc_hi 0 cparasitic c=20f
xw_vc_lo vc_lo 0 cparasitic c=20f
xw_vc0 vc0 0 cparasitic c=20f
xw_range range_hv 0 cparasitic c=20f
xw_pd pd_hv 0 cparasitic c=60f
xw_pd_b pd_hv_b 0 cparasitic c=60f
xw_nbias nbias 0 cparasitic c=50f
xw_pbias pbias avdd cparasitic c=50f

.option method=gear reltol=1e-4
.control
save v(v1) v(v2) v(range_hv) v(avdd)
tran 0.5n 7.5u 0 2n
let vdpin = v(v1) - v(v2)
let half = v(avdd)[0]/2

* QUIET
* range_hv must be low at |vd| = 0.4 V, before each step and from 0.5 us after each return.
meas tran quiet_pos max v(range_hv) from=1.5u to=2u
meas tran quiet_return_pos max v(range_hv) from=4u to=5u
meas tran quiet_return_neg max v(range_hv) from=7u to=7.5u
let quiet_v = max(quiet_pos, max(quiet_return_pos, quiet_return_neg))
print quiet_v

* DELAY
* From the pins' crossing of 0.8 V to range_hv's half swing, for either sign
meas tran delay_pos trig vdpin val=0.8 rise=1 td=1.9u targ v(range_hv) val=$&half rise=1 td=1.9u
meas tran delay_neg trig vdpin val=-0.8 fall=1 td=4.9u targ v(range_hv) val=$&half rise=1 td=4.9u
meas tran release_pos trig vdpin val=0.8 fall=1 td=3.4u targ v(range_hv) val=$&half fall=1 td=3.4u
meas tran release_neg trig vdpin val=-0.8 rise=1 td=6.4u targ v(range_hv) val=$&half fall=1 td=6.4u
let delay_pos_ns = 1e9*delay_pos
let delay_neg_ns = 1e9*delay_neg
let release_pos_ns = 1e9*release_pos
let release_neg_ns = 1e9*release_neg
print delay_pos_ns delay_neg_ns release_pos_ns release_neg_ns
let delay_ns = max(delay_pos_ns, delay_neg_ns)
print delay_ns
.endc

.end
