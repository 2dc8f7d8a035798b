* DDA loop gain on every tap: three macros and the analysis, shared by dda_loop.sp,
* near_trip.sp and open_loop.sp. The including deck gives checker_core, the supplies,
* near_trip and at_vo.

* ONE MACRO FOR EACH TAP
* fb is driven from the tap through a series voltage source, and a current can be injected
* at fb. Both leave the tap loaded by fb and the loop closed at DC. Each macro has its own
* host sources, so that the trip searches can set its common mode alone.
vcm cm 0 1.65
vpd pd_b 0 {dvdd}

vcommon2 c2 cm 0
vhalf_1 s1 c2 0
vhalf_2 c2 s2 0
xdut2 v1 v2 vref ibias fb2 ret2 open4_2 open8_2 pd_b 0 0 hi2 lo2 range2 avdd 0 dvdd 0 checker_core
vinj2 fb2 ret2 dc 0 ac 1
iinj2 0 fb2 dc 0 ac 0

vcommon4 c4 cm 0
rsource_1_4 c4 v1_4 1k
rsource_2_4 c4 v2_4 1k
rsource_ref_4 sref vref_4 1k
xload_v1_4 v1_4 0 cparasitic c=200f
xload_v2_4 v2_4 0 cparasitic c=200f
xload_vref_4 vref_4 0 cparasitic c=200f
bibias4 avdd ibias4 i=10u*tanh(max(v(avdd,ibias4),0)/0.2)
rhost4 avdd ibias4 10meg
xdut4 v1_4 v2_4 vref_4 ibias4 fb4 open2_4 ret4 open8_4 pd_b 0 0 hi4 lo4 range4 avdd 0 dvdd 0 checker_core
vinj4 fb4 ret4 dc 0 ac 1
iinj4 0 fb4 dc 0 ac 0

vcommon8 c8 cm 0
rsource_1_8 c8 v1_8 1k
rsource_2_8 c8 v2_8 1k
rsource_ref_8 sref vref_8 1k
xload_v1_8 v1_8 0 cparasitic c=200f
xload_v2_8 v2_8 0 cparasitic c=200f
xload_vref_8 vref_8 0 cparasitic c=200f
bibias8 avdd ibias8 i=10u*tanh(max(v(avdd,ibias8),0)/0.2)
rhost8 avdd ibias8 10meg
xdut8 v1_8 v2_8 vref_8 ibias8 fb8 open2_8 open4_8 ret8 pd_b 0 0 hi8 lo8 range8 avdd 0 dvdd 0 checker_core
vinj8 fb8 ret8 dc 0 ac 1
iinj8 0 fb8 dc 0 ac 0

* LOGIC LOADS
xload_hi2 hi2 0 cparasitic c=20f
xload_lo2 lo2 0 cparasitic c=20f
xload_hi4 hi4 0 cparasitic c=20f
xload_lo4 lo4 0 cparasitic c=20f
xload_hi8 hi8 0 cparasitic c=20f
xload_lo8 lo8 0 cparasitic c=20f

.control
save v(fb2) v(ret2) v(fb4) v(ret4) v(fb8) v(ret8) i(vinj2) i(vinj4) i(vinj8)
+ v(xdut2.vo) v(xdut4.vo) v(xdut8.vo) v(xdut4.vrep)
+ v(xdut2.vw) v(xdut4.vw) v(xdut8.vw)
+ v(xdut2.xwindow.h1) v(xdut4.xwindow.h1) v(xdut8.xwindow.h1)
+ v(xdut2.xwindow.l1) v(xdut4.xwindow.l1) v(xdut8.xwindow.l1)
if at_vo = 1
  save v(xdut2.xdda.vo_string) v(xdut4.xdda.vo_string) v(xdut8.xdda.vo_string)
  + i(v.xdut2.xdda.vinj) i(v.xdut4.xdda.vinj) i(v.xdut8.xdda.vinj)
end

* OPERATING POINTS
* The deck that includes this file sets near_trip with .csparam.
* near_trip = 0: vc = 0, then each first stage's output 0.1 V above vw, within about a
* millivolt of its trip. Exactly at the trip the second stage (the same unit on the same
* load gate) sits at its own trip too, and the product of both stages' gains reaches vrep
* through the load gate, a path that no signal larger than a few microvolts sees.
* near_trip = 1: each first stage's output 0.4, 0.8 and 1.2 V above vw, a few mV of vc short
* of its threshold, where the stage alone has its highest gain and its load drains swing
* with it.
if near_trip = 0
  set offsets = ( 0.1 )
  set points = ( 0 1 2 )
else
  set offsets = ( 0.4 0.8 1.2 )
  set points = ( 1 2 )
end
foreach offset $offsets
foreach point $points

  * TRIP SEARCH
  * A coarse sweep finds the crossing and a fine one around it pins it down, since the
  * inverter's gain makes its output steep in vc. The three macros share vcm, so one sweep
  * of vcm searches all three at once: the coarse sweep with each vcommon at 0, the fine one
  * with each vcommon at its own coarse crossing. The macros have ideal supplies and their own
  * host sources, so none loads another.
  if $point = 0
    set name = zero
    alter vcommon2 dc = 0
    alter vcommon4 dc = 0
    alter vcommon8 dc = 0
  else
    if $point = 1
      set name = upper
      set stage = h1
    else
      set name = lower
      set stage = l1
    end
    alter vcommon2 dc = 0
    alter vcommon4 dc = 0
    alter vcommon8 dc = 0
    dc vcm 1.35 1.95 5m
    set coarse_plot = $curplot
    * The three taps share one plot, so each tap's results are cleared first: a measure that
    * fails leaves nothing to alter or print, never the tap before's value.
    foreach tap 2 4 8
      unlet shift
      let miss_{$tap} = v(xdut{$tap}.xwindow.{$stage}) - v(xdut{$tap}.vw) - $offset
      meas dc coarse_{$tap} when miss_{$tap}=0 fall=1
      let shift = coarse_{$tap} - 1.65
      alter vcommon$tap dc = $&shift
    end
    dc vcm 1.644 1.656 100u
    foreach tap 2 4 8
      unlet vc_trip vc_trip_mv
      let miss_{$tap} = v(xdut{$tap}.xwindow.{$stage}) - v(xdut{$tap}.vw) - $offset
      meas dc fine_{$tap} when miss_{$tap}=0 fall=1
      let vc_trip = {$coarse_plot}.coarse_{$tap} + fine_{$tap} - 2*1.65
      alter vcommon$tap dc = $&vc_trip
      let vc_trip_mv = vc_trip*1e3
      echo tap_g$tap $name trip, output $offset V above vw
      print vc_trip_mv
    end
  end

  * VOLTAGE INJECTION
  * at_vo = 0 injects at fb. at_vo = 1 injects at vo inside each DDA, which
  * scripts/open_loop.tcl has opened there, and leaves the sources at fb as plain wires.
  foreach tap 2 4 8
    if at_vo = 0
      alter @vinj{$tap}[acmag] = 1
      alter @iinj{$tap}[acmag] = 0
    else
      alter @vinj{$tap}[acmag] = 0
      alter @iinj{$tap}[acmag] = 0
      alter @v.xdut{$tap}.xdda.vinj[acmag] = 1
      alter @i.xdut{$tap}.xdda.iinj[acmag] = 0
    end
  end
  ac dec 40 1k 1g
  set voltage_plot = $curplot

  * CURRENT INJECTION
  foreach tap 2 4 8
    if at_vo = 0
      alter @vinj{$tap}[acmag] = 0
      alter @iinj{$tap}[acmag] = 1
    else
      alter @v.xdut{$tap}.xdda.vinj[acmag] = 0
      alter @i.xdut{$tap}.xdda.iinj[acmag] = 1
    end
  end
  ac dec 40 1k 1g

  * LOOP GAIN
  * T = (Tv*Ti - 1)/(Tv + Ti + 2), Middlebrook, exact for any loading at fb. The phase is
  * continuous from 1 kHz and may start near +180 or -180, so the margin is wrapped.
  foreach tap 2 4 8
    if at_vo = 0
      let tv = -{$voltage_plot}.v(ret{$tap})/{$voltage_plot}.v(fb{$tap})
      let ti = i(vinj{$tap})/(1 - i(vinj{$tap}))
    else
      let tv = -{$voltage_plot}.v(xdut{$tap}.vo)/{$voltage_plot}.v(xdut{$tap}.xdda.vo_string)
      let ti = i(v.xdut{$tap}.xdda.vinj)/(1 - i(v.xdut{$tap}.xdda.vinj))
    end
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac crossover when loop_db=0 fall=1
    meas ac phase_at find loop_phase at=crossover
    let dc_gain_db = loop_db[0]
    let crossover_mhz = crossover/1e6
    let phase_margin_deg = 180 + phase_at
    let phase_margin_deg = phase_margin_deg - 360*floor((phase_margin_deg + 180)/360)
    echo tap_g$tap $name
    print dc_gain_db crossover_mhz phase_margin_deg
    if at_vo = 1
      * The crossover times the tap's noise gain (4, 8 or 16 from tap_g2 to tap_g8), which
      * is the gain-bandwidth that the loop shows on that tap
      let crossover_gbw_mhz = crossover_mhz*2*$tap
      print crossover_gbw_mhz
    end
    if $point = 0
      set wr_singlescale
      wrdata loop_tap_g{$tap}.txt loop_db loop_phase
    end
  end

  * GAIN-BANDWIDTH
  * The open-loop gain from pair B's inputs to vo, with the string and the window as load,
  * read in the voltage injection at vc = 0. GBW is the frequency at which it falls to the
  * noise gain of 8, times 8.
  if $point = 0
    setplot $voltage_plot
    let open_loop = v(xdut4.vo)/(v(fb4) - v(xdut4.vrep))
    let open_loop_db = db(open_loop)
    meas ac f_noise_gain when open_loop_db=18.0618 fall=1
    let gbw_mhz = 8*f_noise_gain/1e6
    print gbw_mhz
  end
end
end
.endc
