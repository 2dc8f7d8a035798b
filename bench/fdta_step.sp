* FDTA output current against a fast step of the difference

.include ../design/checker_core.spice
.include supplies.inc

* INPUTS
* vd steps 0 -> +800 mV -> 0 -> -800 mV -> 0 with 1 ns edges, 1 us apart from 2 us, with vc = 0
vcm cm 0 1.65
vcommon c cm 0
vhalf_1 s1 c pwl(0 0 2u 0 2.001u 0.4 3u 0.4 3.001u 0 4u 0 4.001u -0.4 5u -0.4 5.001u 0)
vhalf_2 c s2 pwl(0 0 2u 0 2.001u 0.4 3u 0.4 3.001u 0 4u 0 4.001u -0.4 5u -0.4 5.001u 0)

* MACRO
vpd pd_b 0 {dvdd}
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 pd_b 0 0 hi lo range avdd 0 dvdd 0 checker_core
xload_hi hi 0 cparasitic c=20f
xload_lo lo 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
* OUTPUT DEVICES
* xpa1 and xpb1 copy the follower on the v1 side, xpa3 and xpb3 the one on the v2 side.
set outputs = ( xpa1 xpa3 )
foreach device $outputs
  save @n.xdut.xfdta.{$device}.nsg13_hv_pmos[ids]
end
tran 0.1n 6u 0 1n

* Overshoot of each output current on each edge that moves it by more than 1 uA: how far it
* runs past its new level, up or down, as a share of its step
foreach device $outputs
  let current = @n.xdut.xfdta.{$device}.nsg13_hv_pmos[ids]
  foreach edge 2u 3u 4u 5u
    let t_edge = $edge
    let t_before = t_edge - 100n
    let t_settled = t_edge + 800n
    let t_end = t_settled + 100n
    meas tran before avg current from=$&t_before to=$&t_edge
    meas tran after avg current from=$&t_settled to=$&t_end
    meas tran peak max current from=$&t_edge to=$&t_settled
    meas tran dip min current from=$&t_edge to=$&t_settled
    let change = after - before
    if abs(change) gt 1u
      if change gt 0
        let overshoot_pct = 100*(peak - after)/change
      else
        let overshoot_pct = 100*(after - dip)/(-change)
      end
      echo $device edge at $edge
      print overshoot_pct
    end
  end
end
.endc

.end
