* FDTA output current delay for steps of the difference

.include ../build/blocks/divider.spice
.include ../build/blocks/rectifier.spice
.include ../build/blocks/range.spice
.include ../build/blocks/bias.spice
.include ../build/blocks/lshift_up.spice
.include supplies.inc

* INPUTS
* vd steps 0 -> +400 mV -> 0 -> -400 mV -> 0 at the pins with 1 ns edges, 500 ns apart from
* 1 us, with vc = 0
vcm cm 0 1.65
vhalf_1 s1 cm pwl(0 0 1u 0 1.001u 0.2 1.5u 0.2 1.501u 0 2u 0 2.001u -0.2 2.5u -0.2 2.501u 0)
vhalf_2 cm s2 pwl(0 0 1u 0 1.001u 0.2 1.5u 0.2 1.501u 0 2u 0 2.001u -0.2 2.5u -0.2 2.501u 0)

* BIAS
vpd pd_b 0 {dvdd}
xbias ibias nbias pbias pd_hv pd_hv_b avdd 0 bias
xshift_pd pd_b pd_hv pd_hv_b avdd 0 dvdd 0 lshift_up
xw_nbias nbias 0 cparasitic c=50f
xw_pbias pbias avdd cparasitic c=50f
xw_pd pd_hv 0 cparasitic c=60f
xw_pd_b pd_hv_b 0 cparasitic c=60f

* FDTA BETWEEN THE DIVIDER AND ITS LOADS
* Each output reaches its load through a meter, positive out of the FDTA.
xdivider v1 v2 vref v1d v2d vcd 0 divider
xw_vcd vcd 0 cparasitic c=20f
xw_v1d v1d 0 cparasitic c=30f
xw_v2d v2d 0 cparasitic c=30f
xdut v1d v2d oa_p oa_n ob_p ob_n oc_p oc_n nbias pbias pd_hv pd_hv_b avdd 0 fdta
vmeter_a_p oa_p ia_p 0
vmeter_a_n oa_n ia_n 0
vmeter_b_p ob_p ib_p 0
vmeter_b_n ob_n ib_n 0
vmeter_c_p oc_p ic_p 0
vmeter_c_n oc_n ic_n 0
xrectifier ia_p ia_n ib_p ib_n vref vc0 vc_hi vc_lo nbias pbias pd_hv pd_hv_b avdd 0 rectifier
xrange ic_p ic_n vref range_hv nbias pmode pd_hv pd_hv_b avdd 0 range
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

.option method=gear reltol=1e-4
.control
save v(v1) v(v2) i(vmeter_a_p) i(vmeter_a_n) i(vmeter_b_p) i(vmeter_b_n) i(vmeter_c_p) i(vmeter_c_n)
tran 0.2n 2.9u 0 0.5n
let vd = v(v1) - v(v2)
let out_a = i(vmeter_a_p) - i(vmeter_a_n)
let out_b = i(vmeter_b_p) - i(vmeter_b_n)
let out_c = i(vmeter_c_p) - i(vmeter_c_n)

* DELAY
* Each waveform is cut at half of its own move, between its mean over the 100 ns before the
* edge and its mean 300 ns to 400 ns after it. Every measure has its own name, so a missing
* crossing leaves the delay undefined.
foreach edge 1 2 3 4
  let t_edge = 0.5u + $edge*0.5u
  let t_before = t_edge - 100n
  let t_start = t_edge - 1n
  let t_settled = t_edge + 300n
  let t_end = t_edge + 400n
  meas tran pin_before_$edge avg vd from=$&t_before to=$&t_edge
  meas tran pin_after_$edge avg vd from=$&t_settled to=$&t_end
  let pin_half = (pin_before_{$edge} + pin_after_{$edge})/2
  meas tran pin_cross_$edge when vd=$&pin_half cross=1 td=$&t_start
  foreach stage a b c
    meas tran {$stage}_before_$edge avg out_{$stage} from=$&t_before to=$&t_edge
    meas tran {$stage}_after_$edge avg out_{$stage} from=$&t_settled to=$&t_end
    let out_half = ({$stage}_before_{$edge} + {$stage}_after_{$edge})/2
    meas tran {$stage}_cross_$edge when out_{$stage}=$&out_half cross=1 td=$&t_start
    let delay_{$stage}_{$edge}_ns = 1e9*({$stage}_cross_{$edge} - pin_cross_{$edge})
    let move_{$stage}_{$edge}_ua = 1e6*({$stage}_after_{$edge} - {$stage}_before_{$edge})
    print delay_{$stage}_{$edge}_ns move_{$stage}_{$edge}_ua
  end
end

* The largest of the twelve
let delay_ns = delay_a_1_ns
foreach stage a b c
  foreach edge 1 2 3 4
    let candidate = delay_{$stage}_{$edge}_ns
    if candidate gt delay_ns
      let delay_ns = candidate
    end
  end
end
print delay_ns
.endc

.end
