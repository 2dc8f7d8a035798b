Real-number model
=================

The model in ``model/checker_model.sv`` is one SystemVerilog module, ``checker_model``, that follows the checker block by block with real numbers and hands its two decisions to the sequencer's own RTL (``rtl/sequencer.sv``). Its alarms and ready therefore come from the same logic as the macro's. It runs in Icarus 13 with ``-g2012`` and a timescale of 1 ns / 1 ps, and its analog states are updated every ``STEP_NS`` (1 ns).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Function
   * - v1, v2, vref
     - in
     - real
     - pin voltages in V
   * - en, clk, rst_n
     - in
     - logic
     - enable, 25 MHz clock, power-on reset, straight to the sequencer
   * - alarm_hi, alarm_lo, ready
     - out
     - logic
     - from the sequencer, or unknown while an input is bad

Every parameter is a ``parameter real`` whose default is its value at tt. The model bench overrides them at each corner.

Equations
---------

We write vc = (v1 + v2)/2 − vref and vd = v1 − v2 at the pins. Each block below is one section of the model, and each of its figures comes from that block's own run (next section).

* Divider. x = vcd − vref = a_cm·vc + offset and u = v1d − v2d = a_d·vd + offset, each through a first-order lag whose time constant is the block's group delay at 500 kHz.
* DDA. vw − vrep is a polynomial of order 7 in x, whose first two coefficients are the offset and the gain, fitted over \|x\| ≤ 0.1 V and continued along its end slope beyond. The closed-loop gain rises by up to 11 % toward the ends of that range, so a straight line would miss by several millivolts at vw. vo − vrep = A_o·x + offset is kept as a state for probing. The dynamics are two real poles, found from the closed-loop group delay at 100 kHz and the frequency at which the phase reaches −90°, and the dominant pole's state is slew-limited. The limit is the one for which the model's 50 % time on the block's own ±0.1 V steps of x matches the block's.
* Replica shift. The string's current flows into vrep, whose output resistance turns it into a shift vrep = DDA_VREP + DDA_VREP_SLOPE·x. The trips are taken against the replica alone (WIN_VREP), so this shift counts toward vw.
* FDTA. Io = gm·u + offset for each output stage, with ia_p = Io + c and ia_n = −Io + c, where c is the pair's common current. One lag carries the FDTA's group delay at 500 kHz.
* Rectifier. vc0 − vc_hi = Rv_hi·(I0_hi − 2·Id + p(ia_p) + p(ia_n)), where p(i) = i/2 + √(i²/4 + Id²) is the current that a pre-biased class-AB diode passes on when its link carries i toward it. The lower half is the same with stage B's diodes, which pass negative link current. The sum tends to \|Io\| for \|Io\| ≫ Id and to 2·Id at Io = 0, which is the dead zone. One lag on each half carries its group delay at 500 kHz.
* Window. The trip of vw − vrep against the load-gate offset Δ (vc0 − vc_hi for inv_hi, vc_lo − vc0 for inv_lo) is a table of 13 points, one every 25 mV from 0 to 0.3 V, joined by a Catmull-Rom cubic. k is not flat at the top of the swing at slow_cold, where the upper trip compresses above Δ = 0.175 V, so a single slope or a low-order polynomial does not hold there.
* Decisions. hi is decided when vrep + (vw − vrep) exceeds WIN_VREP plus the upper trip, and lo when it falls below WIN_VREP plus the lower trip. Each output follows its decision once the decision has stood for its delay, which is the window's and level shifter's delay measured at Δ = 0.05 V and 0.175 V and taken linearly between them.
* Range. range rises when \|u\|, referred back to the pins through the divider's gain and offset, passes RANGE_TRIP_POS (vd > 0) or RANGE_TRIP_NEG (vd < 0), and falls below the trip less RANGE_HYST, each after RANGE_DELAY. The trips and the hysteresis come from ``bench/range_trip.sp`` at the corner, the mean of its two hysteresis figures giving RANGE_HYST. RANGE_DELAY stays at its default of 150 ns, which no block run sets.
* Self-test source. While the sequencer's test_up is high, the target of the divider's common-mode lag moves by SELFTEST_VCD_UP, and by −SELFTEST_VCD_DOWN while test_down is high, so that the DDA and the window answer as to a common-mode step. Each is half the shift at the pins from ``bench/selftest_block.sp``. The model's DDA has no swing limit, so it returns from a push sooner than the transistors.
* Sequencer. The RTL takes hi, lo and range and gives ready, the gated alarms, the self-test's phase controls and test_fail. In power-down (pd_b low) every analog state returns to rest and every decision is low.
* Bad input. A pin voltage below 0 V, above AVDD or not a number, or en, clk or rst_n unknown, drives alarm_hi and alarm_lo to x and reports one ``$error`` for each bad episode. The analog states hold while an input is bad.

Block runs
----------

``scripts/model.tcl`` is the model bench (``[[bench]] model`` in ``signoff/checker.toml``). At each corner it simulates the blocks below on the netlist that signoff hands it, fits the parameters in Tcl, writes them to ``model_parameters.svh`` in the run's folder, builds the model there with the sequencer, and finds its edges by bisection on the alarms (``model/edges_tb.sv``). Each block is loaded by its next stage as in the core.

.. list-table::
   :header-rows: 1

   * - Deck
     - Block and load
     - What is measured
   * - ``bench/model_divider.sp``
     - divider in the core, since its loads are the DDA's pair A and the FDTA's input pair with their loops closed
     - DC sweeps of vc and vd at the pins, and the group delay of each at 500 kHz
   * - ``bench/model_dda.sp``
     - DDA with fb on tap_g4, driven at vcd, loaded by the window with its load gates at Δ = 0.13 V
     - vw, vo and vrep over x = ±0.1 V, the closed-loop AC response at x = 0, and ±0.1 V steps of x
   * - ``bench/model_fdta.sp``
     - FDTA driven at v1d and v2d, loaded by the rectifier through zero-volt sources, and the rectifier by the window
     - the four output currents over u = ±0.36 V, and the AC response at u = 0.16 V
   * - ``bench/model_rectifier.sp``
     - rectifier driven by ±i into its four inputs, loaded by the window
     - both load-gate offsets over i = ±16 µA, and the AC response at i = 6.4 µA
   * - ``bench/model_window.sp``
     - window with both level shifters, load gates driven at vc0 ∓ Δ, vw driven from vrep
     - the replica's vrep, both trips at 13 offsets, and the delays for 100 mV steps of vw either side of each trip
   * - ``bench/range_trip.sp``
     - the core with the range block on stage C
     - the range trip rising and falling in DC, both signs of vd
   * - ``bench/selftest_block.sp``
     - divider, self-test block and its shifters, the DDA as the load on vcd
     - the common-mode shift of each push referred to the pins

The bench also runs ``bench/model_threshold.sp``, the whole circuit on transistors (``design/checker_core.spice`` with the extracted DDA) as the rise bench runs it: DC sweeps of vc with 400 mV at the pins, for both signs of vd, with the 1 kΩ sources and the edges read at the pins. It prints each edge from the model and from the transistors, the parameters under ``block_`` names, and ``threshold_error_mv``, the largest \|model − transistors\| of the four edges. It exits non-zero when a simulation fails, a measure or a table is missing, a fit departs from its points by more than 1 mV, or a parameter is not a number. No parameter is fitted to the whole circuit.

Parameters
----------

The values below are from ``make model-parameters``, which runs ``signoff sim signoff/checker.toml model --corner tt,slow_cold,fast_hot -j 2 --out build/model``. Each corner's full set, the trip tables and the DDA's higher coefficients included, is in ``build/model/spec/model/CORNER/model_parameters.svh``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - tt
     - slow_cold
     - fast_hot
   * - DIV_CM_GAIN, DIV_DIFF_GAIN
     - divider
     - 0.5000, 0.4000
     - 0.5000, 0.4000
     - 0.5000, 0.4000
   * - DIV_CM_TAU (ns)
     - divider
     - 20.97
     - 23.33
     - 18.93
   * - DIV_DIFF_TAU (ns)
     - divider
     - 1.80
     - 1.99
     - 1.63
   * - DDA_VW_C1, gain of vw
     - DDA
     - 6.119
     - 6.109
     - 6.118
   * - DDA_VW_C0, offset of vw (mV)
     - DDA
     - 0.94
     - 0.68
     - 1.24
   * - DDA_VO_GAIN
     - DDA
     - 8.172
     - 8.162
     - 8.164
   * - DDA_VO_OFFSET (mV)
     - DDA
     - 1.14
     - 0.80
     - 1.57
   * - DDA_VREP (V)
     - DDA
     - 1.3119
     - 1.3449
     - 1.3013
   * - DDA_VREP_SLOPE
     - DDA
     - 0.0526
     - 0.0435
     - 0.0683
   * - DDA_POLE_1, DDA_POLE_2 (MHz)
     - DDA
     - 3.26, 61.3
     - 2.91, 132.8
     - 3.63, 28.8
   * - DDA_SLEW_UP, DDA_SLEW_DOWN (V/µs at vw)
     - DDA
     - 13.4, 12.5
     - 13.3, 12.6
     - 15.6, 18.5
   * - FDTA_GM_A, FDTA_GM_B (µS)
     - FDTA
     - 40.11, 40.10
     - 36.72, 36.72
     - 43.59, 43.58
   * - FDTA_OFFSET_A, FDTA_OFFSET_B (nA)
     - FDTA
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
   * - FDTA_COMMON_A, FDTA_COMMON_B (nA)
     - FDTA
     - −18.6, −18.2
     - −29.3, −28.8
     - 5.7, 6.4
   * - FDTA_TAU (ns)
     - FDTA
     - 18.9
     - 15.5
     - 25.4
   * - RECT_RV_HI, RECT_RV_LO (kΩ)
     - rectifier
     - 10.112, 9.966
     - 10.961, 10.855
     - 9.310, 9.138
   * - RECT_I0_HI, RECT_I0_LO (µA)
     - rectifier
     - 6.460, 6.431
     - 5.911, 5.869
     - 7.043, 7.046
   * - RECT_STANDBY, Id (nA)
     - rectifier
     - 29.7
     - 27.5
     - 30.6
   * - RECT_TAU_HI, RECT_TAU_LO (ns)
     - rectifier
     - 13.1, 11.2
     - 13.1, 10.9
     - 13.7, 12.0
   * - WIN_VREP (V)
     - window
     - 1.3119
     - 1.3449
     - 1.3013
   * - k of inv_hi, inv_lo (fit over Δ = 0.05 to 0.2 V, printed only)
     - window
     - 2.362, 2.256
     - 2.219, 2.343
     - 2.445, 2.248
   * - WIN_HI_TRIP_4, WIN_LO_TRIP_4, at Δ = 0.1 V (mV)
     - window
     - 234.4, −231.2
     - 232.4, −235.8
     - 240.1, −232.8
   * - WIN_HI_TRIP_12, WIN_LO_TRIP_12, at Δ = 0.3 V (mV)
     - window
     - 702.7, −647.8
     - 520.3, −656.0
     - 737.1, −654.8
   * - WIN_HI_ASSERT, near and far Δ (ns)
     - window
     - 37.9, 22.6
     - 25.8, 11.8
     - 58.3, 37.4
   * - WIN_HI_RELEASE, near and far Δ (ns)
     - window
     - 32.5, 23.6
     - 27.0, 18.9
     - 42.2, 31.4
   * - WIN_LO_ASSERT, near and far Δ (ns)
     - window
     - 45.4, 100.5
     - 39.3, 106.0
     - 57.1, 92.9
   * - WIN_LO_RELEASE, near and far Δ (ns)
     - window
     - 64.5, 142.4
     - 48.6, 137.1
     - 89.3, 172.5

The FDTA's offsets print as about 10⁻⁵ nA at every corner, since the runs are nominal and the FDTA is symmetric. The parameters that move most between corners are those of single devices and resistors taken alone: gm (36.7 to 43.6 µS), Rv (10.96 to 9.31 kΩ) and I0 (5.87 to 7.05 µA) each move by about ±9 %. Their products Rv·gm (0.402 to 0.406) and Rv·I0 (64.8 to 65.6 mV on the upper half) move by under 1 %, since both are resistor ratios, and these set the thresholds. Among the dynamics the DDA's second pole moves from 28.8 to 132.8 MHz and the window's delays by up to a factor of three, and FDTA_COMMON changes sign.

Model against transistors
-------------------------

Edges in mV of vc at 400 mV of difference, from the same ``make model-parameters`` run. The transistors' edges come from ``bench/model_threshold.sp`` in that run. Both signs of vd gave the same edges to 0.1 µV at every corner, since nominal runs of the symmetric circuit are symmetric, and the table gives vd = +400 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Upper, model
     - Upper, transistors
     - Lower, model
     - Lower, transistors
     - threshold_error_mv (limit 5)
     - Bench time
   * - tt
     - 98.002
     - 98.023
     - −95.337
     - −95.215
     - 0.122
     - 52.0 s
   * - slow_cold
     - 96.186
     - 96.475
     - −97.383
     - −97.338
     - 0.289
     - 59.9 s
   * - fast_hot
     - 100.811
     - 101.009
     - −95.647
     - −95.454
     - 0.197
     - 46.9 s

The bench times are its own ``bench_seconds`` figure with two corners running side by side. Alone, ``signoff sim signoff/checker.toml model --corner C`` took 50.4 s, 58.0 s and 46.6 s at the three corners. The window run (17 to 18 s) and the whole-circuit run (10 to 17 s) take most of it, and the model itself about 2 s.

The model's edges at vd = 0 from the plane record below give its rise from 0 to 400 mV. Against the rise rows of the CI run in the README's results (``signoff run`` on commit d1f41ba), the model gives 48.9 / 46.7 mV at tt against 48.7 / 46.7 mV, 47.5 / 48.2 mV at slow_cold against 47.9 / 48.3 mV, and 50.5 / 46.5 mV at fast_hot against 50.9 / 46.1 mV (upper / lower).

Trip boundary over the plane
----------------------------

``make model-plane`` runs ``tclsh scripts/model.tcl plane build/model tt slow_cold fast_hot`` on the parameters above, with the model's step at 2 ns. For each corner it finds both edges at every 20 mV of vd from −0.8 V to +0.8 V and writes ``build/model/plane_CORNER.txt``: vd, the upper and lower edge in vc, the specified half-width 0.125·\|vd\| + 50 mV, and the edges as (v1, v2) with vref = 1.65 V. It then reads the alarms at 3993 points, vd every 50 mV and vc every 5 mV to ±0.3 V, and judges each against the specified law, leaving out the points within 15 mV of an edge (the function bench's guard band at the pins). The points that disagree are written to ``build/model/plane_CORNER_wrong.txt``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Points judged
     - Disagreeing
     - Edges at vd = 0 (mV)
     - Edges at vd = +0.8 V (mV)
     - Farthest edge from the law
   * - tt
     - 3607
     - 0
     - 49.1, −48.6
     - 147.3, −140.7
     - 9.3 mV
   * - slow_cold
     - 3607
     - 0
     - 48.7, −49.2
     - 139.9, −144.5
     - 10.1 mV
   * - fast_hot
     - 3607
     - 0
     - 50.3, −49.1
     - 152.3, −140.7
     - 9.3 mV

Every edge is symmetric in the sign of vd, for the reason given above. The farthest edge from the law lies at \|vd\| = 0.8 V at each corner, where the lower edge falls short of 150 mV at tt and fast_hot and the upper one at slow_cold.

Sines of the difference
-----------------------

``make model-sines`` runs ``tclsh scripts/model.tcl sines build/model tt slow_cold fast_hot``. At 0.5, 1, 1.5 and 2 MHz the model sees 400 mV peak of vd for 20 cycles with vc = 0, 20 with vc = +0.2·vd and 20 with vc = −0.2·vd, as in the sine benches, starting 2 µs after ready (``model/sines_tb.sv``). It counts rising edges of either alarm in each segment and writes ``build/model/sines_CORNER.txt``.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.5 MHz
     - 1 MHz
     - 1.5 MHz
     - 2 MHz
   * - tt
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - slow_cold
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - fast_hot
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0

Each cell gives the alarm pulses with vc = 0, +0.2·vd and −0.2·vd. The transistors' sine rows at 500 kHz and 1 MHz are also 0 at every corner in the README's results.

Planted fault
-------------

``tests/faults/fdta_degeneration_short.patch`` draws the v2 half of the FDTA's degeneration with 7 of its 8 units, so the tail leaves the midpoint of Rdeg. Its ``[[fault]]`` in ``signoff/checker.toml`` expects the rise_lo row to fail. On a copy of the project with the patch applied and ``make netlists`` run, the model bench (``signoff sim signoff/checker.toml model --corner tt,slow_cold,fast_hot -j 2``) gave these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - block_fdta_offset_a_na, without the fault
     - 0.00
     - 0.00
     - 0.00
   * - block_fdta_offset_a_na, with the fault
     - −1476.9
     - −1446.6
     - −1501.8
   * - block_fdta_gm_a_us, with the fault
     - 42.78
     - 39.17
     - 46.48
   * - threshold_error_mv, with the fault
     - 0.39
     - 0.12
     - 0.62

The model follows the fault: its edges at +400 mV fall to 89.9 / −87.7 mV at tt and those at −400 mV rise to 112.7 / −109.0 mV, against 90.3 / −87.5 and 113.0 / −108.7 mV on transistors. On the same copy ``signoff sim signoff/checker.toml rise --corner tt,slow_cold,fast_hot`` gave rise_lo of 28.4, 28.0 and 29.8 mV and rise_hi of 30.4, 27.5 and 32.7 mV, each the lower of the two signs, against 40 to 60 mV.

Limits of the model
-------------------

* The runs are nominal. The model has no mismatch, so it does not give the static rows' spread.
* The decision delays are taken for a 100 mV step of vw across the trip. In the step rows vw reaches the trip on the DDA's slope with less overdrive, so the model's alarms come earlier there than the transistors'. The model is not meant for the step, pulse or wake rows.
* The rectifier's dead zone is static, with one lag for each half. The slower recovery of the diodes after a zero crossing of vd is not in the model.
* Beyond \|x\| = 0.1 V (vc of ±200 mV) and beyond Δ = 0.3 V the model extrapolates, which leaves every decision outside the window right but says nothing of the DDA's clipping.

Tests
-----

``make unit`` runs ``model/tests.tcl``: the bench's tables, fits, crossings, group delays, pole pair, slew fit and rectifier fit on signals with known answers, refused inputs, the default model's edges at ±400 mV, and ``model/rejects_tb.sv``, in which each of six bad inputs (v1 not a number, v2 above AVDD, vref below 0 V, en unknown, clk floating, rst_n unknown) must make both alarms unknown with one error and be recovered from.
