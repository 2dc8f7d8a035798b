* Window decision delay for 100 mV steps of vw across each trip

.include ../build/blocks/bias.spice
.include ../build/blocks/lshift_up.spice
.include ../build/blocks/lshift_dn.spice
.include supplies.inc

* UNUSED PINS
vcm cm 0 1.65
vpair_1 s1 cm 0
vpair_2 s2 cm 0

* BIAS
vpd pd_b 0 {dvdd}
xbias ibias nbias pbias pd_hv pd_hv_b avdd 0 bias
xshift_pd pd_b pd_hv pd_hv_b avdd 0 dvdd 0 lshift_up

* WINDOW AND ITS LOADS
xwindow vw vc_hi vc_lo vc0 vrep hi_hv lo_hv nbias pbias pd_hv pd_hv_b avdd 0 window
xshift_hi hi_hv hi avdd 0 dvdd 0 lshift_dn
xshift_lo lo_hv lo avdd 0 dvdd 0 lshift_dn
xw_vw vw 0 cparasitic c=30f
xw_vrep vrep 0 cparasitic c=40f
xw_vc_hi vc_hi 0 cparasitic c=20f
xw_vc_lo vc_lo 0 cparasitic c=20f
xw_vc0 vc0 0 cparasitic c=20f
xw_hi hi_hv 0 cparasitic c=20f
xw_lo lo_hv 0 cparasitic c=20f
xw_pd pd_hv 0 cparasitic c=60f
xw_pd_b pd_hv_b 0 cparasitic c=60f

* LOAD GATES
* vc_hi = vc0 - delta and vc_lo = vc0 + delta, each through the rectifier's Rv of 10 kohm
ehi_ref hi_ref 0 vc0 0 1
vdelta_hi hi_ref hi_gate dc 0
rv_hi hi_gate vc_hi 10k
elo_ref lo_ref 0 vc0 0 1
vdelta_lo lo_gate lo_ref dc 0
rv_lo lo_gate vc_lo 10k

* INPUT
* vw = vrep + trip + sign*step, through the string's 37.5 kohm at vw (12 units of 12.5 kohm
* down to vrep in parallel with 4 up to vo). The DC sweeps move trip with the step at zero.
* The transient holds trip at the measured trip point and starts 100 mV short of it, with the
* step's DC value, since ngspice takes the operating point from there. At 0.2 us it crosses
* to 100 mV beyond the trip with a 1 ns edge.
vtrip trip 0 dc 0
vsign sign 0 dc 1
vstep step 0 dc 0 pwl(0 -0.1 0.2u -0.1 0.201u 0.1)
bstring string 0 v=v(vrep) + v(trip) + v(sign)*v(step)
rstring string vw 37.5k

.control
save v(vw) v(vrep) v(hi_hv) v(lo_hv) v(avdd)
op
let half_level = v(avdd)/2
set half = $&half_level
set worst = 0

* TRIPS AND DELAYS
* At each load-gate offset the upper trip is found on a rising sweep and the lower one on a
* falling sweep, in 5 mV steps and then in 50 uV steps over 6 mV around the first crossing.
* Sign -1 turns the step over for the lower path.
foreach delta 0.05 0.11
  set case = near
  if $delta gt 0.08
    set case = far
  end
  alter vdelta_hi dc = $delta
  alter vdelta_lo dc = $delta

  foreach direction 1 -1
    set path = hi
    set edge = rise
    if $direction lt 0
      set path = lo
      set edge = fall
    end
    set tag = {$path}_{$case}
    set output = {$path}_hv
    alter vsign dc = $direction
    let coarse_start = -0.05*($direction)
    let coarse_stop = 0.9*($direction)
    let coarse_grain = 0.005*($direction)
    dc vtrip $&coarse_start $&coarse_stop $&coarse_grain
    meas dc coarse_$tag when v($output)=$half rise=1
    let fine_start = coarse_$tag - 3m*($direction)
    let fine_stop = coarse_$tag + 3m*($direction)
    let fine_grain = 50u*($direction)
    dc vtrip $&fine_start $&fine_stop $&fine_grain
    meas dc trip_$tag when v($output)=$half rise=1
    let found = trip_$tag
    set trip_value = $&found

    alter vtrip dc = $trip_value
    alter vstep dc = -0.1
    tran 0.5n 0.7u 0 1n
    alter vstep dc = 0
    let vw_rep = v(vw) - v(vrep)
    meas tran delay_$tag trig vw_rep val=$trip_value $edge=1 td=0.1u targ v($output) val=$half rise=1 td=0.1u
    let {$tag}_ns = delay_$tag*1e9
    print {$tag}_ns
    let current = delay_$tag*1e9
    if current gt $worst
      set worst = $&current
    end
  end
end

let delay_ns = $worst
print delay_ns
.endc

.end
