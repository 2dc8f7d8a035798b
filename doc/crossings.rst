Crossings of the ranges
=======================

The locked corners pair slow devices with cold and low supply, and fast devices with hot and high supply. Each block's shortest bench was also run once at the crossings of the ranges, where the pairing differs. ``make crossings`` runs them through ``signoff/crossings/crossings.toml``, which takes the project's configuration and adds the corners below (``signoff/crossings/corners.toml``), and runs each drawn block's own row through the same corners. It is not part of ``make test``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Passives
   * - ss_hot_3v0
     - ss
     - 3.0 V
     - 125 °C
     - wcs
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 125 °C
     - bcs
   * - ff_cold_3v0
     - ff
     - 3.0 V
     - −40 °C
     - bcs
   * - sf_3v3
     - sf
     - 3.3 V
     - 27 °C
     - typical
   * - fs_3v3
     - fs
     - 3.3 V
     - 27 °C
     - typical
   * - fs_cold_3v0
     - fs
     - 3.0 V
     - −40 °C
     - typical
   * - sf_hot_3v6
     - sf
     - 3.6 V
     - 125 °C
     - typical
   * - ss_bcs_cold_3v0
     - ss
     - 3.0 V
     - −40 °C
     - bcs
   * - ff_wcs_hot_3v6
     - ff
     - 3.6 V
     - 125 °C
     - wcs

Results
-------

The figures come from ``make crossings`` on commit 25981e1, with the DDA, divider, window, bias and level shifters extracted, the FDTA and the rectifier as schematics, and no mismatch. The static thresholds are the nominal ones printed by the static bench, since its rows take mismatch samples. "dda_pm at vo" is the own row dda_open_pm, the loop opened where both of its paths pass. Settling is the slowest block output of ``bench/settle.sp`` against the own row wake_settle (766 ns), and wake is the first valid decision after en with the count of 23 cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - static hi / lo (mV)
     - rise hi / lo (mV)
     - step up / down, worst (ns)
     - tracking (ns)
     - dda_pm at fb / at vo, lowest (°)
     - GBW at 3.0 V, 125 °C (MHz)
     - bias_startup (ns)
     - settling, slowest (ns)
     - wake (ns)
   * - ss_hot_3v0
     - 50.5 / 49.2
     - 50.8 / 46.9
     - 169.0 / 194.5
     - 42.8
     - 96.1 / 104.9
     - 30.1
     - 313.0
     - 625
     - 965.8
   * - ff_hot_3v0
     - 49.6 / 48.4
     - 50.0 / 46.1
     - 136.0 / 157.6
     - 42.3
     - 85.1 / 96.6
     - 37.4
     - 291.9
     - 497
     - 965.5
   * - ff_cold_3v0
     - 47.8 / 48.6
     - 47.5 / 47.5
     - 109.4 / 154.5
     - 31.4
     - 92.0 / 102.7
     - 37.4
     - 276.6
     - 620
     - 965.5
   * - sf_3v3
     - 50.3 / 49.9
     - 50.6 / 47.2
     - 147.6 / 176.4
     - 35.7
     - 95.3 / 105.0
     - 33.2
     - 294.6
     - 621
     - 965.6
   * - fs_3v3
     - 47.9 / 47.5
     - 47.7 / 45.3
     - 137.2 / 162.1
     - 35.1
     - 95.0 / 104.8
     - 33.6
     - 329.8
     - 629
     - 965.7
   * - fs_cold_3v0
     - 47.0 / 47.9
     - 46.2 / 46.7
     - 119.0 / 163.2
     - 31.7
     - 97.3 / 107.1
     - 33.6
     - 284.5
     - 686
     - 965.9
   * - sf_hot_3v6
     - 52.2 / 51.0
     - 53.0 / 47.7
     - 181.2 / 190.8
     - 42.4
     - 91.3 / 101.8
     - 33.2
     - 307.9
     - 575
     - 965.7
   * - ss_bcs_cold_3v0
     - 48.3 / 48.6
     - 47.5 / 48.0
     - 106.8 / 154.6
     - 31.3
     - 91.7 / 102.5
     - 36.1
     - 291.3
     - 712
     - 965.6
   * - ff_wcs_hot_3v6
     - 51.0 / 49.7
     - 50.8 / 46.4
     - 194.2 / 197.4
     - 42.7
     - 96.9 / 105.6
     - 31.3
     - 293.0
     - 580
     - 965.9

.. list-table::
   :header-rows: 1

   * - Corner
     - divider_delay (ns)
     - window_delay (ns)
     - bias_settle (ns)
     - lshift_dn_delay (ns)
     - lshift_up_delay (ns)
   * - ss_hot_3v0
     - 15.3
     - 56.3
     - 255.3
     - 1.53
     - 6.15
   * - ff_hot_3v0
     - 12.5
     - 63.5
     - 235.4
     - 0.88
     - 5.01
   * - ff_cold_3v0
     - 12.6
     - 53.8
     - 228.6
     - 0.94
     - 3.26
   * - sf_3v3
     - 13.7
     - 61.4
     - 244.1
     - 0.88
     - 3.83
   * - fs_3v3
     - 13.9
     - 61.0
     - 234.5
     - 0.99
     - 3.88
   * - fs_cold_3v0
     - 14.1
     - 51.6
     - 236.7
     - 1.50
     - 3.66
   * - sf_hot_3v6
     - 13.7
     - 83.1
     - 249.0
     - 0.74
     - 4.40
   * - ss_bcs_cold_3v0
     - 12.3
     - 52.8
     - 247.3
     - 1.82
     - 4.08
   * - ff_wcs_hot_3v6
     - 15.5
     - 86.7
     - 235.2
     - 0.69
     - 4.03

The second table holds each drawn block's own row, from its configuration with the crossing corners (``signoff/crossings/BLOCK.toml``), on the block's extraction.

At every crossing the pulse was flagged in all four cases (v1 and v2, both signs), function and function_wide made no wrong decision, no alarm came before ready (wake_quiet), none came from ready on with vc at 0 or at ±0.8·Vth (wake_inside and wake_inside_edges), the opened loop kept at least 46.4 dB of DC gain, and the FDTA's output currents overshot their steps by under 0.006 %. No run log holds the resistor model's vmax warning (see F3 in the design review).

The step is slowest at the hot corners with wcs passives and with ss at 3.0 V, as the plan expected. That end is kept as the rows step_up_hot_3v0 and step_down_hot_3v0, which run the step bench at 3.0 V and 125 °C at each locked corner, and dda_gbw, which holds the DDA's GBW there. The slowest settling, 712 ns at ss_bcs_cold_3v0, is under the wake_settle row's 766 ns. Nothing missed a row at a crossing, so no case is kept beyond these.

Not run at the crossings: the mismatch samples of static, the sines, the supply currents, near_trip and the model bench.

Modes at the crossings
----------------------

The benches of the range alarm and the self-test, and ``bench/settle.sp`` again since the range block's pMOS bias moved off pbias, ran once at the nine crossings: ``make crossings CROSSING_BENCHES="settle range_trip range_step wake_test wake_standing selftest_block" DRAWN=`` on commit 3de1470, with the DDA, divider, window, bias and level shifters extracted, the FDTA, the rectifier and the range and self-test blocks as schematics, and no mismatch. Vr and the hysteresis are the same for both signs of vd at every crossing, as the nominal circuit is symmetric. range step is the slower of the two signs; wake with test is the slowest of the nine cases of ``bench/wake_test.sp``; standing is the slowest of the standing hi, lo and range cases of ``bench/wake_standing.sp``; shift is the self-test's upward and downward shift at the pins.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vr (V)
     - hysteresis (mV)
     - range step (ns)
     - wake with test (ns)
     - standing (ns)
     - shift up / down (mV)
     - self-test settle (ns)
     - leak / power-down (nA)
     - settling (ns)
   * - ss_hot_3v0
     - 0.9224
     - 28.6
     - 175.4
     - 1925.9
     - 965.9
     - 450.1 / 464.3
     - 92.4
     - 0.275 / 0.159
     - 655.2
   * - ff_hot_3v0
     - 0.9236
     - 30.5
     - 202.9
     - 1925.9
     - 965.7
     - 374.4 / 384.2
     - 75.8
     - 0.116 / 0.385
     - 501.8
   * - ff_cold_3v0
     - 0.9276
     - 36.4
     - 218.2
     - 1925.9
     - 965.8
     - 365.5 / 365.9
     - 83.1
     - 0.000609 / 0.000685
     - 633.9
   * - sf_3v3
     - 0.9233
     - 32.0
     - 172.5
     - 1925.9
     - 965.7
     - 412.8 / 412.1
     - 80.8
     - 0.00119 / 0.00139
     - 636.4
   * - fs_3v3
     - 0.9238
     - 32.0
     - 173.4
     - 1925.9
     - 965.7
     - 414.5 / 414.8
     - 86.8
     - 0.00225 / 0.000212
     - 642.9
   * - fs_cold_3v0
     - 0.9272
     - 34.5
     - 167.8
     - 1925.9
     - 965.9
     - 403.8 / 404.3
     - 87.8
     - 0.0132 / 0.0741
     - 700.0
   * - sf_hot_3v6
     - 0.9202
     - 28.1
     - 189.2
     - 1925.9
     - 965.6
     - 426.0 / 427.5
     - 75.7
     - 0.0322 / 0.294
     - 576.2
   * - ss_bcs_cold_3v0
     - 0.9281
     - 36.4
     - 220.2
     - 1925.9
     - 965.8
     - 360.4 / 361.2
     - 68.5
     - 0.0306 / 0.0746
     - 727.6
   * - ff_wcs_hot_3v6
     - 0.9199
     - 26.1
     - 184.2
     - 1925.9
     - 965.7
     - 472.6 / 473.1
     - 82.8
     - 0.0357 / 0.461
     - 575.1

At every crossing the self-test passed in all nine cases (selftest_pass 0, selftest_run 9), no alarm came from ready on inside the window (wake_test_inside 0) or before ready (wake_test_early 0), a standing error skipped the test and showed at ready in every case (selftest_standing_failures and selftest_standing_skipped 0, selftest_quick 0 with its one test run), and the range step made no alarm pulse before it (range_step_quiet 0). Every figure lies inside its row's limits: Vr 0.9199 to 0.9281 V (0.85 to 1.0), hysteresis 26.1 to 36.4 mV (20 to 50), the shifts 360.4 to 473.1 mV (330 to 500), the self-test's settling at most 92.4 ns (100), and the settling 727.6 ns at worst, at ss_bcs_cold_3v0 (766). The settling is slowest at ss_bcs_cold_3v0, as it was before the modes (712 ns on commit 25981e1). No case is kept beyond the rows.

Not run at the crossings for the modes: the range trip's 30 mismatch samples, the code-11 counts of the sine, step, pulse, wake and function benches, the function bench's range points and the active current with the modes.

