Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the specification and the plan. They worked concrete cases through it and reported the faults below, each with its failing case. A second reading of the plan against the specification raised four more cases, which were taken with the first cut and are listed after the first table.

In the first three tables the figures are from the first cut, on the schematics. Unless a row says otherwise they come from ``signoff run signoff/checker.toml`` in ``.ci/run`` on a clean clone of commit 0024c26 (2026-12-22), and the tt figure is given first. Where a row has been closed since, a sentence starting "Now:" gives what closed it and its figure from ``.ci/run`` on a clean clone of commit d1f41ba (2026-12-23), as tt / slow_cold / fast_hot, on the schematics with the drawn DDA extracted. The later sections hold the reviews of the first cut and of the plan with the window on vw.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and figure
   * - 1
     - With inv_hi and inv_lo sized apart, the static width follows the headroom avdd − V(load) − Vtn − \|Vtp\|. Vth0 fell to about 36 mV at slow_cold and rose to about 65 mV at fast_hot, and supply alone moved it by ±7.5 mV.
     - blocks static_hi and static_lo
     - Every modified inverter and the replica use one unit (load 3u/2u, pMOS 20u/0.4u, nMOS 0.9u/2u). The static width comes from I0 = 0.16 V/Rdeg in Rv, made from vref by a copy of the FDTA's V-to-I, so W0 = k·Rv·I0.
     - ``bench/static.sp``, static_hi and static_lo with 30 samples at each corner: 40.4 to 57.9 mV and 38.1 to 61.3 mV (mean ± 3σ) at tt, 36.4 mV at worst (slow_cold, lower edge).
   * - 2
     - An FDTA output offset current is rectified like a signal and widens the window by 0.31·Rdeg per ampere whatever k is. With 20 µm² output mirrors at 40 µA σ was about 0.75 µA, 4.7 mV at vc. The DDA mirror and k were missing from the mismatch table.
     - blocks the static rows at 3σ
     - Output currents are balanced half-differences built from matched copies, so the FDTA's standing current cancels. Block runs gave an output offset σ of 119 to 144 nA (40 seeds, tt). The DDA mirror is 80 µm² a device.
     - ``bench/static.sp`` with 30 samples at each corner: σ 2.92 mV (upper) and 3.87 mV (lower) at tt. The 3 mV stretch is missed on the lower edge. Now: 2.75 / 2.79 / 2.67 mV above and 2.30 / 2.40 / 2.24 mV below with 30 samples, and 2.88 and 2.74 mV at tt with 300 samples (C3).
   * - 3
     - A 3 % gain error from finite gm·Rdeg needs gm of 3.3 mS a device at 20 kΩ, so the FDTA alone would draw 0.67 mA and the macro 1.34 mA.
     - blocks active_current, or the rise margin
     - The FDTA's gain, 0.804/Rdeg from the input devices' body effect, is absorbed in Rv/Rdeg; only its spread counts. Block runs gave −0.34 % to 0 % over corners. The FDTA draws 114.5 µA at tt.
     - ``bench/active.sp``: 0.517 mA at vd = 0 and 0.534 mA at 400 mV (tt). ``bench/rise.sp``: rise_lo 50.1 mV and rise_hi 46.8 mV at tt.
   * - 4
     - In power-down ibias was diverted to avss, so a host source on the 3.3 V rail still drew 10 µA plus 0.36 µA through its 10 MΩ.
     - blocks pd_current
     - pd_hv opens an nMOS switch in series with the bias diode and a pMOS clamps the ibias pin to avdd, so the host's source sees 0 V. The bench's host source returns to avdd, and its current falls to zero with its voltage.
     - ``bench/pd.sp``, the whole avdd rail with the host source: 0.054 nA at tt, 19.6 nA at fast_hot.
   * - 5
     - The modified inverters drove the level shifter directly, which switches near dvdd/2. With a gain of 30 the decisions moved 37 mV above and 23 mV below the trip points, where the replica can't see them.
     - degrades the static rows
     - Each first stage drives a second modified inverter on the same load gate, then plain inverters and lshift_dn.
     - ``bench/static.sp`` takes the thresholds at the level-shifted outputs hi and lo: means of 49.1 mV and 49.7 mV at tt.
   * - 6
     - Pre-biased class-AB diodes pass a standby current Id, and the full-wave sum tends to sqrt(Io² + 4·Id²). At Id = 1 µA and Io = 8 µA the rise lost 22 to 25 %.
     - blocks rise_hi and rise_lo
     - The output devices are 1/32 of a shared replica stack fed with 1 µA. Block runs gave 34 to 38 nA a device at fast_hot and a diode sum of 69 nA at vd = 0, about 1 % of Io at 400 mV.
     - ``bench/rise.sp`` at fast_hot: 50.4 mV and 50.9 mV. ``bench/sine500k.sp``: no false alarm at any corner.
   * - 7
     - The one-sided 300 mV pulse sets the DDA speed. At GBW = 6 MHz, with the divider's 25 ns and the string's pole at fb, vo crossed its edge at about 268 ns with 30 mV of overdrive left.
     - degrades pulse at slow_cold
     - The DDA has about 17 MHz of GBW at every corner (block runs), with its margin taken on each tap.
     - ``bench/pulse.sp``: flagged at every corner, 113 ns after the pulse's edge at tt, 101 ns at slow_cold and 127 ns at fast_hot (``signoff sim`` at each corner). ``bench/step.sp`` at vd = 0: 80.9 ns and 125.3 ns at tt, 134.9 ns at worst.
   * - 8
     - Bench sources of 1 kΩ scale vc at the DDA by about 0.96, so thresholds read against the sources come out about 2 mV high.
     - cosmetic
     - Thresholds are taken from the pin voltages, and the rise bench scales its sources so that 400 mV stands at the pins.
     - ``bench/static.sp``, ``bench/rise.sp`` and ``bench/function.sp``

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix as built, or status
     - Covered by, and figure
   * - R1
     - The specification gives the pair up to 800 mV of difference, but the plan let the window flatten above about 0.5 V and no bench went past 0.4 V. At slow_cold with \|vd\| = 0.8 V the lower trip must reach vrep − 0.6 V, near the nMOS threshold.
     - open
     - Points just inside and outside both edges at ±0.8 V were added to the scripted sequence as a row of the project's own configuration. At tt the upper edge and the inside points are right, and the lower alarm does not assert 30 mV beyond its edge. At slow_cold the window collapses. Listed in ``signoff/pending``.
     - ``bench/function.sp``, row function_wide: 2 wrong of 10 at tt, 10 at slow_cold, 0 at fast_hot. Now: closed by the window on vw (F1); function_wide 0 / 0 / 0.
   * - R2
     - The static threshold was never simulated with the extracted DDA, so an offset from its layout would not be seen.
     - fixed
     - The DDA is drawn (``layout/dda.tcl``), and ``signoff/checker.toml`` gives it its layout with parasitics "c", so every bench, the static one too, simulates the extracted DDA and string inside checker_core. The kit's mismatch applies to each extracted device, each finger on its own.
     - Now: static_hi 41.6 / 58.1, 41.2 / 58.0, 43.0 / 59.0 mV and static_lo 42.3 / 56.1, 42.7 / 57.1, 42.9 / 56.3 mV (mean − 3σ / mean + 3σ of 30 samples). With ``build/layout/dda.gds`` moved away, ``signoff run signoff/checker.toml --only spec`` gave every row "not measured" and ended in SIGNOFF FAIL, exit 1.
   * - R3
     - Phase margin was shown for tap_g4 only, and strapping fb to tap_g2 doubles the loop gain while the string's pole at fb moves down.
     - fixed on the schematic
     - ``bench/dda_loop.sp`` runs one macro for each tap and prints each margin. The DDA got a 97 fF lead capacitor from vo to tap_g2, since block runs showed 46° to 50° there without it. The extracted form waits for the layout.
     - ``bench/dda_loop.sp``: 71.0°, 82.4° and 90.5° (tap_g2, tap_g4, tap_g8) at tt, 61.2° at worst (tap_g2, fast_hot). Now: on the extracted DDA, every tap at vc = 0 and at each trip, lowest 95.0 / 101.9 / 84.9° (F4).
   * - R4
     - No dynamic bench needed the window to follow the signal: with vc = 0 the static width alone keeps the sine silent, so a slow rectifier would pass.
     - fixed, with one part not built
     - The sine benches add 20 cycles with vc = +0.2·vd and 20 with vc = −0.2·vd, which peak 20 mV inside the window, as rows of the project's own configuration. No row yet holds the FDTA and rectifier to a tracking delay; block runs gave 36 ns at tt.
     - ``bench/sine500k.sp``, row sine_500k_cm: no alarm at any corner. ``bench/sine1m.sp``, stretch row sine_1m_cm: no alarm at any corner. Now: own row tracking (``bench/tracking.sp``), 35.3 / 32.4 / 42.0 ns against at most 50 ns.

Review of the first cut's changes to the plan
---------------------------------------------

The cases of this review are numbered P1 to P4. The first cut changed the plan in several blocks: gate lines in place of mirrored currents for the bias, no separate buffer in the DDA and a lead capacitor to tap_g2, flipped followers in the FDTA with its 0.804 gain taken into Rv, mirrors between the rectifier's diodes and its loads, the window's vc0 generator, sizes and paths, and the sequencer in the benches through d_cosim. The changed plan went, with the specification alone, to one reviewer who had no part in the work. The reviewer ran nothing and worked the cases by hand from the plan's figures and the kit's model files. The cases below are the faults reported, and the last column gives what was then run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix as built, or status
     - Covered by, and figure
   * - P1
     - At 400 mV difference and slow_cold vo must reach 1.59 V at the upper trip. The trip current is then about 29 µA, the inverter pMOS needs about 0.96 V, and the load is left 0.45 V against about 0.91 V of overdrive, deep in triode, so the rise falls under 40 mV.
     - blocks rise_hi at slow_cold
     - Open. One attempt, feeding vc0 6 µA in place of 8 µA, met the row (42.1 mV) but slowed the lower path (P2) and was reverted. The reviewer's fixes (k near 2 with a wider load, or a gain of 2 on tap_g2) change the architecture and are not taken in the first cut.
     - ``bench/rise.sp``: 38.7 mV at slow_cold, listed in ``signoff/pending``. Now: closed by the window on vw (F1); rise_hi 48.7 / 47.9 / 50.9 mV.
   * - P2
     - The lower trip lies near or below the nMOS threshold: about 50 mV of overdrive at vd = 400 mV and below threshold at 800 mV. A −150 mV step at vd = 400 mV must lift the first stage's output on a fraction of a microampere, and the step row does not fix vd.
     - blocks step_down and the 0.8 V decisions
     - Open. ``bench/step.sp`` now also steps at vd = 400 mV.
     - ``bench/step.sp``: alarm_lo after 282 ns at tt, 318 ns at slow_cold and 270 ns at fast_hot at vd = 400 mV. ``bench/function.sp``: function_wide as in R1. Both listed in ``signoff/pending``. Now: closed by the window on vw (F1); step_down 177.3 / 192.7 / 173.9 ns at the worse of vd = 0 and 400 mV, function_wide 0 / 0 / 0.
   * - P3
     - The sequencer is cleared only by en low. With en high from power-up the counter starts unknown in Icarus and at a random value in silicon, so ready can rise before the bias has settled.
     - degrades wake, and the reset test
     - Not built yet. The reset test is still to be written and must start with en high from power-up; the fix is a power-on reset input or a stated rule that en is low at power-up.
     - listed in ``signoff/pending`` under the reset test. Now: closed with F5.
   * - P4
     - The I0 tap at 3/32 of vref gives 0.1547 V, 3.3 % under 0.16 V, and 27 units of Rv are 0.9 % over 26.75. Together the static threshold sits near 48.8 mV with an ideal DDA gain.
     - cosmetic
     - Accepted. The DDA's gain error of +1 % to +3 % at vrep = 1.2 V moves it back up.
     - ``bench/static.sp``: means of 49.1 mV and 49.7 mV at tt.

The reviewer found sound the divider and string arithmetic, the DDA's inner loop through vrep (one right-half-plane pole, one counter-clockwise encirclement, and a margin at the crossover that is the real one), the lead capacitor's zero and pole above the crossover, the pair B tail headroom, the FDTA's side currents at 0.8 V, the rectifier's compliance, the wake budget, the active current, the power-down paths and the logic's polarity. The extracted DDA, the margin at slow_cold, kickback onto vo and CPU time were not checked.

Review of the first cut
-----------------------

The first cut was read netlist by netlist and run at its three corners, at seven crossing corners and with fb on tap_g2 and tap_g8, and the window was probed alone. The findings, and what now covers each, are below. Figures marked CI come from ``signoff run`` in ``.ci/run`` on a clean clone of commit d1f41ba, on the schematics with the drawn DDA extracted, and are given as tt / slow_cold / fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and figure
   * - F1
     - Fed from vo at a gain of 4, the window's usable trip span at slow_cold was 0.68 V against 0.8 V for \|vd\| = 0.4 V and 1.2 V for 0.8 V. rise_hi was 38.7 mV at slow_cold, step_down at vd = 0.4 V took 282 to 318 ns, and at 0.8 V the lower stage ran on 6 nA.
     - blocks rise_hi, step_down, function_wide
     - The window reads the string at vw = vrep + 3·vc. The unit is load 34u/2u, pMOS 24u/0.4u and nMOS 3.4u/4.8u at 16 µA, k is about 2.3, and Rv is 8 units a side. The lower first stage carries at least 4.57 µA at its trip for \|vd\| = 0.4 V and 1.56 µA at 0.8 V over twelve corners.
     - CI: rise_hi 48.7 / 47.9 / 50.9 mV, step_down 177.3 / 192.7 / 173.9 ns, function_wide 0 / 0 / 0 wrong. ``make crossings``: step_down at most 208.6 ns, function_wide 0 at all nine crossings.
   * - F2
     - Moving vrep alone could not fix F1, since the feed that raised rise_hi starved the lower trip and the one that fed the lower trip collapsed rise_hi.
     - blocks the same rows
     - vrep and the load's W/L were chosen together on vw. vrep is 1.346 V at slow_cold, 1.224 V at its lowest (ff, 3.0 V, −40 °C) and 1.423 V at its highest (ss, 3.0 V, 125 °C).
     - as F1
   * - F3
     - The kit's resistor model reported a voltage over its vmax on the FDTA's degeneration units at fs and at ff with 3.0 V.
     - checked, does not apply
     - The warning is the r3_cmc model's test of V(i1,c) and V(i2,c), each resistor end against its body (avss). The kit's rppd model sets no vmax, so the default of 9.9e9 V stands, and the warning can only come from a Newton iterate that has diverged, never from a real bias. The SG13G2 process specification (section 2.8, Rppd) gives rppd a current density limit of 1.2 mA/µm and no voltage rating. Every rppd terminal lies between avss and avdd, and the largest current in a 2 µm unit is about 20 µA, 0.01 mA/µm.
     - A probe deck with 2e10 V across an rppd printed the warning, and one with 3.3 V did not. None of the 81 runs of ``make crossings`` at nine crossings printed it, nor any of the 174 ngspice logs of the CI run on commit d1f41ba.
   * - F4
     - Phase margin at fast_hot was 61.2° on tap_g2 on the schematic, 1.2° above the limit before any layout parasitics.
     - degraded dda_pm after extraction
     - Pairs 100u/1.5u, mirror 40u/2u, M5 40u/1u, Cc 1.02 pF, RZ 9.1 kΩ, string of 12.5 kΩ units with a 296 fF lead across its top 12 units. The layout costs about 3° at each corner.
     - CI, extracted DDA, lowest of nine values (three taps, at vc = 0 and at each trip): dda_pm 95.0 / 101.9 / 84.9°. ``signoff/dda.toml`` runs the same dda_loop bench: 84.9° at worst (fast_hot).
   * - F5
     - The sequencer is cleared only by en low, so with en high from power-up its count stays unknown.
     - blocks the reset test
     - rst_n, the host's power-on reset, is a pin of the macro. rst_n low or en low clears every flop of ``rtl/sequencer.sv`` at once, and the benches hold rst_n low for the first 50 ns. A release off the clock reaches only the synchroniser's first flop, since the count and ready hold until pd_b leaves the second.
     - ``tests/logic/reset_tb.sv`` starts 24 cases of the model and 32 of the sequencer alone with en high from power-up, checks that ready is still unknown before the reset, and counts unknown outputs after it: reset.unknown_outputs 0 of 1344 checks in ``.ci/run`` on a clean clone of commit 74452c7, and sequencer.failures 0 of 7754 checks in the same run. The OpenROAD flow times recovery and removal of the clear at both Liberty corners.
   * - F6
     - The specification names a buffer after the DDA's Miller stage. An nMOS follower tops out near 1.6 V and a pMOS follower bottoms out near 1.15 V at 3.0 V, against vo = vrep ± 0.8 V.
     - deviation
     - The Miller stage drives the string. A probe at slow_cold (3.0 V, −40 °C, 60 µA) gave an nMOS follower's top at 1.51 V (1.84 V with its body on its source) and a pMOS follower's bottom at 1.15 V, against vo from about 0.4 V to 2.15 V. The README states the deviation.
     - CI: dda_swing 1.30 / 1.33 / 1.28 V each side (at least 0.8 V), dda_slew 12.6 / 9.98 / 14.8 V/µs.

Review of the plan with the window on vw
----------------------------------------

The plan that moved the window to vw went, with the specification alone, to one reviewer who had no part in it. The reviewer ran nothing, and the window on vw was then run, nominal, at four crossing corners and with 30 samples at slow_cold, which raised C6.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and figure
   * - C1
     - Rv/Rdeg was still 1.25/k, sized for the window on vo, which on vw gives a static threshold and a rise of 66.7 mV.
     - blocks static and rise
     - Rv = 16 × 0.9375 / (k × 0.804) units with k near 2.3, so 8 units of 1.25 kΩ a side. The static budget was redone with this k (below).
     - CI: static_hi 41.6 / 58.1, 41.2 / 58.0, 43.0 / 59.0 mV and static_lo 42.3 / 56.1, 42.7 / 57.1, 42.9 / 56.3 mV (mean − 3σ / mean + 3σ of 30 samples), rise_lo 46.7 / 48.3 / 46.1 mV.
   * - C2
     - The lower trip's current is the nMOS current at a gate voltage near Vtn, and a wider load does not raise it. The nominal trial was 12 mV short at the 0.8 V edge at slow_cold.
     - blocks function_wide at slow_cold
     - vrep near 1.35 V at slow_cold from the unit nMOS's W/L of 0.71 at 16 µA. The thresholds at \|vd\| = 0.8 V are 138 to 161 mV against 150 mV over twelve corners (window probe).
     - CI: function_wide 0 / 0 / 0. ``make crossings``: 0 at all nine.
   * - C3
     - A span that fits needs k of 2 to 3, which multiplies the load-gate error, so a small inverter nMOS would push 3σ past 20 mV.
     - blocks static at 3σ
     - Inverter nMOS of 16.3 µm². With 30 samples at each corner the contributors referred to vc are: DDA and divider 2.82 mV, the load gates 1.22 to 1.49 mV (upper) and 1.05 to 1.36 mV (lower), and each unit against the replica 0.70 to 0.76 mV. Their root sum is 3.22 and 3.15 mV at tt, against 3.14 and 3.21 mV measured (window budget deck, schematic DDA).
     - CI (30 samples): sigma 2.75 / 2.79 / 2.67 mV above and 2.30 / 2.40 / 2.24 mV below, so the 3 mV stretch rows print met. ``signoff sim signoff/checker.toml static --corner tt --samples 300`` on the same tree gave 2.88 and 2.74 mV on the extracted DDA and 2.95 and 3.00 mV with ``--schematic``, so the 30-sample figures sit low by sampling and the stretch holds by about 0.1 to 0.3 mV at tt.
   * - C4
     - With a fixed bias current gm is lowest hot, so a DDA of 10 MHz cold gives 6 to 7 MHz at ss, 3.0 V, 125 °C and the step misses 250 ns there.
     - blocks step at slow and hot
     - Pairs at gm/Id 15 and Cc 1.02 pF. Own row dda_gbw holds GBW at 3.0 V and 125 °C at each corner.
     - CI: dda_gbw 33.5 / 30.2 / 37.5 MHz (at least 9). ``make crossings``: 30.2 MHz at ss_hot_3v0.
   * - C5
     - vw sits inside the DDA loop, and a switching inverter's Miller capacitance loads it, so a loop run at vc = 0 reads high.
     - degraded dda_pm
     - ``bench/dda_loop.sp`` runs each tap at vc = 0 and with each first stage at its trip, found by a DC search. The string went to 12.5 kΩ units.
     - CI: dda_pm 95.0 / 101.9 / 84.9° (extracted DDA).
   * - C6
     - step_down at vd = 0.4 V took 245.7 ns at ss, 3.0 V, 125 °C and 249.7 ns at ff with wcs passives, 3.6 V, 125 °C, most of it in the divider and DDA.
     - left no margin on step_down
     - GBW as in C4, and the divider's units at 1 µm width, a third of their capacitance at the same 20 kΩ. The window's share at vd = 0.4 V is 78 to 91 ns of the down step.
     - CI: step_down 177.3 / 192.7 / 173.9 ns, own rows step_up_hot_3v0 154.7 / 170.2 / 138.2 ns and step_down_hot_3v0 184.0 / 202.2 / 166.1 ns. ``make crossings``: 208.6 ns at worst (ff_wcs_hot_3v6).

Found while closing the corners
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and figure
   * - N1
     - With vc a few millivolts short of a threshold, a first stage in its high-gain region drives its load drains, and the loads' gate-drain capacitance couples that into vc_hi, through Rv into vc0 and through the replica into vrep inside the DDA loop. At ff, 3.0 V, 125 °C the margin fell to 30.3° on tap_g8 and 50.7° on tap_g4 with the upper stage's output 0.8 V above vw.
     - blocked dda_pm a few millivolts off each trip
     - The vc0 diode and its feed are eight units (128 µA), which makes vc0 stiff. The active current rose by 121 µA.
     - Own row dda_pm_near_trip (``bench/near_trip.sp``, outputs 0.4, 0.8 and 1.2 V above vw, both stages, every tap). CI: 93.8 / 101.3 / 86.9°.
   * - N2
     - ``bench/bias_startup.sp`` named the DDA's devices as the schematic has them, and the extraction names and splits them differently, so the bench measured nothing on the drawn DDA.
     - blocked bias_startup
     - ``scripts/mirrors.tcl`` runs the bench on every device of the netlist in hand whose gate is nbias or pbias, one for each output net, with short tests of its own.
     - CI: bias_startup 271.2 / 342.1 / 274.0 ns.

Review of the signed-off design
-------------------------------

The signed-off design was read netlist by netlist and run at its three corners with cases that it was never tuned on. Two findings needed work, and drawing four more blocks added the rows below them. Figures are from ``signoff run`` on each configuration in ``.ci/run`` on a clean clone of commit 376777e (2026-12-23), as tt / slow_cold / fast_hot, with the DDA, divider, window, bias and level shifters extracted and the FDTA and the rectifier as schematics, and from ``make crossings`` on commit 25981e1 (doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and figure
   * - R1
     - The datasheet's loop figure broke the loop at fb, where pair B's vrep input still closes a positive loop through the replica and the string. The reading started at −180° with 19 to 34 dB of gain, which a reader takes for the DDA's loop gain.
     - misled the datasheet's reader
     - ``bench/open_loop.sp`` opens the loop at vo, where both paths pass, on every tap at vc = 0 and at each trip (``scripts/open_loop.tcl`` splits vo in the netlist in hand). The datasheet's figure is drawn from it, and dda_pm stays at fb. The two margins differ by up to 11°, fb reading lower; doc/design_notes.rst gives the reason.
     - Own rows dda_open_gain 48.0 / 48.3 / 46.9 dB (at least 40), dda_open_crossover, the crossover times the tap's noise gain, 44.3 / 48.3 / 37.9 MHz (at least 9), and dda_open_pm 104.9 / 111.4 / 97.1° (at least 60), against dda_pm 95.2 / 101.7 / 85.4° at fb. Crossings: 96.6° and 46.4 dB at the lowest.
   * - R2
     - The sequencer waited 36 cycles (1.44 µs) while the analog path had settled well before, so half the wake was spent waiting on nothing.
     - spent the wake margin
     - ``bench/settle.sp`` takes each block's settling after pd release at vd = 0, 0.4 and 0.8 V. The slowest is the FDTA's outputs and vc_lo, about 0.7 µs when cold, so the count is 23 cycles (0.92 µs), 1.2 times that or more. The wake bench adds enables with vc at +0.8·Vth and −0.8·Vth at vd = 0 and 0.4 V. ready_early was moved to 22 cycles.
     - wake 965.6 / 965.8 / 965.7 ns; own rows wake_settle 624.3 / 744.3 / 533.6 ns (at most 766) and wake_inside_edges 0 / 0 / 0; wake_quiet, wake_inside and function 0 at every corner. Crossings: wake 965.9 ns and settling 712 ns at worst, every alarm count 0. ready_early caught by logic_bench (188 failures).
   * - R3
     - A whole-macro transient outside the project's benches, dvdd off: the power-down shifter was undriven and the core ran active; the datasheet promised power-down on en low.
     - misled the reader
     - Datasheet, Operation: power-down needs dvdd.
     - No bench runs dvdd off.
   * - D1
     - The window's units set the static threshold's mismatch and both decision delays, and were a schematic.
     - drawing
     - ``layout/window.tcl``: loads, inverter pMOS and inverter nMOS each in one array in the order R×7 H2 H1 R L1 L2 R×7, with the vc0 diode's units at the ends of the load array and dummies at both ends of each; guard rings; 24796 µm².
     - ``signoff/window.toml`` SIGNOFF PASS, zero DRC errors, LVS match; own row window_delay 61.2 / 53.0 / 86.6 ns (at most 100), 86.7 ns at worst over the crossings. Every checker bench simulates its extraction.
   * - D2
     - The divider, the first RC that every step passes, was a schematic.
     - drawing
     - ``layout/divider.tcl``: the sixteen units in one row with dummies, the four groups interleaved so that each centroid is the row's centre; 3989 µm².
     - ``signoff/divider.toml`` SIGNOFF PASS; own row divider_delay 13.8 / 15.3 / 12.4 ns (at most 25), 15.5 ns at worst over the crossings; the planted layout fault divider_r3_vref is caught by LVS.
   * - D3
     - The bias and the level shifters were schematics.
     - drawing
     - ``layout/bias.tcl``, ``layout/lshift_dn.tcl`` and ``layout/lshift_up.tcl``, each in a guard ring, with the thin devices of the shifters over their own dvss substrate; 1687, 216 and 666 µm². The bias lines' 50 fF loads moved from the bias schematic to the wires between blocks in ``design/checker_core.spice``.
     - ``signoff/bias.toml``, ``lshift_dn.toml`` and ``lshift_up.toml`` SIGNOFF PASS; own rows bias_settle 238.1 / 249.6 / 233.2 ns (at most 500), lshift_dn_delay 0.93 / 2.02 / 0.63 ns (at most 10) and lshift_up_delay 3.84 / 4.12 / 3.99 ns (at most 40), each met at every crossing.
   * - D4
     - With the window extracted, the static threshold's sigma over CI's 30 samples rose from 2.75 / 2.79 / 2.67 mV to 3.25 / 3.31 / 3.23 mV above and from 2.30 / 2.40 / 2.24 mV to 2.89 / 2.98 / 2.76 mV below.
     - misses the static_hi_sigma stretch row in CI
     - None in the design: the extraction changes the devices that the fixed seeds draw for, and 30 samples estimate a sigma within about ±13 %. ``signoff sim signoff/checker.toml static --corner tt --samples 300`` on commit 376777e gave 2.74 mV above and 2.75 mV below.
     - static_hi 40.0 / 59.5, 39.5 / 59.3, 41.1 / 60.5 mV and static_lo 41.2 / 58.6, 41.6 / 59.5, 42.1 / 58.7 mV (30 to 70). The 30-sample miss of the stretch is listed in ``signoff/pending``.

Review of the plan beyond the specification
-------------------------------------------

The plan's section on the range alarm (code 11) and the self-test at wake went, with the specification and the rest of the plan, to one reviewer who had no part in it and who ran nothing. Its failing cases, the fix as built and the test that covers each are below. Figures are from ``signoff run`` in ``.ci/run`` on a clean clone of commit 1cbdfb3, as tt / slow_cold / fast_hot, with the DDA, divider, window, bias and level shifters extracted and the FDTA, rectifier, range and self-test blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and figure
   * - B1
     - The self-test checked "alarm_hi alone" while ready is low, where the gating holds alarm_hi at 0, so a healthy checker never passes. Reporting a failure as code 11 with ready low breaks "alarms low before the first valid decision".
     - blocks the self-test; breaks the wake row
     - The sequencer reads hi, lo and range through two-flop synchronisers of its own, ahead of the gating. A failed phase holds ready low and raises the output test_fail until en or rst_n falls. alarm_x = (x \| range) & ready is unchanged, and its gating is covered by the sequencer's bench.
     - Own rows selftest_pass 0 / 0 / 0 and wake_test_early 0 / 0 / 0; logic_bench 0 failures in 19967 checks and logic_reset 0 unknown outputs in 8064 checks. The planted fault shifter_hi_swapped (the upper shifter reads lo_hv) is caught by selftest_quick.
   * - B2
     - The integrator's view was the core's LEF, with the sequencer hardened apart, so en, clk, rst_n and the alarms were on no macro, six nets crossed between two layouts with no DRC or LVS, and the core had no dvdd or dvss for its shifters.
     - the macro of the Ports table does not exist
     - Not built yet. The top level (core and sequencer in one layout, its LVS against a top netlist with the gate-level sequencer, and the LEF at that top) follows the drawing of the rest of the core. The modes add three nets between core and sequencer (range, test_up, test_down), which the top level must carry.
     - No row or run yet.
   * - B3
     - A common-mode error standing at wake (vc = +0.36 V at vd = 0) passes one push of the test but leaves the other inside the window, so the test fails, ready stays low and the real alarm is never shown. Any \|vc\| above V_T − Vth, and any \|vd\| beyond the range trip, does the same.
     - hides real alarms in test mode
     - At the end of the settle count the sequencer samples its synchronised hi, lo and range; if any is high it skips the test and asserts ready at once.
     - ``bench/wake_standing.sp``: own rows selftest_standing_hi 965.6 / 965.7 / 965.8, selftest_standing_lo 965.6 / 965.6 / 965.8 and selftest_standing_range 965.8 / 965.5 / 965.5 ns (at most 1000), selftest_standing_failures 0 and selftest_standing_skipped 0 at every corner.
   * - B4
     - Run after the signed-off 36-cycle count, the test's three transitions bring the wake with test high to about 2.2 to 2.3 µs at slow_cold.
     - breaks the 2 µs wake in test mode
     - The count is 23 cycles since the review of the signed-off design. Up 7, down 9 and recovery 7 cycles after it gave 1.89 µs, but a stage near its lower trip released 435 to 495 ns after the down push at slow_cold, after ready. Starting the test 13 cycles after pd_b, overlapping the count, skipped the test in four of nine cases, since the window's lower stage is high for up to 0.83 µs after en while its load gates settle. The test now pushes down first and then up, because the upper stage releases sooner, and checks each push one cycle into the next phase: down 8, up 6 and recovery 10 cycles (doc/design_notes.rst). The order differs from the plan's, which pushed up first.
     - Own rows wake_test 1925.8 / 1925.9 / 1925.9 ns (at most 2000), wake_test_inside 0 / 0 / 0, selftest_run 9 / 9 / 9 (at least 9) and selftest_pass at every corner.
   * - B5
     - The range alarm's inverter option multiplies every threshold error at the pins by 8: the window's own mismatch gives 92 mV of Vr at 3σ, and k's ±10 % another ±133 mV, against the ±75 mV that 0.85 to 1.0 V allows.
     - misses the range trip's limits
     - Only the current comparator: stage C of the FDTA (half-width copies of stage A) into its own class-AB diodes, against I_R/2 from a copy of the FDTA's degenerated V-to-I fed from a tap of an rppd string off vref, so the FDTA's gain and Rdeg cancel in Vr.
     - Own rows range_trip_pos and range_trip_neg 0.9238 / 0.9264 / 0.9211 V each, their 3σ rows over 30 samples 0.8703 to 0.9732 V (0.85 to 1.0), hysteresis 32.5 / 33.0 / 29.0 mV each and 26.2 to 37.5 mV at 3σ (20 to 50), range_step 172.9 / 151.7 / 212.7 ns (at most 500). The planted fault range_tap_swapped (vtap after 12 units, Vr near 0.79 V) is caught by range_trip_pos.
