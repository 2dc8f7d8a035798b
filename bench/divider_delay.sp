* Common-mode delay through the divider into the DDA and FDTA

.include ../build/blocks/dda.spice
.include ../build/blocks/fdta.spice
.include ../build/blocks/rectifier.spice
.include ../build/blocks/window.spice
.include ../build/blocks/range.spice
.include ../build/blocks/selftest.spice
.include ../build/blocks/lshift_dn.spice
.include ../build/blocks/lshift_up.spice
.include ../build/blocks/bias.spice
.include ../design/checker_core.spice
.include supplies.inc

* INPUTS
* vc steps by +150 mV and back with 1 ns edges, 1 us apart: at vd = 0 from 2 us, and at
* vd = 400 mV from 5 us.
vcm cm 0 1.65
vcommon c cm pwl(0 0 2u 0 2.001u 0.15 3u 0.15 3.001u 0 5u 0 5.001u 0.15 6u 0.15 6.001u 0)
vhalf_1 s1 c pwl(0 0 4u 0 4.001u 0.2)
vhalf_2 c s2 pwl(0 0 4u 0 4.001u 0.2)

* MACRO
* The whole core runs, so that the DDA and the FDTA load the divider in their own operating
* points, with vrep from the replica and the FDTA's outputs into the rectifier.
vpd pd_b 0 {dvdd}
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 pd_b 0 0 hi lo range avdd 0 dvdd 0 checker_core
xload_hi hi 0 cparasitic c=20f
xload_lo lo 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
save v(v1) v(v2) v(vref) v(xdut.vcd)
tran 0.5n 7u 0 1n
let vcpin = (v(v1) + v(v2))/2 - v(vref)
let vcd = v(xdut.vcd)

* DELAY
* Each waveform is cut at half of its own move, between its mean over the 100 ns before
* the edge and its mean 700 ns to 900 ns after it. Every edge has measures of its own name,
* so a crossing that is missing leaves the delay undefined.
foreach edge 2u 3u 5u 6u
  let t_edge = $edge
  let t_before = t_edge - 100n
  let t_start = t_edge - 1n
  let t_settled = t_edge + 700n
  let t_end = t_edge + 900n
  meas tran pin_before_$edge avg vcpin from=$&t_before to=$&t_edge
  meas tran pin_after_$edge avg vcpin from=$&t_settled to=$&t_end
  meas tran vcd_before_$edge avg vcd from=$&t_before to=$&t_edge
  meas tran vcd_after_$edge avg vcd from=$&t_settled to=$&t_end
  let pin_half = (pin_before_{$edge} + pin_after_{$edge})/2
  let vcd_half = (vcd_before_{$edge} + vcd_after_{$edge})/2
  meas tran pin_cross_$edge when vcpin=$&pin_half cross=1 td=$&t_start
  meas tran vcd_cross_$edge when vcd=$&vcd_half cross=1 td=$&t_start
  let delay_{$edge}_ns = 1e9*(vcd_cross_{$edge} - pin_cross_{$edge})
  let move_{$edge}_mv = 1e3*(vcd_after_{$edge} - vcd_before_{$edge})
  print delay_{$edge}_ns move_{$edge}_mv
end

* The larger delay of each edge pair, at vd = 0 and at vd = 400 mV
let delay_zero_ns = delay_2u_ns
if delay_3u_ns gt delay_zero_ns
  let delay_zero_ns = delay_3u_ns
end
let delay_wide_ns = delay_5u_ns
if delay_6u_ns gt delay_wide_ns
  let delay_wide_ns = delay_6u_ns
end
let delay_ns = delay_zero_ns
if delay_wide_ns gt delay_ns
  let delay_ns = delay_wide_ns
end
print delay_zero_ns delay_wide_ns delay_ns
.endc

.end
