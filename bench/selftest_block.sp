* Self-test source into vcd: shift, settling, open leak and power-down current

.include ../build/blocks/divider.spice
.include ../build/blocks/dda.spice
.include ../build/blocks/window.spice
.include ../build/blocks/lshift_up.spice
.include ../build/blocks/lshift_dn.spice
.include ../build/blocks/bias.spice
.include ../build/blocks/range.spice
.include supplies.inc

* INPUTS
* The pair sits at vd = 0 until 9 us. From 9 us the common mode at the pins moves to
* +0.52 V and from 10.5 us to -0.52 V, which puts vcd near vref + 0.25 V and vref - 0.25 V
* for the open leak.
vcm cm 0 1.65
vcommon c cm pwl(0 0 9u 0 9.001u 0.52 10.5u 0.52 10.501u -0.52)
vhalf_1 s1 c 0
vhalf_2 c s2 0

* LOGIC
* Power-down to 3 us, both controls low to 5 us, test_up from 5 us to 6 us and test_down
* from 7 us to 8 us, 1 ns edges.
vpd pd_b 0 pwl(0 0 3u 0 3.001u {dvdd})
vup test_up 0 pwl(0 0 5u 0 5.001u {dvdd} 6u {dvdd} 6.001u 0)
vdown test_down 0 pwl(0 0 7u 0 7.001u {dvdd} 8u {dvdd} 8.001u 0)

* SIGNAL PATH
* The DDA loads vcd in its own operating point, fb on tap_g4. The window is here for vrep,
* from its replica, and as the load on the string. Without the FDTA and the rectifier its
* comparators see vc_hi and vc_lo at vc0, so hi and lo are not read. The FDTA's gates on v1d
* and v2d are left out: 100 fF more on each moved the settling by about 1 ns at tt.
xdivider v1 v2 vref v1d v2d vcd 0 divider
xdda vcd vref fb vrep vo vw tap_g2 fb tap_g8 nbias pbias pd_hv pd_hv_b avdd 0 dda
xwindow vw vc0 vc0 vc0 vrep hi_hv lo_hv nbias pbias pd_hv pd_hv_b avdd 0 window
xshift_hi hi_hv hi avdd 0 dvdd 0 lshift_dn
xshift_lo lo_hv lo avdd 0 dvdd 0 lshift_dn
xload_hi hi 0 cparasitic c=20f
xload_lo lo 0 cparasitic c=20f

* SELF-TEST
* lshift_up inverts onto its first output, so test_up high raises the second one, up_hv.
* vprobe carries every current between the block and vcd, vsupply its avdd current.
xshift_up test_up up_hv_b up_hv avdd 0 dvdd 0 lshift_up
xshift_down test_down down_hv_b down_hv avdd 0 dvdd 0 lshift_up
vprobe vcd vcd_block 0
vsupply avdd avdd_block 0
xselftest vcd_block up_hv up_hv_b down_hv down_hv_b nbias pmode avdd_block 0 selftest
* The range block makes pmode, the source's gate; its inputs from stage C are left open,
* where its class-AB diodes hold them at their standby.
xrange ic_p ic_n vref range_hv nbias pmode pd_hv pd_hv_b avdd 0 range

* BIAS
xshift_pd pd_b pd_hv pd_hv_b avdd 0 dvdd 0 lshift_up
xbias ibias nbias pbias pd_hv pd_hv_b avdd 0 bias

* WIRE LOADS
* As in design/checker_core.spice
xw_vcd vcd 0 cparasitic c=20f
xw_v1d v1d 0 cparasitic c=30f
xw_v2d v2d 0 cparasitic c=30f
xw_vw vw 0 cparasitic c=30f
xw_vrep vrep 0 cparasitic c=40f
xw_hi hi_hv 0 cparasitic c=20f
xw_lo lo_hv 0 cparasitic c=20f
xw_up up_hv 0 cparasitic c=30f
xw_up_b up_hv_b 0 cparasitic c=30f
xw_down down_hv 0 cparasitic c=30f
xw_down_b down_hv_b 0 cparasitic c=30f
xw_pd pd_hv 0 cparasitic c=60f
xw_pd_b pd_hv_b 0 cparasitic c=60f
xw_nbias nbias 0 cparasitic c=50f
xw_pbias pbias avdd cparasitic c=50f
xw_pmode pmode avdd cparasitic c=20f
xw_ic_p ic_p 0 cparasitic c=15f
xw_ic_n ic_n 0 cparasitic c=15f

.option method=gear reltol=1e-4
.control
save v(vcd) v(vref) i(vprobe) i(vsupply)
tran 0.5n 12u 0 1n
let shift = v(vcd) - v(vref)

* POWER-DOWN
* The block's own avdd current and its current into vcd, after 2 us of power-down
meas tran supply_pd avg i(vsupply) from=2u to=3u
meas tran probe_pd avg i(vprobe) from=2u to=3u
let pd_na = abs(supply_pd)*1e9
let pd_leak_na = abs(probe_pd)*1e9
print pd_na pd_leak_na

* SHIFTS
* Each level is the mean over the last 200 ns of its phase, referred to the pins.
meas tran base_level avg shift from=4.8u to=5u
meas tran up_level avg shift from=5.8u to=6u
meas tran rest_level avg shift from=6.8u to=7u
meas tran down_level avg shift from=7.8u to=8u
meas tran end_level avg shift from=8.8u to=9u
let vt_up_mv = 2e3*(up_level - base_level)
let vt_down_mv = 2e3*(rest_level - down_level)
let base_mv = 2e3*base_level
let return_mv = 2e3*(end_level - base_level)
print base_mv vt_up_mv vt_down_mv return_mv

* SETTLING
* For each switching, the error is measured from the level that the phase ends at and
* compared with 5 % of the move. Outside the phase the error is forced to -1 after it and
* +1 before it, so the last fall of the error through zero is the settling point, or the
* phase end when the error never settles.
let settle_ns = 0
foreach edge 5u 6u 7u 8u
  let t_edge = $edge
  let t_end = t_edge + 1u
  let t_before = t_edge - 200n
  let t_final = t_end - 200n
  meas tran start_$edge avg shift from=$&t_before to=$&t_edge
  meas tran final_$edge avg shift from=$&t_final to=$&t_end
  let band = 0.05*abs(final_{$edge} - start_{$edge})
  let inside = (time ge t_edge)*(time lt t_end)
  let error = inside*(abs(shift - final_{$edge}) - band) - (time ge t_end) + (time lt t_edge)
  meas tran settled_$edge when error=0 fall=last
  let edge_ns = 1e9*(settled_{$edge} - t_edge)
  let settle_{$edge}_ns = edge_ns
  print settle_{$edge}_ns
  if edge_ns gt settle_ns
    let settle_ns = edge_ns
  end
end
let t_settle_ns = settle_ns
print t_settle_ns

* OPEN LEAK
* Current into vcd with both controls low, at vd = 0 and at vcd = vref +- 0.25 V
meas tran probe_mid avg i(vprobe) from=4.8u to=5u
meas tran probe_high avg i(vprobe) from=10.3u to=10.5u
meas tran probe_low avg i(vprobe) from=11.8u to=12u
meas tran shift_high avg shift from=10.3u to=10.5u
meas tran shift_low avg shift from=11.8u to=12u
let leak_mid_na = -1e9*probe_mid
let leak_high_na = -1e9*probe_high
let leak_low_na = -1e9*probe_low
let vcd_high_mv = 1e3*shift_high
let vcd_low_mv = 1e3*shift_low
print leak_mid_na leak_high_na leak_low_na vcd_high_mv vcd_low_mv
let leak_na = abs(leak_mid_na)
if abs(leak_high_na) gt leak_na
  let leak_na = abs(leak_high_na)
end
if abs(leak_low_na) gt leak_na
  let leak_na = abs(leak_low_na)
end
print leak_na
.endc

.end
