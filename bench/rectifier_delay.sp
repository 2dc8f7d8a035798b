* Delay of vc_hi and vc_lo after a step of the difference, from the FDTA's inputs

.include ../build/blocks/divider.spice
.include ../build/blocks/fdta.spice
.include ../build/blocks/window.spice
.include ../build/blocks/range.spice
.include ../build/blocks/lshift_up.spice
.include ../build/blocks/bias.spice
.include supplies.inc

* INPUTS
* vd steps 0 -> +400 mV -> 0 -> -400 mV -> 0 with 1 ns edges, 1 us apart from 2 us, with vc = 0
vcm cm 0 1.65
vcommon c cm 0
vhalf_1 s1 c pwl(0 0 2u 0 2.001u 0.2 3u 0.2 3.001u 0 4u 0 4.001u -0.2 5u -0.2 5.001u 0)
vhalf_2 c s2 pwl(0 0 2u 0 2.001u 0.2 3u 0.2 3.001u 0 4u 0 4.001u -0.2 5u -0.2 5.001u 0)

* BIAS
vpd pd_b 0 {dvdd}
xbias ibias nbias pbias pd_hv pd_hv_b avdd 0 bias
xshift_pd pd_b pd_hv pd_hv_b avdd 0 dvdd 0 lshift_up

* SIGNAL PATH
* The divider and FDTA feed the rectifier, the window makes vc0 and loads vc_hi and vc_lo,
* and the range block takes the FDTA's third stage. vw sits on vrep, inside the window.
xdivider v1 v2 vref v1d v2d vcd 0 divider
xfdta v1d v2d ia_p ia_n ib_p ib_n ic_p ic_n nbias pbias pd_hv pd_hv_b avdd 0 fdta
xrectifier ia_p ia_n ib_p ib_n vref vc0 vc_hi vc_lo nbias pbias pd_hv pd_hv_b avdd 0 rectifier
xwindow vrep vc_hi vc_lo vc0 vrep hi_hv lo_hv nbias pbias pd_hv pd_hv_b avdd 0 window
xrange ic_p ic_n vref range_hv nbias pmode pd_hv pd_hv_b avdd 0 range

* WIRE LOADS
xw_vcd vcd 0 cparasitic c=20f
xw_v1d v1d 0 cparasitic c=30f
xw_v2d v2d 0 cparasitic c=30f
xw_ia_p ia_p 0 cparasitic c=15f
xw_ia_n ia_n 0 cparasitic c=15f
xw_ib_p ib_p 0 cparasitic c=15f
xw_ib_n ib_n 0 cparasitic c=15f
xw_ic_p ic_p 0 cparasitic c=15f
xw_ic_n ic_n 0 cparasitic c=15f
xw_vc_hi vc_hi 0 cparasitic c=20f
xw_vc_lo vc_lo 0 cparasitic c=20f
xw_vc0 vc0 0 cparasitic c=20f
xw_vrep vrep 0 cparasitic c=40f
xw_hi hi_hv 0 cparasitic c=20f
xw_lo lo_hv 0 cparasitic c=20f
xw_range range_hv 0 cparasitic c=20f
xw_pmode pmode avdd cparasitic c=20f
xw_pd pd_hv 0 cparasitic c=60f
xw_pd_b pd_hv_b 0 cparasitic c=60f
xw_nbias nbias 0 cparasitic c=50f
xw_pbias pbias avdd cparasitic c=50f

.option method=gear reltol=1e-4
.control
save v(v1d) v(v2d) v(vc0) v(vc_hi) v(vc_lo)
tran 0.5n 6u 0 1n
let difference = v(v1d) - v(v2d)
let excursion_hi = v(vc0) - v(vc_hi)
let excursion_lo = v(vc_lo) - v(vc0)

* DELAY
* The FDTA's input difference and each excursion from vc0 are cut at half of their own move,
* between their mean over the 100 ns before the edge and their mean 700 ns to 900 ns after it.
* Every edge has measures of its own name, so a crossing that is missing leaves the delay
* undefined.
let delay_ns = 0
foreach edge 2u 3u 4u 5u
  let t_edge = $edge
  let t_before = t_edge - 100n
  let t_start = t_edge - 1n
  let t_settled = t_edge + 700n
  let t_end = t_edge + 900n
  meas tran input_before_$edge avg difference from=$&t_before to=$&t_edge
  meas tran input_after_$edge avg difference from=$&t_settled to=$&t_end
  let half = (input_before_{$edge} + input_after_{$edge})/2
  meas tran input_cross_$edge when difference=$&half cross=1 td=$&t_start
  foreach side hi lo
    meas tran before_{$side}_$edge avg excursion_{$side} from=$&t_before to=$&t_edge
    meas tran after_{$side}_$edge avg excursion_{$side} from=$&t_settled to=$&t_end
    let half = (before_{$side}_{$edge} + after_{$side}_{$edge})/2
    meas tran cross_{$side}_$edge when excursion_{$side}=$&half cross=1 td=$&t_start
    let delay_{$side}_{$edge}_ns = 1e9*(cross_{$side}_{$edge} - input_cross_{$edge})
    let move_{$side}_{$edge}_mv = 1e3*(after_{$side}_{$edge} - before_{$side}_{$edge})
    print delay_{$side}_{$edge}_ns move_{$side}_{$edge}_mv
    let current = delay_{$side}_{$edge}_ns
    if current gt delay_ns
      let delay_ns = current
    end
  end
end
print delay_ns
.endc

.end
