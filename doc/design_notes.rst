Design notes
============

Each note below is a failure met while the first cut was put together, with its cause and the fix or the reason that it is still open. Figures name the run that made them. A "block run" is a simulation of one block on its own bench outside the project, which CI does not repeat.

Static threshold 16 % high at integration
-----------------------------------------

The first whole-circuit run of ``bench/static.sp`` (``signoff sim signoff/checker.toml static --corner tt``, 30 samples) gave mean thresholds of 56 mV and 57 mV, and ``bench/function.sp`` missed the lower edge at vd = 0.4 V, where the lower threshold stood at 114 mV.

* Cause: the rectifier's loads Rv were sized for k = 0.8, before the window existed. The window came out at k = 0.93, and both the static width and the rise scale with k·Rv.
* Fix: Rv went from 31 to 27 units of 1.25 kΩ on each side (16 × 1.25 / (0.93 × 0.804) = 26.8). The same run then gave means of 49 mV and 50 mV, and a rise of 46.8 mV and 50.1 mV.

FDTA transconductance is 0.804/Rdeg
-----------------------------------

The input devices of the FDTA have their bulk at avss, so their sources follow the gates with a gain of about 0.8, and Io = 0.804·(v1d − v2d)/Rdeg in block runs at tt (0.802 at slow_cold, 0.804 at fast_hot). The spread over corners is under 0.4 %, so the loss is absorbed in Rv/Rdeg as the plan allows, and Rv carries the factor 0.804. The I0 copy uses the same core, so I0 tracks it.

DDA phase margin at tap_g2
--------------------------

In block runs the DDA had only 46° to 50° of margin with fb on tap_g2. The string's own rppd capacitance, about 14 fF a unit, adds a pole near 9 MHz to the one at fb behind 75 kΩ, and tap_g2 has twice the loop gain of tap_g4. A lead capacitor of 97 fF (cap_cmim) from vo to tap_g2 brought the lowest margin to 68° (block runs, break at vo). It lowers the closed-loop bandwidth at tap_g4 from 3.8 MHz to 2.5 MHz, which the step and pulse rows absorb. The DDA has since been resized (see "DDA for the window on vw"), and the lead is now 296 fF across a string of 12.5 kΩ units.

The loop break at fb sees a local positive loop
-----------------------------------------------

``bench/dda_loop.sp`` breaks the loop at fb by double injection, as the plan asks. vrep stays live, and the replica's output resistance of about 1.6 kΩ closes a positive loop through pair B and the string with a gain of about 25. The return ratio at fb therefore starts near −180° at low frequency and shows 25 dB to 37 dB of gain there. The margin at the crossover is still the distance from −180°, and the block runs with a break at vo, where both loops open, agreed with it within about 4°.

Upper trip compresses at slow_cold
----------------------------------

``bench/rise.sp`` gives 38.7 mV for rise_hi at slow_cold (``signoff sim signoff/checker.toml rise --corner slow_cold``), against 40 mV. rise_lo is 49.3 mV at the same corner, and rise_hi is 46.8 mV at tt and 50.4 mV at fast_hot.

* Cause: at 3.0 V and −40 °C the stack of load, inverter pMOS and nMOS runs out of headroom at the upper trip. In block runs the upper trip reached only +0.348 V of the +0.4 V wanted at vo for \|vd\| = 0.4 V, while the lower one reached −0.402 V.
* The modified inverter needs about Vtn + Vsg,p + (1 + k)·(ov0 + ΔV) of supply at the upper trip, with ov0 the load's overdrive at vc0 and ΔV the load-gate swing. Lowering vrep (through ov0) is the remaining lever, and it takes the lower trip deeper into weak inversion, where that path is already 3 to 4 times slower.
* Attempt 1: vc0 was fed 6 µA (three nbias units) in place of 8 µA, which lowers the loads' overdrive at vc0 and vrep to 1.11 to 1.15 V. rise_hi rose to 42.1 mV at slow_cold, 47.2 mV at tt and 50.0 mV at fast_hot, and the static rows stayed within 37.0 to 63.0 mV (``signoff sim`` of rise and static at each corner). The lower path slowed in turn: with the steps of ``bench/step.sp`` at vd = 400 mV, step_down went from 282 ns to 383 ns at tt and from 318 ns to 578 ns at slow_cold, and function_wide went from 2 to 10 wrong points at tt, because the load at vc_lo = vc0 + 0.645 V is all but off. The 8 µA feed was kept, as the nearer of the two to every row.
* The second review of the changed plan reached the same limit by hand: with a gain of 4 the vo span needed at \|vd\| = 0.4 V does not fit 3.0 V at −40 °C with k near 1.
* Closed by taking the window from vw at a gain of 3 with a wider unit (see "Window on vw" below). rise_hi is now 47.8 mV at slow_cold.

Window collapses at 0.8 V difference
------------------------------------

``bench/function.sp`` decides every point at vd = 0 and ±0.4 V correctly at all three corners, but at ±0.8 V it gets 2 of 10 points wrong at tt and all 10 at slow_cold (``signoff sim signoff/checker.toml function`` at each corner). At tt the lower alarm does not assert 30 mV beyond the lower edge, since the lower path takes microseconds at that current (block runs: 2.5 µs at 50 mV of overdrive at vo). At slow_cold vc_lo stands near 2.3 V against avdd = 3.0 V, which leaves the weak loads almost off. This is the case that the second review of the plan raised. It was closed by the window on vw, which decides every point at ±0.8 V at the three corners and at the nine crossings.

Lower alarm is slow at 400 mV difference
----------------------------------------

The second review of the changed plan pointed out that the step row does not fix vd, and that at vd = 400 mV the lower trip sits about 50 mV above the nMOS threshold, where the first stage's current is a fraction of a microampere. ``bench/step.sp`` now steps the common mode at vd = 0 and at vd = 400 mV. At 400 mV alarm_lo comes 282 ns after the step at tt, 318 ns at slow_cold and 270 ns at fast_hot, against 250 ns (``signoff sim signoff/checker.toml step`` at each corner). alarm_hi takes 110 to 143 ns there, and both take 73 to 135 ns at vd = 0.

* Cause: the lower trip current. Raising it through a larger vc0 feed makes the upper trip compress further at slow_cold, and lowering it (attempt 1 above) slows this path more.
* Closed by the window on vw with vrep near 1.35 V, which keeps at least 4.6 µA in the lower first stage at its trip for \|vd\| = 0.4 V, and by the faster DDA.

One analysis for each d_cosim run
---------------------------------

The first ``bench/wake.sp`` ran two transients in one deck, and the second stopped with "mismatched XSPICE/co-simulator input counts: 4/0", because the Icarus process behind d_cosim can't be started again in the same ngspice run. The bench now runs one transient with three enable cycles: two with vc = +150 mV and one with vc = 0.

Function points too near an edge at fast_hot
--------------------------------------------

The first scripted sequence placed its points 25 mV from each nominal edge at the sources. At the pins the common mode is scaled by about 0.964 by the 1 kΩ sources and offset by about +5 mV, because vref sinks the I0 string's 5 µA through its own 1 kΩ. At fast_hot one point then fell 14.6 mV from its edge, and ``scripts/alarms.tcl`` refused to judge it (its guard band is 15 mV). The points now lie 30 mV from each edge at the sources, 20 mV or more at the pins.

Pulse flag printed the alarm level
----------------------------------

The CI run of commit d81ef8c printed pulse.flagged as 1.2, 1.08 and 1.32 at the three corners, which is dvdd, not a flag. In an ngspice control line ``let flagged = alarm_peak > 0.6`` takes ``>`` as output redirection, so the flag was the peak itself and a file named ``0.6`` was written. The bench now compares with ``gt`` and prints 1 at each corner (``signoff sim signoff/checker.toml pulse`` at tt, slow_cold and fast_hot).

Operating points in power-down
------------------------------

Every bench that starts in power-down (the sequencer holds pd_b low until en is synchronised, and ``bench/bias_startup.sp`` drives it low) reports that ngspice found its operating point only by its transient fallback. In power-down vo, the inverter outputs and the mirror gates of the DDA stand at high impedance, so the DC solution is poorly defined. None of these benches measures in its first microsecond, the ones with the sequencer measure nothing before ready (except wake, which times ready itself), and the thresholds come from DC sweeps with the macro powered, which converge directly.

Window on vw
------------

The window now reads the string at vw = vrep + 3·vc, 12 units above vrep, while the DDA keeps vo = vrep + 4·vc on tap_g4. Every modified inverter, its second stage and the replica are one unit: load 34u/2u, inverter pMOS 24u/0.4u and nMOS 3.4u/4.8u at 16 µA. The nMOS has 16.3 µm² of gate, because k multiplies the load-gate error in the static threshold. Its W/L of 0.71 puts vrep at 1.346 V at slow_cold (1.224 V at its lowest, ff at 3.0 V and −40 °C, and 1.423 V at its highest, ss at 3.0 V and 125 °C). k is about 2.3, and Rv went to 8 units a side (16 × 0.9375 / (2.3 × 0.804) = 8.1).

The lower first stage carries at least 4.57 µA at its trip for \|vd\| = 0.4 V and 1.56 µA at 0.8 V, over the three corners and the nine crossings, and the replica's output resistance is 1.14 to 1.75 kΩ. These figures, the k figures below and the thresholds at \|vd\| = 0.8 V (138 to 161 mV against 150 mV) come from a probe deck of the window in its core, run with ``signoff sim`` at the twelve corners outside the project.

* Failure: the first unit with the 16 µm² nMOS ran at 8 µA with a 20u pMOS and missed step_down at vd = 0.4 V, 261.6 ns at tt and 276.6 ns at slow_cold (``signoff sim signoff/checker.toml step``). The window took 130 ns of it.
* Cause: the first stage charges the second stage's large gate with the load current.
* Fix: 16 µA a unit with the nMOS W/L scaled at the same area, and the pMOS widened to 24u to keep the upper trip's headroom. Four other trials of the window's part at ff_wcs_hot_3v6 (12 µA with a 14u pMOS, 16 µA with 16u, folded devices, a 32u load) gave 83 to 108 ns, and the 16u pMOS compressed k by ±20 %.
* Still open: the local slope dVtrip/dVc spreads by ±15 % over the whole swing of the load gates (1.92 to 2.60 at the twelve corners, lowest on the top 0.6 to 0.8 V of the swing at 3.0 V on ss), against ±10 % in the plan. The effective k over the swing spreads by ±7 %, which is what the rise and the 0.8 V thresholds see, and both hold at every corner. It is listed in ``signoff/pending`` as a target that no row gates.

DDA for the window on vw
------------------------

The DDA's GBW at noise gain 8 was 12.7 MHz at ss, 3.0 V and 125 °C, and vcd's RC was 26 ns, so step_down at vd = 0.4 V took 261 ns at ss_hot_3v0 with the new window (step probe). The pairs went to 100u/1.5u in ten fingers (same 150 µm², gm/Id 15 at ss, 3.0 V, 125 °C), Cc to 1.02 pF, and the divider units to 1u/77.25u (the same 20 kΩ with a third of the capacitance). GBW is now 30.4 MHz at that corner. The string went to 12.5 kΩ units and the lead across its top 12 units to 296 fF. The steps and failures on the way were these, all from ``signoff sim`` of dda_loop or step at the corner named.

* Doubling the pairs' gm left 59.5° at fast_hot on tap_g2, from the mirror and output poles. The mirror went to 40u/2u and M5 to 40u/1u.
* RZ of 140u or 180u held the loop gain near 0 dB up to 35 to 62 MHz on tap_g2, so the first crossover was read there (64° and 38° at slow_cold). RZ stays at 70u (9.1 kΩ).
* Without the lead capacitor the margin was 54° at fast_hot.
* The wider window unit dropped the margin from about 70° to 62.2° at fast_hot. Cc of 26u and a 10u lead gave 69°.
* A trip taken exactly at input equal to output is ill-conditioned, because the second stage then sits at its own trip too. One fast_hot run read 55.6° from a false crossover at 2 kHz. dda_loop now puts the first stage's output 0.1 V above vw, within about 1 mV of vc from the trip.
* At that point tap_g8 read 57.9° at fast_hot. A 5 kΩ string made it worse (54.5°), and a 14u lead gave 66.7°. The worst step rose from about 176 to 206.5 ns and the slew at slow_cold fell from 15.1 to 10.0 V/µs, both within their rows.

No follower buffer was added. A probe at slow_cold (3.0 V, −40 °C, 60 µA) showed an nMOS follower topping out at 1.51 V (1.84 V with its body on its source) and a pMOS follower bottoming out at 1.15 V, against vo from vrep − 0.8 V to vrep + 0.8 V, about 0.4 V to 2.15 V.

DDA margin a few millivolts off a trip
--------------------------------------

With vc a few millivolts short of a threshold, a first stage sits in its high-gain region with its output 0.4 to 1.2 V above vw. At ff_hot_3v0 with the upper stage's output 0.8 V above vw, the margin fell to 30.3° on tap_g8 and 50.7° on tap_g4, and the closed loop (vo − vrep) peaked by 2.2 to 2.5 dB against 0.5 dB at the trip.

* Cause: the next stage's source follower makes the load drains (hs2, and hs1 once MH1P is in triode) swing with the first stage's gain. The loads' gate-drain capacitance, mainly MH2L's, couples that swing into vc_hi, and Rv carries it to vc0, where the replica's load MRL turns it into vrep inside the DDA loop. This was measured with a copy of the window whose gates could be driven from ideal copies of their nets: driving MH1L and MH2L from a copy of vc_hi gave 98.1° and 102.8° on tap_g8 and tap_g4, and 200 kΩ in series with MRL's gate gave 75.6°. Driving the first stages from a copy of vw, so that vw saw none of their Miller capacitance, left 28.9°.
* Trials that did not help: 1.95 pF from vc0 to avdd, 0.49 pF from vc_hi to avdd, and a plain 296 fF on vw (27.5°), since a few picofarads are small beside vc0's own gate load at 2 MHz.
* Attempts: 300 kΩ in series with MRL's gate gave 84.6° but lengthened wake to 1698.7 ns at tt and let one alarm through in wake_inside. A separate diode for the replica's gate gave 86.8° but raised the static sigma at slow_cold from 3.30/3.40 to 4.11/4.51 mV.
* Fix: the vc0 diode MD and its feed MB are eight units (272u/2u at 128 µA), which makes vc0 stiff. The worst margin over every tap, both stages and offsets of 0.1 to 1.2 V is now 82.7° at ff_hot_3v0 and 88.9° at fast_hot on the schematic. The active current rose by 121 µA, to 0.756 mA at tt.
* The row dda_pm_near_trip (``bench/near_trip.sp``) holds these points at every corner, since dda_loop takes only the trip itself.

Tracking deck printed a delay with no signal
--------------------------------------------

The first ``bench/tracking.sp`` summed its crossing delays in a running total. On a flat input it printed 0 ns, and on a run cut short it printed a partial sum, although ngspice had voided both runs. The sum is now one expression of named measures, and a control-voltage span under 20 mV names a vector that does not exist, so the run fails with no delay printed.

Drawing the DDA
---------------

``layout/dda.tcl`` draws the DDA and its string with the kit's generators, about 177 µm × 106 µm (signoff's figure dda.area_um2 is 18692 µm² in the ``.ci/run`` on commit d1f41ba). The failures met while drawing, each found by ``signoff extract`` or ``signoff run signoff/dda.toml``, were these.

* A procedure named ``units`` shadowed Magic's own command and broke the generators. It was renamed.
* A second run placed cells on copies of themselves, since Magic reloaded the old ``dda.mag``. The script now clears ``build/layout`` first.
* Magic wrote rppd without EXTBlock (111/0). The script writes a small GDS cell with the blocking boxes and reads it back read-only, so it streams out unchanged.
* TM1.b errors at CC's top-plate bar, 0.9 µm from the plates. The bar was moved 1.8 µm away.
* String nodes shorted where nets shared a track. Tracks are now one segment a net, and the script stops if two segments on a track overlap.
* Section gates were left open where bus joins were measured from the strip ends. They are measured from the gate-bus ends.
* M3.c1 end caps at three vias where Metal3 started on a bare via. Pads were added.
* The first floorplan lost 4.8° of margin at fast_hot against the schematic. Moving the source bus between gate and drain, narrowing the tracks, separating n1 from nd, giving fb its own join and moving the sink next to vo brought the loss to about 3°. Deleting wiring capacitors one net at a time from the extraction showed where it goes: fb's wiring 2.5°, nbias to vo 1.4° (mostly inside the generated M6 cell), and n1, nd and vrep 0.5° to 0.9° each.

Model of the DDA and the window
-------------------------------

The model takes each block's transfer from its own run (doc/model.rst). A straight line for the DDA's vw against vcd − vref missed by several millivolts at vw, because the closed-loop gain rises by up to 11 % toward the ends of ±0.1 V, and a single k for each inverter missed the upper trip at slow_cold, where it compresses above a load-gate offset of 0.175 V. The DDA is now a polynomial of order 7 over its range and each trip a table of 13 points. The model's threshold at 400 mV difference then lies within 0.12 to 0.29 mV of the transistors' at the three corners (``make model-parameters``).

Removal of the sequencer's clear
--------------------------------

rst_n and en clear the flops through one AND gate, so the flow times recovery and removal from both pins. During the clock tree's repair the removal check at one count flop stood at 0.067 ns, under the flow's 0.1 ns hold margin, and the flow put two delay cells on the rst_n path. After routing it is 0.45 ns at the slow corner and 0.16 ns at the fast one (``signoff sim signoff/checker.toml flow``). ORFS's own ``make run`` passes openroad through ``tee`` and loses its exit code, so ``scripts/flow.tcl`` calls openroad itself for the timing report.

Datasheet decks
---------------

The first ``bench/plane.sp`` measured the upper edge, ran the sweep for the lower one and then printed both, and the upper measures were gone, since each dc analysis opens a new plot. It now keeps them in variables before the second sweep, as ``bench/rise.sp`` does. The loop-gain files were first written as ``loop_tap_g$tap.txt``, which ngspice reads as the variable ``tap.txt``, so all three taps went to one file named ``loop_tap_g``. The name is now ``loop_tap_g{$tap}.txt``.


Loop margin read at fb and at vo
--------------------------------

``bench/dda_loop.sp`` breaks the loop at fb, where the positive path through vrep stays closed, so its reading starts at −180° with 19 to 34 dB of gain. ``bench/open_loop.sp`` opens the loop at vo instead (``scripts/open_loop.tcl`` moves the string's top unit and the lead capacitor off vo in the netlist in hand, and the Miller capacitor stays on the output stage). There both paths open, the gain at DC is 47 to 61 dB, and the phase starts at −90°. In ``signoff sim signoff/checker.toml open_loop dda_loop`` at tt, slow_cold and fast_hot (only the DDA extracted, before the other blocks were drawn) the margin at vo was 97.6° to 120.0° and at fb 85.0° to 117.4°. The two differ by up to 11°, most on tap_g8, and fb always reads lower.

* Cause: with fb opened, the return ratio is T_fb = A·(g + (1 − g)·ε)/(1 − A·ε), where A is the DDA's gain, g the tap's fraction of the string and ε the fraction of the string's signal that reaches vrep through the replica's output resistance and the string's capacitance. A probe of the opened netlist at tt gave ε of 0.7 % to 1.7 % at 1 kHz and 1.2 % to 6.6 % at 1 MHz, with about 220° to 234° of phase. At DC, A·ε is large and T_fb tends to −g/ε, which is the 19 to 34 dB and the −180° start. Near the crossover A·ε is a few tenths on tap_g8, where g is smallest, so the fb reading lies 3 to 4 dB above the vo reading there and 14° to 22° lower in phase, and its crossover moves from 2.9 to 4.9 MHz at tt. On tap_g2 the two crossovers differ by 6 %.
* Both readings are kept. dda_pm stays at fb, the lower of the two, and the own rows dda_open_gain, dda_open_crossover and dda_open_pm read the loop at vo, which the datasheet's loop figure now shows.

Wake count from the blocks' settling
------------------------------------

The sequencer waited 36 cycles (1.44 µs) while the bias settled in about 0.35 µs. ``bench/settle.sp`` releases pd_b on three cores at vd = 0, 0.4 and 0.8 V and takes the last time that each block's output leaves a band of about 1 mV at the pins: nbias and pbias, vw − vrep, the FDTA's four outputs, vc_hi, vc_lo, vc0 and vrep. In ``signoff sim signoff/crossings/crossings.toml settle`` at the three corners and the nine crossings (only the DDA extracted) the slowest was 717 ns at slow_cold, the FDTA's outputs and vc_lo together, and 515 to 688 ns elsewhere. The bias took 237 to 271 ns.

* The count is 23 cycles (920 ns), 1.28 times the slowest settling. The own row wake_settle holds the settling to 766 ns, so that the count keeps a margin of 1.2 at every corner. With the window, divider, bias and shifters extracted, ``.ci/run`` on commit 376777e gave 624.3 / 744.3 / 533.6 ns, a margin of 1.24 at slow_cold, and ``make crossings`` gave 712 ns at worst.
* The wake is now about 0.97 µs, and the wake bench adds four enables with vc at +0.8·Vth and −0.8·Vth at vd = 0 and 0.4 V, whose alarms are counted from ready on (own row wake_inside_edges). In ``signoff sim signoff/checker.toml wake`` at the three corners (only the DDA extracted) those cases sat at 0.79 to 0.82 of the law's half-width at the pins and gave no alarm.

Drawing the window, divider, bias and level shifters
----------------------------------------------------

Each block is drawn by its own script with the procedures of ``layout/geometry.tcl``. The failures met, each found by ``signoff extract`` or ``signoff run`` on the block's own configuration, were these.

* Window, LVS: every inverter pMOS source was open. The generator's Metal2 on a 24 µm strip stops 0.135 µm short of the diffusion's end, and the stubs started 0.1 µm in. They now start 0.3 µm in. ``unit_row`` in ``layout/geometry.tcl`` keeps the 0.1 µm, which suits the DDA's devices and may not suit other tall ones.
* Window, DRC: 38 M1.b errors where the Metal1 joining each pMOS source to its well tap came within 0.12 µm of the gate pad, and two M2.d errors on the pMOS dummies' gate pads (0.142 µm² against 0.144). The join now stops 0.3 µm short of the pad, and the pads are longer.
* Bias, LVS: the bias diode and its mirror came out at 40 µm against 20 µm, because the row loop was copied from the DDA's, which places four devices. It was rewritten for two.
* Down shifter, LVS: the thin-oxide inverter's source and drain were open, since the generator's Metal2 on a thin strip ends 0.035 µm short of the stubs. Metal2 now runs from the strip's middle to its far end, and only away from the gate pad, after a first version gave eight M2.b errors.
* Up shifter: a procedure named ``units`` shadowed Magic's command, as in the DDA, and the generators made empty cells; a script variable named ``top`` overwrote the cell name that ``layout/geometry.tcl`` keeps. Both were renamed. The kit's 0.5 µm thin nMOS cell has its gate via's Metal2 0.12 µm from the strips (four M2.b errors), so that device is generated without the gate via, which the script draws 0.3 µm further out. The avdd well stood 0.58 µm from the avss ring's thick-oxide p+ (NW.f1, 0.62 µm), and was moved up.
* The level shifters keep dvss apart from avss on the substrate: Magic's digisub layer, with the kit's DigiSub (60/0) over the same area, makes the thin devices' bodies a node of their own. The whole down shifter lies over dvss, with avdd and avss passing over it on Metal2, and in the up shifter only the thin inverter does. ``signoff run`` on each configuration then matched with the thin nMOS body on dvss.

Extracted window faster than its schematic
------------------------------------------

``signoff run signoff/window.toml`` gives the window's decision delay as 86.6 ns at fast_hot on the extraction, against 97.6 ns on the schematic (``--schematic``). signoff simulates extracted devices with the kit's pre_layout=0, which drops the model's estimates of gate overlap (lov 10 nm shorter) and of the fringe to the contacts (cfrw), since the post-layout netlist is meant to carry them. Magic's "c" extraction does not add them back at the device. In a probe outside the project, the extracted devices with pre_layout=1 and no wiring gave 97.6 ns again, and the whole extraction with pre_layout=1 gave 108.7 ns, over the row's 100 ns. The row is judged as signoff and the kit define the post-layout netlist, and the schematic's 97.6 ns is the figure that keeps the gate-overlap estimate.

Static sigma after the window was drawn
---------------------------------------

In ``.ci/run`` on commit 376777e, with the window extracted, the 30-sample sigma of the static threshold came out at 3.25 / 3.31 / 3.23 mV above and 2.89 / 2.98 / 2.76 mV below (tt / slow_cold / fast_hot), against 2.75 / 2.79 / 2.67 and 2.30 / 2.40 / 2.24 mV with the window as a schematic, so the stretch row static_hi_sigma printed missed.

* Cause: sampling. The extraction gives the window other device instances than the schematic, so the fixed seeds draw a new set, and 30 samples estimate a sigma within about ±13 % (one standard error). ``signoff sim signoff/checker.toml static --corner tt --samples 300`` on the same commit gave 2.74 mV above and 2.75 mV below, under the 3 mV stretch, close to the 2.88 and 2.74 mV that 300 samples gave with the window as a schematic.
* No change to the design. The 3σ rows static_hi and static_lo hold with 39.5 mV and 60.5 mV at their ends. The stretch row is listed in ``signoff/pending`` for as long as CI's 30 samples miss it.

Range comparator node clamped
-----------------------------

The first range block put the drains of stage C's class-AB diodes straight on the comparator node, against I_R/2 sourced from the reference. The node stuck near 1.37 V, because the idle half's pMOS, whose well sits on its own source, conducted from it, so the hysteresis share never switched and the hysteresis read −1.3 mV at tt (a scratch probe deck and ``bench/range_trip.sp``). The rectified current now goes into a diode (MDC, 40 µm / 8 µm) at a fixed low voltage, and its mirror MCC sinks it from the comparator node, where I_R/2 is sourced directly by a half copy of MI3A and one pbias unit.

False code 11 at wake
---------------------

With vtap and the replica's gate gp on one string off vref, the 256 µm wide MPR coupled the wake step of xr into gp and vtap followed it, which cut I_R for a few hundred nanoseconds. At \|vd\| = 0.8 V, range_hv was high from 578 to 856 ns after pd release at slow_cold, and from 300 to 700 ns at tt, found with a scratch deck of the core at each corner. gp now has its own string (48 units of 0.5 µm × 80 µm), and vtap its own (64 units of 1 µm × 80 µm, the tap after 14); together they take 2.1 µA from vref. With that, range_hv stayed below 1 µV from 300 ns after pd release at \|vd\| = 0.8 V, through ±150 mV steps of vc at vd = ±0.4 V, and through 1 ns steps to vd = ±0.8 V with vc = ±0.2 V, at the three corners.

Range trip read from a ramp
---------------------------

The comparator node has a soft static transfer and a time constant near 0.65 µs at slow_cold, so a ramp of \|vd\| at 8 mV/µs made it lag about 5 mV, and a ramp slow enough for 1.3 mV took a 303 µs transient of the whole core, about 58 s a sample (90 samples in CI). ``bench/range_trip.sp`` now sweeps vd in DC, up from below the trip and down from above it, and each sweep follows the comparator's branch from its first operating point. The trips are static, with no lag: 0.9238 V rising and 0.8913 V falling at tt, against 0.9253 V and 0.8896 V from the 2 mV/µs ramp, and a run takes about 30 s. A hysteresis share of 0.8 µm gave 27 to 31 mV on the ramp; it is 1 µm.

Self-test polarity
------------------

The up-shifter gives its inverted output first, as pd_b low gives pd_hv high. With ``xshift_up test_up up_hv up_hv_b``, up_hv was high while test_up was low, so test_up moved the pins by −435 mV and test_down by +420 mV (``bench/selftest_block.sp`` at tt). The core now wires ``xshift_up test_up up_hv_b up_hv`` and likewise for test_down. Each path of ``design/selftest.sch`` has a second switch in series that opens while the other control is high, so the block passes nothing into vcd if both controls were ever high together.

Self-test within the 2 µs wake
------------------------------

With test high the wake is the settle count (23 cycles from pd_b) plus the test's phases, and at slow_cold the slowest parts are the return of a stage near its trip after the last push. Three sequences were run with ``signoff sim signoff/checker.toml wake_test`` (nine cases: vc = 0 and ±0.8·Vth at vd = 0, 0.4 and 0.8 V).

* Up 7, down 9, recovery 7 cycles after the count, each push checked in its own last cycle (two cycles of synchroniser): ready at 1885.9 ns, the test passed in all nine cases, but at vc = −0.8·Vth lo was still high at ready in all three, since after the down push the lower stage released 435 to 495 ns after test_down fell. At slow_cold hi rose 40 to 130 ns into the up push and lo 120 to 255 ns into the down push.
* The test started 13 cycles after pd_b, overlapping the count as the review of the plan proposed. At slow_cold the lower stage is high from about 300 ns to between 340 and 830 ns after en while the window's load gates settle, so a decision stood at the check in four of the nine cases and the test was skipped there (ready at 965 ns).
* Down first, then up (from a scratch copy of the RTL): lo rose 48 to 218 ns into the down push from rest, hi 112 to 164 ns into the up push from the lower rail, and hi released 66 to 356 ns after test_up fell. The upper stage releases faster than the lower one, as its delays in the model's block run show.

The sequencer therefore pushes down first and then up, and checks each push in the first cycle of the phase after it, where the synchronised decision still shows the last cycle under the push. That gives each push one cycle more than a check in its own last cycle. The counts are down 8, up 6 and recovery 10 cycles, so ready comes 49 edges after en, about 1.93 µs.

Mode blocks on the bias lines
-----------------------------

``.ci/run`` on commit 635cfc1 failed three rows that the mode blocks had moved.

* wake_settle: 775.2 ns at slow_cold (at most 766), from 744.3 ns before the modes. The slowest nodes were vc_lo and the FDTA's outputs, which follow the rectifier's pre-bias replica; it charges gn with 1 µA and can start only as pbias settles. The range block's pMOS copies (88 µm² of gate) and the self-test source (30 µm²) had added 42 % to the gate area on pbias. A scratch deck of the settle bench at slow_cold, vd = 0, gave pbias settled at 333 ns with the mode blocks and 292 ns without them, and vc_lo at 773 and 741 ns.
* bias_startup: 2770.9 ns at tt (at most 1000). The bench watches every device whose gate is nbias or pbias, and the range block's MRB sources into the comparator node, whose current creeps to its final value over microseconds once the node is high. It was the only device over 1000 ns.
* range_trip_pos_3sigma and the three other 3σ range rows: one of 90 runs gave no value. At tt, sample 20, Newton failed at the fold of the DC curve where the comparator flips in the third sweep, and gmin, source stepping and the transient fallback then failed too.

Fixes:

* The range block makes its own pMOS bias, pmode: a diode of half a pbias unit (4 µm / 2 µm) fed by half an nbias unit (1 µA), pulled to avdd in power-down. The range's copies and the self-test source sit on pmode, so they hang one small nMOS gate on nbias and nothing on pbias. MRB and MIB1 share the gate, so the diode's own error cancels in the trip. The active current rises by 1 µA. Scratch deck: vc_lo at 753 ns; ``signoff sim signoff/checker.toml settle --corner slow_cold`` gave 756.0 ns, and bias_startup 346.0 ns at tt with MRB off the bias lines. ``.ci/run`` on commit 1cbdfb3 gave wake_settle 634.0 / 756.0 / 537.1 ns and bias_startup 346.0 / 392.0 / 322.1 ns (tt / slow_cold / fast_hot), and ``make crossings`` 727.6 ns of settling at worst (ss_bcs_cold_3v0). Range trip 0.9238 V and hysteresis 32.5 mV at tt, as before.
* ``bench/range_trip.sp`` sets itl2 to 200 (ngspice's limit of Newton iterations at a point of a DC sweep, 50 by default). A scratch copy of the failing run with that option gave 0.9209 / 0.9248 V and 32.5 / 32.5 mV. A version that found each trip with a 5 mV sweep and then a 0.5 mV one took 49 s at tt against about 44 s, since each DC sweep's first operating point costs more than its points; the single sweeps stay. They were later narrowed to 0.80 to 1.06 V in 1 mV steps, from 0.72 to 1.05 V in 0.5 mV steps, to take CI time back for the drawn blocks' own configurations. The trip lands between two points, so Vr is read to 1 mV and the hysteresis to 2 mV, against 20 mV and 6 mV of margin over 3σ in CI on commit 1cbdfb3.

That run took 82 minutes. Most of it was ``bench/near_trip.sp``, whose slow_cold run reached the 30-minute time-out, the range bench's 93 runs, and the two sine benches. The trip searches of ``bench/loop_gain.inc`` (dda_loop, near_trip and open_loop) swept each of the three macros in turn while the other two were solved at every point. One sweep of the shared vcm now searches all three, with each macro's vcommon at 0 for the coarse sweep and at its own coarse crossing for the fine one, so the searches take a third of the sweeps and operating points. The saving is smaller than the count of sweeps suggests, since each analysis's first operating point takes about 900 Newton iterations (14 s at tt) against a few for each later point, and the AC analyses stay as they were: near_trip took 1036 s at tt and 1487 s at slow_cold in trial runs beside other jobs, and 2973 s over its three corners in ``.ci/run`` on commit 1cbdfb3, 1308 s at worst. The checker's configuration therefore doubles signoff's time-outs (patience = 2).

Drawing the FDTA, rectifier and mode blocks
-------------------------------------------

* FDTA. The first floorplan gave fdta_delay 26.5 ns at tt and 33.4 ns at fast_hot, against 19.3 and 24.8 ns for the schematic. Nets that move in opposite directions ran on neighbouring tracks (x1 to x2 42 fF, da1 to da2 39 fF, ia_p to ia_n 23 fF, s1 to s2 20 fF), and the output lines were long. Nets that move together now share neighbouring tracks with a quiet net or an empty track between groups, and the output copies sit beside their nMOS in one pMOS row with the loads: 21.3 / 18.5 / 26.9 ns.
* Range block. The comparator node cmp carried 137 fF of wire beside dc and alarm, which swing the other way, and the drawn trip delay was 364 ns at tt against 168 ns for the schematic. The comparator and inverter devices now sit next to the bus and cmp runs beside quiet tracks, which leaves it about 53 fF and range_delay 237 ns.
* Rectifier. The first LVS found ia_p shorted to ia_n. The row procedure took the device model from the ring type, so MPR, MPA and MPB in their p-ringed row came out as nMOS. Each row now names its model.
* DRC on the first draws: V2.c1 where a Metal2 jog ended flush with its Via2 (the jogs now run 0.15 to 0.2 µm past it), M2.b where via pads on a ring were 0.6 µm apart (now 0.7 µm), and LU.a and LU.b in the middle of the FDTA's large rings (tap strips now cross the rings under the channels).

Placing the core
----------------

``layout/checker_core.tcl`` reads each block's GDS read-only and draws the wires between blocks by hand: Metal5 across, TopMetal1 up and down, and the rails on TopMetal2 to the avdd and avss rings. Each wire is checked against every other net's shapes as it is drawn, so a clash stops the script. The first LVS left every TopMetal2 rail apart from the rings. Magic makes a TopVia2 cut only where via6 is painted with its 0.5 µm enclosures, 1.9 µm or more, and the 0.9 µm squares gave no cut. The script now paints 2 µm squares. The core then matched ``design/checker_core.spice`` without its estimated wire loads, with no DRC error.

Floating resistor bodies in the core's extraction
-------------------------------------------------

Magic gives each rppd unit's body capacitance a node of its own, which no device terminal reaches, and signoff holds each such node to ground with 1e15 Ω. The core has 274 of them (43 in the blocks drawn before). Run by hand at tt, sample 1, the static deck on the core's flat extraction took 153 s, against 9.7 s for the same deck on the checker's netlist at commit ad919fe. Without those nodes and their capacitors it took 21 s, and with ``.option rshunt=1e12`` 34 s, with the thresholds unchanged and within 0.3 µV. With rshunt=1e9 the thresholds moved by 4.6 mV. The checker's benches therefore still simulate the FDTA, the rectifier, the range and self-test blocks and the wires between blocks from their schematics and estimated loads, since at this speed they would not finish within CI's limit. Removing the nodes in the project's own netlist (signoff's ``extracted``) or giving every node a 1 TΩ shunt, which raises only the current rows, by about 1 pA for each volt on each node, are the two ways on, and neither is taken yet.

