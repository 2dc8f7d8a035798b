taut-window datasheet
=====================

taut-window is a hard macro on IHP SG13G2 that checks the fully differential current-sense pair of a buck controller while the converter runs. It asserts ``alarm_hi`` when the common mode of the pair, vc = (v1 + v2)/2 − vref, rises above Vth = 0.125·\|v1 − v2\| + 50 mV, and ``alarm_lo`` when it falls below −Vth. The window follows the difference continuously, so a large differential signal never reads as a common-mode fault. The macro wakes from power-down within 2 µs, and its alarms stay low until its decisions are valid.

The window is made by the adaptive window comparator of Stratigopoulos and Makris ("An Adaptive Checker for the Fully Differential Analog Code", IEEE JSSC 41(6), 2006, section III). Two modified inverters read the amplified common-mode error, and their pMOS loads, driven by a rectified copy of the difference, move their trip points. A replica inverter centres the amplified error on the trip points, so the inverters' process spread is divided by the amplifier's gain at the pins. Every threshold is untrimmed.

Block diagram
-------------

::

    v1 ──┐               vcd  ┌────── dda ──────┐ vw   ┌──── window ─────┐ hi_hv ┌───────────┐ hi  ┌───────────┐
    v2 ──┼─ divider ─────────►│ (vcd − vref)    ├─────►│ inv_hi  inv_lo  ├──────►│ lshift_dn ├────►│ sequencer ├─► alarm_hi
    vref ┘    │ v1d v2d  ▲    │ − (fb − vrep)   │      │ replica ► vrep  ├──────►│ ×3        ├────►│ (Icarus)  ├─► alarm_lo
              │          │    │ string vo..vrep │      └──▲───────▲──────┘ lo_hv │           │ lo  │           ├─► ready
              │          │    └ tap_g2 tap_g4 tap_g8 fb  vc_hi   vc_lo ◄── vc0   │           │     │           ├─► test_fail
              ├──► fdta ─┼ ia± ib± ─► rectifier ──────────┘───────┘              │           │range│           │
              │     └────┼ ic± ─► range ────────────────────────────── range_hv ►│           ├────►│           │◄─ en clk rst_n test
              │          └─ selftest ◄── up_hv down_hv ◄── lshift_up ×2 ◄─── test_up test_down ────┤           │
    ibias ──► bias ─ nbias pbias ─► every block ◄── pd_hv pd_hv_b ◄── lshift_up ◄── pd_b ──────────┤           │
                                                                                                   └───────────┘

An rppd divider hands the DDA vcd = vref + vc/2 and the FDTA v1d − v2d = 0.4·vd. With fb on tap_g4 the DDA gives vo = vrep + 4·vc, and the window reads its string at vw = vrep + 3·vc. The FDTA and the rectifier set the load gates at vc_hi = vc0 − Rv·(I0 + \|Io\|) and vc_lo = vc0 + Rv·(I0 + \|Io\|), which place the trips at vrep ± 3·Vth. Level shifters bring the decisions to the 1.2 V core, where the sequencer gates them.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - v1, v2
     - in
     - avdd
     - sensed pair, 1.65 V ± 0.4 V plus the common-mode error
   * - vref
     - in
     - avdd
     - 1.65 V reference; sinks the divider current, 5 µA of the I0 string and 2.1 µA of the range block's strings
   * - ibias
     - in
     - avdd
     - 10 µA bias current into the macro; clamped to avdd in power-down
   * - fb, tap_g2, tap_g4, tap_g8
     - analog
     - avdd
     - DDA feedback input and string taps; fb on tap_g4 gives the specified window
   * - en
     - in
     - dvdd
     - enable; low holds the macro in power-down
   * - clk
     - in
     - dvdd
     - 25 MHz clock
   * - rst_n
     - in
     - dvdd
     - the host's power-on reset; low clears the sequencer at once
   * - test
     - in
     - dvdd
     - high from en until ready runs the self-test at wake
   * - alarm_hi, alarm_lo
     - out
     - dvdd
     - alarms, low until ready; both high (code 11) while \|v1 − v2\| is beyond the range trip
   * - ready
     - out
     - dvdd
     - decisions valid
   * - test_fail
     - out
     - dvdd
     - the self-test at wake failed; ready stays low until en or rst_n falls
   * - avdd, avss, dvdd, dvss
     - supply
     -
     - 3.3 V and 1.2 V rails

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - avdd
     - 3.0 to 3.6 V
   * - dvdd
     - 1.08 to 1.32 V
   * - Junction temperature
     - −40 to 125 °C
   * - v1, v2
     - vref ± 0.4 V plus the common-mode error; \|v1 − v2\| up to 0.8 V
   * - vref
     - 1.65 V
   * - ibias
     - 10 µA into the pin, from a source returned to avdd
   * - clk
     - 25 MHz

The corners of the tables are tt (typical devices and passives, avdd 3.3 V, dvdd 1.2 V, 27 °C), slow_cold (ss devices with the wcs resistor, capacitor and bipolar corners, 3.0 V, 1.08 V, −40 °C) and fast_hot (ff with bcs, 3.6 V, 1.32 V, 125 °C).

Operation
---------

While dvdd is up and en is low, the bias is off, every gate sits at its off rail and the avdd rail draws leakage alone. Power-down needs dvdd. With avdd up and dvdd off, the power-down level shifter is undriven and the analog core can run at its active current. The sequencer takes the rising edge of en through two flops and releases pd_b. The bias settles within about 0.25 µs and the DDA, FDTA and rectifier within about 0.75 µs, and ready rises 23 clock cycles (0.92 µs) after pd_b, so the first valid decision comes about 0.97 µs after en. Before ready the alarms are held low, and after it the window's decisions pass straight through, so the step delay has no clock latency. en low or rst_n low clears the sequencer at once and returns the macro to power-down. rst_n must be asserted at power-up, since en may then already be high.

Modes
-----

Two modes lie beyond the specification. Inside the specified range neither changes a decision: every row of the specification is met with both in place, and the runs of the specification's benches show no code 11.

The alarms and ready together form a code:

.. list-table::
   :header-rows: 1

   * - ready
     - test_fail
     - alarm_hi
     - alarm_lo
     - Meaning
   * - 0
     - 0
     - 0
     - 0
     - waking up, or in power-down
   * - 1
     - 0
     - 0
     - 0
     - 00: the common mode is inside the window
   * - 1
     - 0
     - 1
     - 0
     - 10: the common mode is above the window
   * - 1
     - 0
     - 0
     - 1
     - 01: the common mode is below the window
   * - 1
     - 0
     - 1
     - 1
     - 11: \|vd\| is beyond the range trip Vr, so the window no longer applies
   * - 0
     - 1
     - 0
     - 0
     - the self-test at wake failed; the checker's alarm path is broken

**Range alarm.** A third output stage of the FDTA (stage C, an addition to the specified FDTA, which keeps stages A and B for the rectifier unchanged) feeds its own pair of pre-biased class-AB diodes in ``design/range.sch``. Their rectified current, proportional to \|vd\|, is compared with a reference current I_R made by a copy of the FDTA's degenerated V-to-I from a tap of an rppd string off vref. The FDTA's gain and Rdeg cancel in the trip, so Vr is set by resistor ratios and by the matching of the stage-C mirror, its diodes and I_R. The comparator's output reaches the sequencer through a third down-shifter, and the sequencer makes alarm_hi = (hi | range) & ready and alarm_lo = (lo | range) & ready. A share of I_R switched by the output gives the hysteresis. The block's pMOS copies and the self-test's source take their gate from pmode, a diode of half a pbias unit inside the range block fed by half an nbias unit, so that the modes add no gate to pbias, whose settling sets the wake.

**Self-test at wake.** With test high at enable, the sequencer reads hi, lo and range through two-flop synchronisers of its own, ahead of the ready gating. At the end of the settle count it samples them. If any is high, an error is standing, so the test is skipped and ready rises at once, with the alarm or code 11 shown at the ordinary wake. Otherwise ``design/selftest.sch`` switches a current of about 4 µA into vcd (about 50 kΩ there) that moves the common mode seen by the DDA by about −0.4 V and then +0.4 V referred to the pins, for 8 and then 6 clock cycles, and the sequencer checks that lo alone and then hi alone rise. Each push is read in the first cycle of the phase after it, through the synchronisers. After a recovery of 10 cycles ready rises, 49 clock edges after en (about 1.93 µs). The downward push comes first because the window's upper stage releases sooner than the lower one, so the recovery after the upward push is the shorter. With test high and nothing standing, the self-test source is steered to the rails and draws about 8 µA while the macro is active. A failed phase leaves ready low and raises test_fail until en or rst_n falls. With test low the sequence is the signed-off one.

Electrical characteristics
--------------------------

Each row holds at every corner that it names. "Transistors" means the whole macro in ngspice with the DDA and its string, the divider, the window, the bias and both level shifters drawn in Magic and extracted with their wiring capacitance, the FDTA, the rectifier and the range and self-test blocks as schematics, and estimated loads on the wires between blocks. Static rows give mean − 3σ and mean + 3σ over 30 mismatch samples; other rows give the worst value at the corner. The model row compares the real-number model with the transistors at the same corner (model/checker_model.sv, doc/model.rst). The logic rows come from the sequencer's RTL in Icarus, and the flow rows from the sequencer routed by the OpenROAD flow.

.. results: generated by scripts/results.tcl, do not edit by hand

Figures from `signoff run` on each configuration in `.ci/run` on a clean clone of commit 1cbdfb3 (2026-12-24, empty HOME, exit 0, 96 min wall, 4565 s for the checker's benches and 858 s for its planted faults)..

Rows of the specification:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - From
     - Status
   * - static_hi
     - 30 to 70 mV
     - 41.2 / 57.2
     - 40.7 / 57.1
     - 42.3 / 58.1
     - transistors
     - met
   * - static_lo
     - 30 to 70 mV
     - 40.5 / 58.0
     - 40.7 / 59.1
     - 41.3 / 58.3
     - transistors
     - met
   * - static_hi_sigma
     - at most 3 mV, stretch
     - 2.67
     - 2.74
     - 2.64
     - transistors
     - met (stretch)
   * - static_lo_sigma
     - at most 3 mV, stretch
     - 2.92
     - 3.07
     - 2.83
     - transistors
     - missed (stretch)
   * - rise_hi
     - 40 to 60 mV
     - 49.2
     - 47.9
     - 50.4
     - transistors
     - met
   * - rise_lo
     - 40 to 60 mV
     - 46.7
     - 47.9
     - 46.1
     - transistors
     - met
   * - sine_500k
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - sine_1m
     - at most 0, stretch
     - 0
     - 0
     - 0
     - transistors
     - met (stretch)
   * - step_up
     - at most 250 ns
     - 140.7
     - 135.2
     - 151.8
     - transistors
     - met
   * - step_down
     - at most 250 ns
     - 174.8
     - 193.0
     - 169.4
     - transistors
     - met
   * - pulse
     - at least 1
     - 1
     - 1
     - 1
     - transistors
     - met
   * - wake
     - at most 2000 ns
     - 965.5
     - 965.8
     - 965.8
     - transistors
     - met
   * - wake_quiet
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - pd_current
     - at most 200 nA
     - 0.0807
     - 6.65
     - 42.4
     - transistors
     - met
   * - active_current
     - at most 1.2 mA
     - 0.804
     -
     -
     - transistors
     - met
   * - function_tt
     - at most 0
     - 0
     -
     -
     - transistors
     - met
   * - function
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - dda_pm
     - at least 60 deg
     - 95.3
     - 102.2
     - 85.4
     - transistors
     - met
   * - bias_startup
     - at most 1000 ns
     - 346.0
     - 392.0
     - 322.1
     - transistors
     - met
   * - model_threshold
     - at most 5 mV
     - 0.182
     - 0.324
     - 0.395
     - model and transistors
     - met
   * - logic_bench
     - at most 0
     - 0
     -
     -
     - RTL in Icarus
     - met
   * - logic_reset
     - at most 0
     - 0
     -
     -
     - RTL in Icarus
     - met
   * - flow_setup
     - at least 0 ns
     - 22.8
     -
     -
     - routed sequencer
     - met
   * - flow_hold
     - at least 0 ns
     - 0.109
     -
     -
     - routed sequencer
     - met
   * - flow_route
     - at most 0
     - 0
     -
     -
     - routed sequencer
     - met

Rows of the project's own configuration:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - From
     - Status
   * - dda_pm_near_trip
     - at least 60 deg
     - 90.8
     - 101.7
     - 87.1
     - transistors
     - met
   * - dda_open_gain
     - at least 40 dB
     - 48.0
     - 48.3
     - 46.9
     - transistors
     - met
   * - dda_open_crossover
     - at least 9 MHz
     - 44.3
     - 48.2
     - 37.9
     - transistors
     - met
   * - dda_open_pm
     - at least 60 deg
     - 104.9
     - 111.4
     - 97.4
     - transistors
     - met
   * - selftest_pass
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - selftest_run
     - at least 9
     - 9
     - 9
     - 9
     - transistors
     - met
   * - wake_test
     - at most 2000 ns
     - 1925.8
     - 1925.9
     - 1925.9
     - transistors
     - met
   * - wake_test_inside
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - wake_test_early
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - range_trip_pos
     - 0.85 to 1.0 V
     - 0.924
     - 0.926
     - 0.921
     - transistors
     - met
   * - range_trip_neg
     - 0.85 to 1.0 V
     - 0.924
     - 0.926
     - 0.921
     - transistors
     - met
   * - range_trip_pos_3sigma
     - 0.85 to 1.0 V
     - 0.874 / 0.964
     - 0.87 / 0.973
     - 0.877 / 0.956
     - transistors
     - met
   * - range_trip_neg_3sigma
     - 0.85 to 1.0 V
     - 0.88 / 0.964
     - 0.877 / 0.972
     - 0.883 / 0.956
     - transistors
     - met
   * - range_hysteresis_pos
     - 20 to 50 mV
     - 32.5
     - 33.0
     - 29.0
     - transistors
     - met
   * - range_hysteresis_neg
     - 20 to 50 mV
     - 32.5
     - 33.0
     - 29.0
     - transistors
     - met
   * - range_hysteresis_pos_3sigma
     - 20 to 50 mV
     - 28.7 / 35.7
     - 29.2 / 37.5
     - 26.2 / 32.2
     - transistors
     - met
   * - range_hysteresis_neg_3sigma
     - 20 to 50 mV
     - 28.8 / 35.7
     - 29.3 / 37.3
     - 26.4 / 31.9
     - transistors
     - met
   * - selftest_quick
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - selftest_quick_run
     - at least 1
     - 1
     - 1
     - 1
     - transistors
     - met
   * - selftest_standing_skipped
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - selftest_standing_hi
     - at most 1000 ns
     - 965.6
     - 965.7
     - 965.8
     - transistors
     - met
   * - selftest_standing_lo
     - at most 1000 ns
     - 965.6
     - 965.6
     - 965.8
     - transistors
     - met
   * - selftest_standing_range
     - at most 1000 ns
     - 965.8
     - 965.5
     - 965.5
     - transistors
     - met
   * - selftest_standing_failures
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - range_step
     - at most 500 ns
     - 172.9
     - 151.7
     - 212.7
     - transistors
     - met
   * - range_step_quiet
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - selftest_shift_up
     - 330 to 500 mV
     - 413.6
     - 440.0
     - 386.5
     - transistors
     - met
   * - selftest_shift_down
     - 330 to 500 mV
     - 413.3
     - 440.3
     - 387.7
     - transistors
     - met
   * - selftest_settle
     - at most 100 ns
     - 84.2
     - 79.6
     - 72.5
     - transistors
     - met
   * - selftest_leak
     - at most 1 nA
     - 0.0017
     - 0.00508
     - 0.0357
     - transistors
     - met
   * - selftest_pd
     - at most 1 nA
     - 0.000409
     - 0.0745
     - 0.461
     - transistors
     - met
   * - sine_500k_code11
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - sine_1m_code11
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - step_code11
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - pulse_code11
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - wake_code11
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - function_code11
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - function_range
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - active_current_modes
     - at most 0.805 mA
     - 0.804
     -
     -
     - transistors
     - met
   * - sine_500k_cm
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - sine_1m_cm
     - at most 0, stretch
     - 0
     - 0
     - 0
     - transistors
     - met (stretch)
   * - wake_inside
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - wake_inside_edges
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - wake_settle
     - at most 766 ns
     - 634.0
     - 756.0
     - 537.1
     - transistors
     - met
   * - function_wide
     - at most 0
     - 0
     - 0
     - 0
     - transistors
     - met
   * - fdta_overshoot
     - at most 10 %
     - 0.00126
     - 0.00326
     - 4.35e-05
     - transistors
     - met
   * - tracking
     - at most 50 ns
     - 37.8
     - 34.5
     - 45.2
     - transistors
     - met
   * - dda_gbw
     - at least 9 MHz, at vdd=3.0, temp=125
     - 33.4
     - 30.1
     - 37.4
     - transistors
     - met
   * - dda_slew
     - at least 8 V/us
     - 12.2
     - 9.73
     - 14.6
     - transistors
     - met
   * - dda_swing
     - at least 0.8 V
     - 1.29
     - 1.32
     - 1.28
     - transistors
     - met
   * - step_up_hot_3v0
     - at most 250 ns, at vdd=3.0, temp=125
     - 151.1
     - 167.0
     - 134.3
     - transistors
     - met
   * - step_down_hot_3v0
     - at most 250 ns, at vdd=3.0, temp=125
     - 181.8
     - 200.6
     - 163.3
     - transistors
     - met

Drawn blocks, each judged after extraction in its own configuration:

.. list-table::
   :header-rows: 1

   * - Block
     - Area (µm²)
     - In the core
     - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Status
     - Verdict
   * - bias
     - 1687
     - 1
     - bias_settle
     - at most 500 ns
     - 253.9
     - 265.1
     - 254.0
     - met
     - PASS
   * - dda
     - 18692
     - 1
     - dda_pm
     - at least 60 deg
     - 95.1
     - 102.5
     - 84.9
     - met
     - PASS
   * - divider
     - 3989
     - 1
     - divider_delay
     - at most 25 ns
     - 14.6
     - 16.1
     - 13.2
     - met
     - PASS
   * - lshift_dn
     - 216
     - 3
     - lshift_dn_delay
     - at most 10 ns
     - 0.932
     - 2.02
     - 0.625
     - met
     - PASS
   * - lshift_up
     - 666
     - 3
     - lshift_up_delay
     - at most 40 ns
     - 3.88
     - 4.15
     - 4.04
     - met
     - PASS
   * - window
     - 24796
     - 1
     - window_delay
     - at most 100 ns
     - 61.2
     - 53.0
     - 86.6
     - met
     - PASS

Drawn area in the core, each block times its instances: 51809 µm².


.. end of generated results

In the same run the planted faults were caught: a sequencer whose ready comes one cycle early (934 failures of the sequencer's bench), an upper Rv string three units short (rise_hi 30.4 mV at tt), the v2 half of the FDTA's degeneration one unit short (rise_lo 28.5 mV at slow_cold), the upper down-shifter reading lo_hv (the self-test failed in selftest_quick at every corner), the range block's tap 12 units from vref instead of 14 (range_trip_pos 0.789 V at fast_hot), and in the layouts a drain of the DDA's pair B on the wrong track and a divider unit with its end on vref, both by LVS. Every sign-off configuration ended in SIGNOFF PASS. The stretch row static_lo_sigma is missed, at 3.07 mV at slow_cold against 3 mV, with static_hi_sigma met at 2.64 to 2.74 mV.

Layout
------

Every analog block is drawn in Magic, each from its own script in ``layout/`` with the kit's device generators, and each has a configuration of its own that checks DRC and LVS and holds one row of the block alone after extraction. Matched devices are drawn as equal units with dummies at the ends of each array: the DDA's input pairs and mirror in common centroid, the window's loads, inverter pMOS and inverter nMOS in three arrays with both first stages placed symmetrically about the replica's units, the divider's four groups interleaved in one row about its centre, the FDTA's followers, feedback pMOS, current sources and output copies in common centroid with the two Rdeg halves mirrored about the tail tap, the rectifier's two Rv strings interleaved about the I0 string, and the range block's comparator mirrors and I_R core in common centroid beside its long rppd strings.

``layout/checker_core.tcl`` places the ten blocks (sixteen instances) from their own GDS, with the divider by the input pins, the DDA, the window and the shifters toward the logic pins, the self-test source, the FDTA, the rectifier and the range block in the row below, and the bias at the bottom edge. The wires between blocks are drawn by hand on Metal5 and TopMetal1, inside avdd and avss rings on TopMetal1 and TopMetal2, and every pin is on the core's edge. Its DRC is clean and its LVS matches ``design/checker_core.spice`` without the estimated wire loads. The checker's benches do not simulate this extraction yet (doc/design_notes.rst, "Floating resistor bodies in the core's extraction"), so the FDTA, the rectifier, the range and self-test blocks and the wires between blocks still run from their schematics and estimated loads there.

The blocks drawn last and the core, from ``signoff run -j 2`` on each configuration at commit 977c4ca (tt / slow_cold / fast_hot):

============  ==========  ===========================================  ========================  ===========
Cell          Area (µm²)  Row                                          Figure                    Limit
============  ==========  ===========================================  ========================  ===========
fdta          21939       fdta_delay, vd step to the output currents   21.3 / 18.5 / 26.9 ns     ≤ 30 ns
rectifier     29091       rectifier_delay, vd step to vc_hi and vc_lo  36.5 / 33.4 / 43.2 ns     ≤ 50 ns
range         43335       range_delay, \|vd\| step to range_hv         237.3 / 207.1 / 296.0 ns  ≤ 400 ns
selftest      1653        selftest_settle, vcd at each switching       78.6 / 74.9 / 64.5 ns     ≤ 100 ns
checker_core  328675      core_static_hi, nominal                      48.9 / 48.5 / 50.3 mV     30 to 70 mV
============  ==========  ===========================================  ========================  ===========

The core is 750 µm × 440 µm and its extraction holds 8851 fF of wiring. Its planted layout fault, the window's pd_hv and pd_hv_b wires swapped, was caught by LVS in the same run.

Sequencer
---------

The sequencer is ``rtl/sequencer.sv``, taken through the OpenROAD flow with sg13g2_stdcell by ``scripts/flow.tcl`` (``flow/config.mk``, ``flow/constraint.sdc``). It has 143 cells, on a die of 145 µm × 145 µm, which the stock power ring sets. The constraints give the host and the level shifters 8 ns of the 40 ns period at each side of the boundary, and time recovery and removal of the clear from en and rst_n. With a 5 % derate, the routed database has 22.8 ns of setup slack at the slow corner (1.08 V, 125 °C) and 0.109 ns of hold slack at the fast corner (1.32 V, −40 °C), with no routing violation.

Model
-----

``model/checker_model.sv`` is a real-number model of the whole macro in SystemVerilog, with the ports v1, v2, vref, en, clk, rst_n, alarm_hi, alarm_lo and ready and the sequencer's own RTL inside. Its parameters come from simulations of each block on its own at the corner, and its threshold at 400 mV of difference lies within 0.10 to 0.33 mV of the transistors' at the three corners. It drives the alarms unknown and reports an error for a pin voltage outside the rails or an unknown clk, en or rst_n. doc/model.rst gives its equations, its parameters, and the plane and sine records made with it, which found no decision against the specified law beyond the 15 mV guard band and no alarm pulse for sines up to 2 MHz.

Deviation from the specification
--------------------------------

The specification names a buffer after the DDA's Miller stage. The DDA has none. At 3.0 V an nMOS follower tops out near 1.5 V and a pMOS follower bottoms out near 1.15 V, while vo must cover vrep ± 0.8 V (about 0.4 V to 2.15 V at slow_cold). The common-source Miller stage drives the string itself, and the string's 200 kΩ load is within its reach.

Figures
-------

The figures are drawn by ``make datasheet`` (``scripts/datasheet.tcl``), which runs the benches below at the three corners with no mismatch through ``signoff sim``, takes the model's boundary from ``make model-plane``, and plots both with gnuplot. The PNGs committed here come from ``make datasheet`` on commit 25981e1, with the drawn blocks extracted, and the layout pictures from ``make datasheet``'s layout rule (``layout/picture.py``) on the same commit, except those of the FDTA, the rectifier, the range and self-test blocks and the core, which the same rule drew from the layouts of commit 977c4ca. In that run the transistor points of the boundary, nine values of vd from −0.8 to 0.8 V at each corner, lie within 0.66 mV of the model's curves (taken linearly between the model's points, 20 mV apart) and within 10.0 mV of the specified law, compared from that run's files. The range trip and self-test figures came later: the procedures range_figure and selftest_figure of ``scripts/datasheet.tcl`` drew them from the nominal range_trip and wake_test runs of ``signoff run`` in ``.ci/run`` on a clean clone of commit 1cbdfb3, the run that made the results tables.

.. figure:: figures/trip_plane.png

   Trip boundary in the (v1, v2) plane. Lines are the model with the corner's parameters, points the transistors (``bench/plane.sp``).

.. figure:: figures/threshold.png

   Upper and lower thresholds against the difference at the pins, with the specified law.

.. figure:: figures/step.png

   Common-mode steps of 150 mV at vd = 0 and 0.4 V, at tt (``bench/step.sp``).

.. figure:: figures/wake.png

   The first three of the bench's seven enables at tt (``bench/wake.sp``).

.. figure:: figures/range_trip.png

   The range alarm swept up and down through Vr in DC, both signs of vd, at the three corners (``bench/range_trip.sp``).

.. figure:: figures/selftest.png

   A wake with test high at tt and vc = +0.8·Vth: the down push, the up push, the recovery and ready (``bench/wake_test.sp``).

.. figure:: figures/dda_loop.png

   DDA loop gain opened at vo, where the paths through fb and through vrep both pass, on each tap at vc = 0 (``bench/open_loop.sp``).

.. figure:: figures/dda_layout.png

   The DDA and its string as drawn by ``layout/dda.tcl``.

.. figure:: figures/window_layout.png

   The window as drawn by ``layout/window.tcl``: the load, inverter pMOS and inverter nMOS arrays, each with the first stages about the replica's units.

.. figure:: figures/divider_layout.png

   The divider's sixteen units in one interleaved row (``layout/divider.tcl``).

.. figure:: figures/bias_layout.png

   The bias (``layout/bias.tcl``).

.. figure:: figures/lshift_dn_layout.png

   The down level shifter (``layout/lshift_dn.tcl``).

.. figure:: figures/lshift_up_layout.png

   The up level shifter (``layout/lshift_up.tcl``).

.. figure:: figures/fdta_layout.png

   The FDTA (``layout/fdta.tcl``).

.. figure:: figures/rectifier_layout.png

   The rectifier (``layout/rectifier.tcl``).

.. figure:: figures/range_layout.png

   The range block (``layout/range.tcl``).

.. figure:: figures/selftest_layout.png

   The self-test source (``layout/selftest.tcl``).

.. figure:: figures/checker_core_layout.png

   The core placed whole (``layout/checker_core.tcl``): divider, DDA, window and shifters above, self-test source, FDTA, rectifier and range block below, bias at the bottom left.
