# taut-window

taut-window is a hard macro on IHP SG13G2 that checks the fully differential current-sense pair of a buck controller while it runs. It raises `alarm_hi` or `alarm_lo` when the common mode of the pair, vc = (v1 + v2)/2 − vref, leaves an adaptive window of half-width Vth = 0.125·|v1 − v2| + 50 mV, and it wakes within 2 µs so that it can follow the converter's sleep modes.

The window is made by the adaptive window comparator of Stratigopoulos and Makris ("An Adaptive Checker for the Fully Differential Analog Code", IEEE JSSC 41(6), 2006, section III). Two modified inverters share the amplified common-mode error. Their pMOS loads are driven by a rectified copy of the difference, so their trip points move continuously with |v1 − v2|. A replica of the same inverter centres the amplified error on the trip points. All analog blocks use sg13_hv devices on avdd = 3.0 to 3.6 V, and the logic runs on dvdd = 1.2 V.

```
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
```
The divider hands the DDA vcd = vref + vc/2 and the FDTA v1d − v2d = 0.4·(v1 − v2). With fb strapped to tap_g4 the DDA gives vo = vrep + 4·vc, and the window reads its string 12 units above vrep, at vw = vrep + 3·vc. The FDTA and the rectifier make vc_hi = vc0 − Rv·(I0 + |Io|) and vc_lo = vc0 + Rv·(I0 + |Io|), which set the trips at vrep ± 3·Vth. The sequencer holds the alarms low for 23 clock cycles after it releases power-down, 1.2 times the slowest block's settling or more.

Two modes lie beyond the specification and change no decision inside its range. When |v1 − v2| passes the range trip Vr (about 0.92 V), both alarms rise together (code 11), from a third output stage of the FDTA compared in current with a reference made like I0 (`design/range.sch`). With `test` high at enable, the sequencer checks the alarm path before ready by switching a current into vcd (`design/selftest.sch`) that pushes the common mode seen by the DDA down and then up by about 0.4 V at the pins, and raises `test_fail` if lo alone and then hi alone do not follow. doc/datasheet.rst gives the output codes and the sequence.

The DDA has no output buffer, which the specification names after its Miller stage. At 3.0 V an nMOS follower tops out near 1.5 V and a pMOS follower bottoms out near 1.15 V, while vo must cover vrep ± 0.8 V (about 0.4 V to 2.15 V at slow_cold), so the common-source Miller stage drives the string itself. Every analog block is drawn in Magic, one script a block in `layout/`, and `layout/checker_core.tcl` places them as one core with the wires between them drawn by hand (`signoff/checker_core.toml` checks its DRC, its LVS against `design/checker_core.spice` and one row on the extracted core). The checker's benches simulate the extraction of the DDA with its string, the divider, the window, the bias and both level shifters. The FDTA, the rectifier and the two mode blocks, and the wires between blocks, are still simulated from their schematics and estimated loads there, because the core's extraction gives each resistor body a floating node that slows the DC sweeps about tenfold (doc/design_notes.rst, "Floating resistor bodies in the core's extraction"); `signoff/pending` lists this. When a configuration lists the drawn core with its layout, signoff replaces the whole `checker_core` subcircuit by the core's flat extraction, which holds every drawn block and the wires between them, so the blocks' own layout entries play no part inside it. `signoff/checker_core.toml` simulates the core that way.

## Ports

| Pin | Direction | Domain | Function |
|---|---|---|---|
| v1, v2 | in | avdd | sensed pair, 1.65 V ± 0.4 V plus the common-mode error |
| vref | in | avdd | 1.65 V reference; sinks the divider current and 5 µA of the I0 string |
| ibias | in | avdd | 10 µA bias current into the macro; clamped to avdd in power-down |
| fb, tap_g2, tap_g4, tap_g8 | analog | avdd | DDA feedback input and string taps; fb on tap_g4 gives the specified window |
| en, clk, rst_n | in | dvdd | enable, 25 MHz clock, the host's power-on reset (low clears the sequencer) |
| test | in | dvdd | high from en until ready runs the self-test at wake |
| alarm_hi, alarm_lo, ready | out | dvdd | alarms, low until ready; both high (code 11) while \|v1 − v2\| is beyond the range trip |
| test_fail | out | dvdd | the self-test at wake failed; ready stays low until en or rst_n falls |
| avdd, avss, dvdd, dvss | supply | | 3.3 V and 1.2 V rails |

## Results

Every figure below is from `signoff run` in `.ci/run` on a clean clone of the commit named under the tables. Transistor rows simulate the drawn DDA, divider, window, bias and level shifters extracted by Magic (parasitics "c"), with the FDTA, the rectifier and the range and self-test blocks as schematics and estimated loads on the wires between blocks; signoff's table calls this mix "the schematic". Each drawn block also has its own configuration (`signoff/BLOCK.toml`), which checks its DRC and LVS and holds one row of its own after extraction. Static rows give mean − 3σ and mean + 3σ of 30 mismatch samples, and other rows the worst value at the corner. The model row compares the real-number model, fed by block runs at the corner, with the whole circuit on transistors at the same corner (doc/model.rst). The logic rows come from Icarus, and the flow rows from the sequencer routed by the OpenROAD flow at its slow and fast Liberty corners. The tables are written by `tclsh scripts/results.tcl` from the run's `spec/values.csv` and `spec/table.md`.

<!-- results: generated by scripts/results.tcl, do not edit by hand -->
Figures from `signoff run` on each configuration in `.ci/run` on a clean clone of commit 1cbdfb3 (2026-12-24, empty HOME, exit 0, 96 min wall, 4565 s for the checker's benches and 858 s for its planted faults)..

Rows of the specification:

| Row | Limit | tt | slow_cold | fast_hot | From | Status |
|---|---|---|---|---|---|---|
| static_hi | 30 to 70 mV | 41.2 / 57.2 | 40.7 / 57.1 | 42.3 / 58.1 | transistors | met |
| static_lo | 30 to 70 mV | 40.5 / 58.0 | 40.7 / 59.1 | 41.3 / 58.3 | transistors | met |
| static_hi_sigma | at most 3 mV, stretch | 2.67 | 2.74 | 2.64 | transistors | met (stretch) |
| static_lo_sigma | at most 3 mV, stretch | 2.92 | 3.07 | 2.83 | transistors | missed (stretch) |
| rise_hi | 40 to 60 mV | 49.2 | 47.9 | 50.4 | transistors | met |
| rise_lo | 40 to 60 mV | 46.7 | 47.9 | 46.1 | transistors | met |
| sine_500k | at most 0 | 0 | 0 | 0 | transistors | met |
| sine_1m | at most 0, stretch | 0 | 0 | 0 | transistors | met (stretch) |
| step_up | at most 250 ns | 140.7 | 135.2 | 151.8 | transistors | met |
| step_down | at most 250 ns | 174.8 | 193.0 | 169.4 | transistors | met |
| pulse | at least 1 | 1 | 1 | 1 | transistors | met |
| wake | at most 2000 ns | 965.5 | 965.8 | 965.8 | transistors | met |
| wake_quiet | at most 0 | 0 | 0 | 0 | transistors | met |
| pd_current | at most 200 nA | 0.0807 | 6.65 | 42.4 | transistors | met |
| active_current | at most 1.2 mA | 0.804 |  |  | transistors | met |
| function_tt | at most 0 | 0 |  |  | transistors | met |
| function | at most 0 | 0 | 0 | 0 | transistors | met |
| dda_pm | at least 60 deg | 95.3 | 102.2 | 85.4 | transistors | met |
| bias_startup | at most 1000 ns | 346.0 | 392.0 | 322.1 | transistors | met |
| model_threshold | at most 5 mV | 0.182 | 0.324 | 0.395 | model and transistors | met |
| logic_bench | at most 0 | 0 |  |  | RTL in Icarus | met |
| logic_reset | at most 0 | 0 |  |  | RTL in Icarus | met |
| flow_setup | at least 0 ns | 22.8 |  |  | routed sequencer | met |
| flow_hold | at least 0 ns | 0.109 |  |  | routed sequencer | met |
| flow_route | at most 0 | 0 |  |  | routed sequencer | met |

Rows of the project's own configuration:

| Row | Limit | tt | slow_cold | fast_hot | From | Status |
|---|---|---|---|---|---|---|
| dda_pm_near_trip | at least 60 deg | 90.8 | 101.7 | 87.1 | transistors | met |
| dda_open_gain | at least 40 dB | 48.0 | 48.3 | 46.9 | transistors | met |
| dda_open_crossover | at least 9 MHz | 44.3 | 48.2 | 37.9 | transistors | met |
| dda_open_pm | at least 60 deg | 104.9 | 111.4 | 97.4 | transistors | met |
| selftest_pass | at most 0 | 0 | 0 | 0 | transistors | met |
| selftest_run | at least 9 | 9 | 9 | 9 | transistors | met |
| wake_test | at most 2000 ns | 1925.8 | 1925.9 | 1925.9 | transistors | met |
| wake_test_inside | at most 0 | 0 | 0 | 0 | transistors | met |
| wake_test_early | at most 0 | 0 | 0 | 0 | transistors | met |
| range_trip_pos | 0.85 to 1.0 V | 0.924 | 0.926 | 0.921 | transistors | met |
| range_trip_neg | 0.85 to 1.0 V | 0.924 | 0.926 | 0.921 | transistors | met |
| range_trip_pos_3sigma | 0.85 to 1.0 V | 0.874 / 0.964 | 0.87 / 0.973 | 0.877 / 0.956 | transistors | met |
| range_trip_neg_3sigma | 0.85 to 1.0 V | 0.88 / 0.964 | 0.877 / 0.972 | 0.883 / 0.956 | transistors | met |
| range_hysteresis_pos | 20 to 50 mV | 32.5 | 33.0 | 29.0 | transistors | met |
| range_hysteresis_neg | 20 to 50 mV | 32.5 | 33.0 | 29.0 | transistors | met |
| range_hysteresis_pos_3sigma | 20 to 50 mV | 28.7 / 35.7 | 29.2 / 37.5 | 26.2 / 32.2 | transistors | met |
| range_hysteresis_neg_3sigma | 20 to 50 mV | 28.8 / 35.7 | 29.3 / 37.3 | 26.4 / 31.9 | transistors | met |
| selftest_quick | at most 0 | 0 | 0 | 0 | transistors | met |
| selftest_quick_run | at least 1 | 1 | 1 | 1 | transistors | met |
| selftest_standing_skipped | at most 0 | 0 | 0 | 0 | transistors | met |
| selftest_standing_hi | at most 1000 ns | 965.6 | 965.7 | 965.8 | transistors | met |
| selftest_standing_lo | at most 1000 ns | 965.6 | 965.6 | 965.8 | transistors | met |
| selftest_standing_range | at most 1000 ns | 965.8 | 965.5 | 965.5 | transistors | met |
| selftest_standing_failures | at most 0 | 0 | 0 | 0 | transistors | met |
| range_step | at most 500 ns | 172.9 | 151.7 | 212.7 | transistors | met |
| range_step_quiet | at most 0 | 0 | 0 | 0 | transistors | met |
| selftest_shift_up | 330 to 500 mV | 413.6 | 440.0 | 386.5 | transistors | met |
| selftest_shift_down | 330 to 500 mV | 413.3 | 440.3 | 387.7 | transistors | met |
| selftest_settle | at most 100 ns | 84.2 | 79.6 | 72.5 | transistors | met |
| selftest_leak | at most 1 nA | 0.0017 | 0.00508 | 0.0357 | transistors | met |
| selftest_pd | at most 1 nA | 0.000409 | 0.0745 | 0.461 | transistors | met |
| sine_500k_code11 | at most 0 | 0 | 0 | 0 | transistors | met |
| sine_1m_code11 | at most 0 | 0 | 0 | 0 | transistors | met |
| step_code11 | at most 0 | 0 | 0 | 0 | transistors | met |
| pulse_code11 | at most 0 | 0 | 0 | 0 | transistors | met |
| wake_code11 | at most 0 | 0 | 0 | 0 | transistors | met |
| function_code11 | at most 0 | 0 | 0 | 0 | transistors | met |
| function_range | at most 0 | 0 | 0 | 0 | transistors | met |
| active_current_modes | at most 0.805 mA | 0.804 |  |  | transistors | met |
| sine_500k_cm | at most 0 | 0 | 0 | 0 | transistors | met |
| sine_1m_cm | at most 0, stretch | 0 | 0 | 0 | transistors | met (stretch) |
| wake_inside | at most 0 | 0 | 0 | 0 | transistors | met |
| wake_inside_edges | at most 0 | 0 | 0 | 0 | transistors | met |
| wake_settle | at most 766 ns | 634.0 | 756.0 | 537.1 | transistors | met |
| function_wide | at most 0 | 0 | 0 | 0 | transistors | met |
| fdta_overshoot | at most 10 % | 0.00126 | 0.00326 | 4.35e-05 | transistors | met |
| tracking | at most 50 ns | 37.8 | 34.5 | 45.2 | transistors | met |
| dda_gbw | at least 9 MHz, at vdd=3.0, temp=125 | 33.4 | 30.1 | 37.4 | transistors | met |
| dda_slew | at least 8 V/us | 12.2 | 9.73 | 14.6 | transistors | met |
| dda_swing | at least 0.8 V | 1.29 | 1.32 | 1.28 | transistors | met |
| step_up_hot_3v0 | at most 250 ns, at vdd=3.0, temp=125 | 151.1 | 167.0 | 134.3 | transistors | met |
| step_down_hot_3v0 | at most 250 ns, at vdd=3.0, temp=125 | 181.8 | 200.6 | 163.3 | transistors | met |

Drawn blocks, each judged after extraction in its own configuration:

| Block | Area (um2) | In the core | Row | Limit | tt | slow_cold | fast_hot | Status | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| bias | 1687 | 1 | bias_settle | at most 500 ns | 253.9 | 265.1 | 254.0 | met | PASS |
| dda | 18692 | 1 | dda_pm | at least 60 deg | 95.1 | 102.5 | 84.9 | met | PASS |
| divider | 3989 | 1 | divider_delay | at most 25 ns | 14.6 | 16.1 | 13.2 | met | PASS |
| lshift_dn | 216 | 3 | lshift_dn_delay | at most 10 ns | 0.932 | 2.02 | 0.625 | met | PASS |
| lshift_up | 666 | 3 | lshift_up_delay | at most 40 ns | 3.88 | 4.15 | 4.04 | met | PASS |
| window | 24796 | 1 | window_delay | at most 100 ns | 61.2 | 53.0 | 86.6 | met | PASS |

Drawn area in the core, each block times its instances: 51809 um2.

<!-- end of generated results -->

Rows with a figure at tt alone run once. active_current and function_tt are the specification's typical rows, and the logic and flow rows have no analog corner. The flow times the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners of sg13g2_stdcell itself, with a 5 % derate: setup slack 22.8 and 23.5 ns and hold slack 0.278 and 0.109 ns, for 143 cells on a die of 145 µm × 145 µm. The sequencer's bench made 19967 checks and the reset test 8064. The model's own figures at each corner, its edges at ±400 mV against the transistors', are in doc/model.rst. In the same run every configuration ended in SIGNOFF PASS: `signoff/checker.toml` with 73 of 73 rows and its five planted faults caught (ready_early by logic_bench, 934 failures; rv_upper_short by rise_hi, 30.4 mV at tt; fdta_degeneration_short by rise_lo, 28.5 mV at slow_cold; shifter_hi_swapped, the upper shifter reading lo_hv, by selftest_quick, a failed self-test at every corner; range_tap_swapped, the range tap 12 units from vref instead of 14, by range_trip_pos, 0.789 V at fast_hot), and each drawn block's configuration with zero DRC errors, an LVS match and its row met, the DDA's layout fault dda_pair_drain and the divider's divider_r3_vref caught by LVS. The stretch row static_lo_sigma is missed (3.07 mV at slow_cold against 3 mV) and stands in `signoff/pending` with the design target that no row gates.

The datasheet, doc/datasheet.rst, gives the same tables with the macro's pins, operating conditions and curves. The crossings of the ranges are in doc/crossings.rst.

## Sign-off

The project needs the command `signoff`, the tested sign-off tool installed on the build machine (`signoff help`). It runs every bench of `signoff/checker.toml` over the corners and mismatch and holds each figure to the locked limits in `signoff/checker.limits.toml`. For each drawn block (`signoff/dda.toml`, `divider.toml`, `fdta.toml`, `rectifier.toml`, `window.toml`, `range.toml`, `selftest.toml`, `bias.toml`, `lshift_dn.toml`, `lshift_up.toml`) and for the core placed whole (`checker_core.toml`) it also checks DRC in the kit's KLayout deck and LVS by Magic and netgen, and simulates the extraction. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Use

Set-up, with the kit under `/opt/pdk`:

```
export PDK_ROOT=/opt/pdk
make build
```

`make` runs the main job, the whole circuit at typical through its scripted decisions with the sequencer. The test command, which CI runs, is

```
make test
```

It builds the netlists, the sequencer and every block's layout, runs the tests of the project's own scripts and of the model, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. The checker's configuration also runs the model bench at each corner, the sequencer's bench and reset test in Icarus, and the OpenROAD flow of the sequencer (ORFS under `$FLOW_HOME`, output in `build/flow`).

Targets outside the test command:

| Target | What it does |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the ranges, and each drawn block's own row there (doc/crossings.rst) |
| `make model-parameters` | the model bench at tt, slow_cold and fast_hot, into `build/model` |
| `make model-plane` | the model's trip boundary over the (v1, v2) plane at each corner, judged against the specified law (doc/model.rst) |
| `make model-sines` | sines of the difference from 0.5 to 2 MHz through the model at each corner (doc/model.rst) |
| `make datasheet` | the transistor runs and the model's boundary behind the datasheet's figures, drawn with gnuplot (Debian's gnuplot-nox) into doc/figures/ |

## Contents

| Folder | What is in it |
|---|---|
| design/ | xschem leaf schematics, one block a file, `range.sch` and `selftest.sch` for the two modes; `checker_core.spice` joins them, `checker.spice` adds the sequencer through d_cosim |
| layout/ | one Magic script a drawn block (`dda.tcl`, `divider.tcl`, `fdta.tcl`, `rectifier.tcl`, `window.tcl`, `range.tcl`, `selftest.tcl`, `bias.tcl`, `lshift_dn.tcl`, `lshift_up.tcl`), `checker_core.tcl`, which places the blocks' GDS and draws the wires between them, `geometry.tcl`, the drawing procedures they share, and `picture.py`, which makes each layout's PNG for the datasheet |
| rtl/ | `sequencer.sv` |
| model/ | `checker_model.sv`, the real-number model of the whole checker, its Icarus benches and tests |
| flow/ | the OpenROAD flow's configuration, constraints and timing report for the sequencer |
| bench/ | ngspice testbenches, one for each row of the specification and of the project's own rows; `model_*.sp`, the model's block runs; `plane.sp`, the transistor trip boundary for the datasheet; `open_loop.sp`, the DDA's loop opened at vo; `settle.sp`, the blocks' settling that sets the wake count; `range_trip.sp`, `range_step.sp`, `wake_test.sp`, `wake_standing.sp` and `selftest_block.sp`, the two modes; one deck for each drawn block's own row |
| scripts/ | `alarms.tcl`, the alarm counts and decision checks on the waveforms that the benches write; `mirrors.tcl`, which runs the bias start-up bench on the devices of the netlist in hand; `open_loop.tcl`, which opens the DDA at vo in the netlist in hand for `open_loop.sp`; `model.tcl`, the model bench and its records; `logic.tcl`, the sequencer's bench and reset test; `flow.tcl`, the OpenROAD flow; `datasheet.tcl` and `results.tcl`, the datasheet's figures and the results tables; `files.tcl`, the file reader they share |
| signoff/ | configurations (`checker.toml`, one for each drawn block with `corners/analog.toml`, `crossings/` for `make crossings` and `datasheet/datasheet.toml` for `make datasheet`), locked limits, pending list |
| tests/ | tests of the scripts and their cases; `logic/`, the sequencer's bench and reset test; `faults/`, the planted faults |
| doc/ | datasheet, model, design review, design notes, crossings; `figures/`, made by `make datasheet` |

Junction areas are not written in the schematics: the kit's sg13_hv_nmos and sg13_hv_pmos subcircuits compute as, ad, ps and pd from w, l and ng when they are left at zero.
