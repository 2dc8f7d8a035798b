* Rectifier block run for the model: load-gate offsets against the input current, window as load

.include supplies.inc

* UNUSED PINS
vcm cm 0 1.65
vpair_1 s1 cm 0
vpair_2 s2 cm 0

* BIAS
vpd pd_b 0 {dvdd}
xbias ibias nbias pbias pd_hv pd_hv_b avdd 0 bias
xshift_pd pd_b pd_hv pd_hv_b avdd 0 dvdd 0 lshift_up

* INPUT CURRENTS
* The FDTA's four outputs as currents: +i into ia_p and ib_p, -i into ia_n and ib_n, with i
* set in microamperes by v(i).
vi i 0 dc 0 ac 1
gin_ap 0 ia_p i 0 1u
gin_an ia_n 0 i 0 1u
gin_bp 0 ib_p i 0 1u
gin_bn ib_n 0 i 0 1u

* RECTIFIER AND THE WINDOW AS ITS LOAD
xrectifier ia_p ia_n ib_p ib_n vref vc0 vc_hi vc_lo nbias pbias pd_hv pd_hv_b avdd 0 rectifier
xwindow vrep vc_hi vc_lo vc0 vrep hi_hv lo_hv nbias pbias pd_hv pd_hv_b avdd 0 window
xw_ia_p ia_p 0 cparasitic c=15f
xw_ia_n ia_n 0 cparasitic c=15f
xw_ib_p ib_p 0 cparasitic c=15f
xw_ib_n ib_n 0 cparasitic c=15f
xw_vc_hi vc_hi 0 cparasitic c=20f
xw_vc_lo vc_lo 0 cparasitic c=20f
xw_vc0 vc0 0 cparasitic c=20f
xw_vrep vrep 0 cparasitic c=40f

.control
save v(vc0) v(vc_hi) v(vc_lo)
set wr_singlescale
set wr_vecnames

* STATIC TRANSFER
* i from -16 to +16 uA covers the FDTA's output at 0.9 V of difference.
dc vi -16 16 0.1
let offset_hi = v(vc0) - v(vc_hi)
let offset_lo = v(vc_lo) - v(vc0)
wrdata rectifier_dc.txt offset_hi offset_lo v(vc0)

* SMALL SIGNAL
* At i = 6.4 uA, about the output at 400 mV of difference.
alter vi dc = 6.4
ac dec 40 10k 200meg
let offset_hi = v(vc0) - v(vc_hi)
let offset_lo = v(vc_lo) - v(vc0)
let hi_mag = mag(offset_hi)
let hi_phase = cph(offset_hi)
let lo_mag = mag(offset_lo)
let lo_phase = cph(offset_lo)
wrdata rectifier_ac.txt hi_mag hi_phase lo_mag lo_phase
.endc

.end
