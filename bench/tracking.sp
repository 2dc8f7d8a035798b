* Tracking delay of the rectified difference at 500 kHz

.include ../design/checker_core.spice
.include supplies.inc

* INPUTS
* 400 mV peak difference at 500 kHz from 2 us, vc = 0
vcm cm 0 1.65
vcommon c cm 0
vhalf_1 s1 c sin(0 0.2 500k 2u)
vhalf_2 c s2 sin(0 0.2 500k 2u)

* MACRO
vpd pd_b 0 {dvdd}
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 pd_b 0 0 hi lo range avdd 0 dvdd 0 checker_core
xload_hi hi 0 cparasitic c=20f
xload_lo lo 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
save v(v1) v(v2) v(xdut.vc0) v(xdut.vc_hi) v(xdut.vc_lo)
tran 1n 10.5u 0 2n

* DELAY DEFINITION
* The ideal law is |vd| at the pins, and each control voltage is taken as its excursion from
* vc0 (vc0 - vc_hi, vc_lo - vc0). Each waveform is cut at half of its own span over the four
* |vd| half-cycles from 6 us, a cusp of |vd|. The delay is the mean time from each crossing of
* |vd| to the matching crossing of the control voltage, over the four rising and four falling
* crossings, so a gain, an offset or a symmetric rounding of the cusps does not move it.
let magnitude = abs(v(v1) - v(v2))
let excursion_hi = v(xdut.vc0) - v(xdut.vc_hi)
let excursion_lo = v(xdut.vc_lo) - v(xdut.vc0)
meas tran magnitude_top max magnitude from=6u to=10u
meas tran magnitude_bottom min magnitude from=6u to=10u
meas tran hi_top max excursion_hi from=6u to=10u
meas tran hi_bottom min excursion_hi from=6u to=10u
meas tran lo_top max excursion_lo from=6u to=10u
meas tran lo_bottom min excursion_lo from=6u to=10u
let magnitude_half = (magnitude_top + magnitude_bottom)/2
let hi_half = (hi_top + hi_bottom)/2
let lo_half = (lo_top + lo_bottom)/2
let span_hi_mv = (hi_top - hi_bottom)*1e3
let span_lo_mv = (lo_top - lo_bottom)*1e3
print span_hi_mv span_lo_mv

* A control voltage that does not follow |vd| has no delay. Its span at the pins is
* Rv*gm*vd, about 64 mV, so under 20 mV the measure is refused by naming no vector.
if span_hi_mv lt 20
  echo tracking: vc_hi does not follow the difference
  let delay_ns = no_tracking_hi
end
if span_lo_mv lt 20
  echo tracking: vc_lo does not follow the difference
  let delay_ns = no_tracking_lo
end

* CROSSINGS
* Every measure gets its own name, so a crossing that is missing leaves no earlier value behind.
foreach edge rise fall
  foreach count 1 2 3 4
    meas tran ideal_{$edge}_{$count} when magnitude=$&magnitude_half {$edge}=$count td=6u
    meas tran hi_{$edge}_{$count} when excursion_hi=$&hi_half {$edge}=$count td=6u
    meas tran lo_{$edge}_{$count} when excursion_lo=$&lo_half {$edge}=$count td=6u
  end
end
* One expression each, so a missing crossing leaves the delay undefined.
let ideal_sum = ideal_rise_1 + ideal_rise_2 + ideal_rise_3 + ideal_rise_4 + ideal_fall_1 + ideal_fall_2 + ideal_fall_3 + ideal_fall_4
let hi_sum = hi_rise_1 + hi_rise_2 + hi_rise_3 + hi_rise_4 + hi_fall_1 + hi_fall_2 + hi_fall_3 + hi_fall_4
let lo_sum = lo_rise_1 + lo_rise_2 + lo_rise_3 + lo_rise_4 + lo_fall_1 + lo_fall_2 + lo_fall_3 + lo_fall_4
let delay_hi_ns = 1e9*(hi_sum - ideal_sum)/8
let delay_lo_ns = 1e9*(lo_sum - ideal_sum)/8
print delay_hi_ns delay_lo_ns
let delay_ns = delay_hi_ns
if delay_lo_ns gt delay_hi_ns
  let delay_ns = delay_lo_ns
end
print delay_ns
.endc

.end
