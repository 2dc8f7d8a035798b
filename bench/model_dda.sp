* DDA block run for the model: gain and offset of vo and vw against vrep, replica shift, dynamics

.include supplies.inc

* UNUSED PINS
vcm cm 0 1.65
vpair_1 s1 cm 0
vpair_2 s2 cm 0

* BIAS
vpd pd_b 0 {dvdd}
xbias ibias nbias pbias pd_hv pd_hv_b avdd 0 bias
xshift_pd pd_b pd_hv pd_hv_b avdd 0 dvdd 0 lshift_up

* DDA
* vcd = vref + x, from the reference pin as the divider gives it
vx x 0 dc 0 ac 1 pwl(0 0 1u 0 1.001u -0.1 2u -0.1 2.001u 0.1 3u 0.1 3.001u -0.1)
evcd vcd vref x 0 1
xdda vcd vref fb vrep vo vw tap_g2 fb tap_g8 nbias pbias pd_hv pd_hv_b avdd 0 dda
xw_vcd vcd 0 cparasitic c=20f

* WINDOW AS THE LOAD
* The load gates stand at about the offset of 400 mV difference, so that the trips lie near
* vc = +-100 mV.
xwindow vw vc_hi vc_lo vc0 vrep hi_hv lo_hv nbias pbias pd_hv pd_hv_b avdd 0 window
ehi_ref hi_ref 0 vc0 0 1
vdelta_hi hi_ref vc_hi dc 0.13
elo_ref lo_ref 0 vc0 0 1
vdelta_lo vc_lo lo_ref dc 0.13
xshift_hi hi_hv hi avdd 0 dvdd 0 lshift_dn
xshift_lo lo_hv lo avdd 0 dvdd 0 lshift_dn
xw_vw vw 0 cparasitic c=30f
xw_vrep vrep 0 cparasitic c=40f
xw_vc_hi vc_hi 0 cparasitic c=20f
xw_vc_lo vc_lo 0 cparasitic c=20f
xw_vc0 vc0 0 cparasitic c=20f
xw_hi hi_hv 0 cparasitic c=20f
xw_lo lo_hv 0 cparasitic c=20f
xload_hi hi 0 cparasitic c=20f
xload_lo lo 0 cparasitic c=20f

.control
save v(x) v(vo) v(vw) v(vrep)
set wr_singlescale
set wr_vecnames

* STATIC TRANSFER
* x from -0.1 to 0.1 V covers vc from -200 to +200 mV, beyond both edges at 0.8 V difference.
dc vx -0.1 0.1 0.002
let vo_rel = v(vo) - v(vrep)
let vw_rel = v(vw) - v(vrep)
wrdata dda_dc.txt vo_rel vw_rel v(vrep)

* SMALL SIGNAL
ac dec 40 10k 200meg
let vo_rel = v(vo) - v(vrep)
let vw_rel = v(vw) - v(vrep)
let vw_mag = mag(vw_rel)
let vw_phase = cph(vw_rel)
let vo_mag = mag(vo_rel)
let vo_phase = cph(vo_rel)
wrdata dda_ac.txt vw_mag vw_phase vo_mag vo_phase

* LARGE STEPS
* x steps between -0.1 and +0.1 V, so that vw moves about 1.2 V and pair A is driven hard.
tran 0.5n 4u 0 1n
let vw_rel = v(vw) - v(vrep)
wrdata dda_step.txt vw_rel
.endc

.end
