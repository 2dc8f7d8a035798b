* FDTA block run for the model: output currents against v1d - v2d, with the rectifier as load

.include supplies.inc

* UNUSED PINS
vcm cm 0 1.65
vpair_1 s1 cm 0
vpair_2 s2 cm 0

* BIAS
vpd pd_b 0 {dvdd}
xbias ibias nbias pbias pd_hv pd_hv_b avdd 0 bias
xshift_pd pd_b pd_hv pd_hv_b avdd 0 dvdd 0 lshift_up

* FDTA
* v1d - v2d = u, centred on the reference pin as the divider centres it at vc = 0
vu u 0 dc 0 ac 1
ev1d v1d vref u 0 0.5
ev2d v2d vref u 0 -0.5
xfdta v1d v2d fa_p fa_n fb_p fb_n ic_p ic_n nbias pbias pd_hv pd_hv_b avdd 0 fdta
xw_v1d v1d 0 cparasitic c=30f
xw_v2d v2d 0 cparasitic c=30f

* RECTIFIER AS THE LOAD
* Zero-volt sources carry each output current into its rectifier input.
vout_ap fa_p ia_p 0
vout_an fa_n ia_n 0
vout_bp fb_p ib_p 0
vout_bn fb_n ib_n 0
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

* RANGE BLOCK ON STAGE C
xrange ic_p ic_n vref range_hv nbias pmode pd_hv pd_hv_b avdd 0 range
xw_ic_p ic_p 0 cparasitic c=15f
xw_ic_n ic_n 0 cparasitic c=15f

.control
save i(vout_ap) i(vout_an) i(vout_bp) i(vout_bn)
set wr_singlescale
set wr_vecnames

* STATIC TRANSFER
* u from -0.36 to 0.36 V covers vd from -0.9 to +0.9 V at the pins.
dc vu -0.36 0.36 0.004
wrdata fdta_dc.txt i(vout_ap) i(vout_an) i(vout_bp) i(vout_bn)

* SMALL SIGNAL
* At u = 0.16 V (400 mV at the pins), where one diode of each pair carries the signal.
alter vu dc = 0.16
ac dec 40 10k 200meg
let io_a = (i(vout_ap) - i(vout_an))/2
let io_b = (i(vout_bp) - i(vout_bn))/2
let a_mag = mag(io_a)
let a_phase = cph(io_a)
let b_mag = mag(io_b)
let b_phase = cph(io_b)
wrdata fdta_ac.txt a_mag a_phase b_mag b_phase
.endc

.end
