* Window block run for the model: trip points against the load gates, replica, decision delay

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
xload_hi hi 0 cparasitic c=20f
xload_lo lo 0 cparasitic c=20f

* LOAD GATES
* vc_hi = vc0 - delta and vc_lo = vc0 + delta, as the rectifier sets them
ehi_ref hi_ref 0 vc0 0 1
vdelta_hi hi_ref vc_hi dc 0
elo_ref lo_ref 0 vc0 0 1
vdelta_lo vc_lo lo_ref dc 0

* INPUT
* vw = vrep + trip + sign*step. The DC sweeps move trip with the step at zero. The transient
* holds trip at a measured trip point and steps 100 mV either side of it with 1 ns edges,
* across the trip at 1 us and back at 2 us.
vtrip trip 0 dc 0
vsign sign 0 dc 1
vstep step 0 dc 0 pwl(0 0 0.5u -0.1 1u -0.1 1.001u 0.1 2u 0.1 2.001u -0.1)
bvw vw 0 v=v(vrep) + v(trip) + v(sign)*v(step)

.control
save v(vw) v(vrep) v(vc0) v(hi) v(lo) v(hi_hv) v(lo_hv) v(dvdd)
set wr_singlescale
set wr_vecnames

* REPLICA
op
let vrep_v = v(vrep)
let vc0_v = v(vc0)
print vrep_v vc0_v
let half_level = v(dvdd)/2
set half = $&half_level

* TRIP POINTS
* Every 25 mV of load-gate offset the upper inverter's trip is found on a rising sweep of
* vw - vrep and the lower one's on a falling sweep, first in 5 mV steps and then in 50 uV
* steps over 6 mV around the first crossing, since the decision at the level shifter's output
* switches within a fraction of a millivolt of vw.
set index = 0
foreach delta 0 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3
  alter vdelta_hi dc = $delta
  alter vdelta_lo dc = $delta
  dc vtrip -0.05 0.9 0.005
  meas dc coarse_hi_{$index} when v(hi)=$half rise=1
  let fine_start = coarse_hi_{$index} - 3m
  let fine_stop = coarse_hi_{$index} + 3m
  dc vtrip $&fine_start $&fine_stop 50u
  meas dc trip_hi_{$index} when v(hi)=$half rise=1
  let found = trip_hi_{$index}
  echo trip_hi $delta $&found
  dc vtrip 0.05 -0.9 -0.005
  meas dc coarse_lo_{$index} when v(lo)=$half rise=1
  let fine_start = coarse_lo_{$index} + 3m
  let fine_stop = coarse_lo_{$index} - 3m
  dc vtrip $&fine_start $&fine_stop -50u
  meas dc trip_lo_{$index} when v(lo)=$half rise=1
  let found = trip_lo_{$index}
  echo trip_lo $delta $&found
  let next = $index + 1
  set index = $&next
end

* DECISION DELAY
* At two load-gate offsets, near those of 0 and 0.8 V of difference, vw steps 100 mV either
* side of a trip found again by a coarse sweep, whose 5 mV grain is small against the steps.
* Sign -1 turns the steps over for the lower inverter.
foreach delta 0.05 0.175
  alter vdelta_hi dc = $delta
  alter vdelta_lo dc = $delta
  dc vtrip -0.05 0.9 0.005
  meas dc delay_coarse_hi when v(hi)=$half rise=1
  set trip_value = $&delay_coarse_hi
  alter vtrip dc = $trip_value
  alter vsign dc = 1
  tran 0.5n 3u 0 1n
  wrdata delay_hi_{$delta}.txt v(vw) v(vrep) v(hi) v(hi_hv)
  dc vtrip 0.05 -0.9 -0.005
  meas dc delay_coarse_lo when v(lo)=$half rise=1
  set trip_value = $&delay_coarse_lo
  alter vtrip dc = $trip_value
  alter vsign dc = -1
  tran 0.5n 3u 0 1n
  wrdata delay_lo_{$delta}.txt v(vw) v(vrep) v(lo) v(lo_hv)
end
.endc

.end
