# taut-window

taut-window is a hard macro on IHP SG13G2 that checks the fully differential current-sense pair of a buck controller while it runs. It raises `alarm_hi` or `alarm_lo` when the common mode of the pair, vc = (v1 + v2)/2 − vref, leaves an adaptive window of half-width Vth = 0.125·|v1 − v2| + 50 mV, and it wakes within 2 µs so that it can follow the converter's sleep modes.

The window is made by the adaptive window comparator of Stratigopoulos and Makris ("An Adaptive Checker for the Fully Differential Analog Code", IEEE JSSC 41(6), 2006, section III). Two modified inverters share the amplified common-mode error. Their pMOS loads are driven by a rectified copy of the difference, so their trip points move continuously with |v1 − v2|. A replica of the same inverter centres the amplified error on the trip points. All analog blocks use sg13_hv devices on avdd = 3.0 to 3.6 V, and the logic runs on dvdd = 1.2 V.

```
 v1 ──┐               vcd  ┌────── dda ──────┐ vw   ┌──── window ─────┐ hi_hv ┌───────────┐ hi  ┌───────────┐
 v2 ──┼─ divider ─────────►│ (vcd − vref)    ├─────►│ inv_hi  inv_lo  ├──────►│ lshift_dn ├────►│ sequencer ├─► alarm_hi
 vref ┘    │ v1d v2d       │ − (fb − vrep)   │      │ replica ► vrep  ├──────►│ ×2        ├────►│ (Icarus)  ├─► alarm_lo
           │               │ string vo..vrep │      └──▲───────▲──────┘ lo_hv └───────────┘ lo  │           ├─► ready
           │               └ tap_g2 tap_g4 tap_g8 fb  vc_hi   vc_lo ◄── vc0                     │           │
           └──► fdta ─ ia± ib± ─► rectifier ──────────┘───────┘                        en clk ─►│           │
 ibias ──► bias ─ nbias pbias ─► every block ◄── pd_hv pd_hv_b ◄── lshift_up ◄──── pd_b ◄──────┘
```
The divider hands the DDA vcd = vref + vc/2 and the FDTA v1d − v2d = 0.4·(v1 − v2). With fb strapped to tap_g4 the DDA gives vo = vrep + 4·vc, and the window reads its string 12 units above vrep, at vw = vrep + 3·vc. The FDTA and the rectifier make vc_hi = vc0 − Rv·(I0 + |Io|) and vc_lo = vc0 + Rv·(I0 + |Io|), which set the trips at vrep ± 3·Vth. The sequencer holds the alarms low until the bias and the DDA have settled.

The DDA has no output buffer, which the specification names after its Miller stage. At 3.0 V an nMOS follower tops out near 1.5 V and a pMOS follower bottoms out near 1.15 V, while vo must cover vrep ± 0.8 V (about 0.4 V to 2.15 V at slow_cold), so the common-source Miller stage drives the string itself. The DDA and its string are drawn in Magic from ``layout/dda.tcl``; every other block is a schematic.

## Ports

| Pin | Direction | Domain | Function |
|---|---|---|---|
| v1, v2 | in | avdd | sensed pair, 1.65 V ± 0.4 V plus the common-mode error |
| vref | in | avdd | 1.65 V reference; sinks the divider current and 5 µA of the I0 string |
| ibias | in | avdd | 10 µA bias current into the macro; clamped to avdd in power-down |
| fb, tap_g2, tap_g4, tap_g8 | analog | avdd | DDA feedback input and string taps; fb on tap_g4 gives the specified window |
| en, clk | in | dvdd | enable, 25 MHz clock |
| alarm_hi, alarm_lo, ready | out | dvdd | alarms, low until ready |
| avdd, avss, dvdd, dvss | supply | | 3.3 V and 1.2 V rails |

## Results

All figures are from `signoff run signoff/checker.toml` in `.ci/run` on a clean clone of commit d1f41ba (2026-12-23, exit 0, 1018 s for the checker's benches), as its `spec/table.md` and `spec/values.csv` give them. Every bench simulates the drawn DDA and string extracted by Magic (parasitics "c") with every other block as its schematic; signoff's table calls this mix "the schematic". Static rows give mean − 3σ and mean + 3σ of 30 mismatch samples, with the kit's mismatch on every extracted DDA device; other rows give the worst value at the corner. A second `.ci/run` on a clean clone of commit 7988864 (2026-12-23, exit 0), after the loop-gain benches were made to share one file and the layout script one procedure, printed the same figures to four significant digits.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| static_hi (mV) | 30 to 70 | 41.6 / 58.1 | 41.2 / 58.0 | 43.0 / 59.0 | met |
| static_lo (mV) | 30 to 70 | 42.3 / 56.1 | 42.7 / 57.1 | 42.9 / 56.3 | met |
| static_hi_sigma, static_lo_sigma (mV) | 3, stretch | 2.75 / 2.30 | 2.79 / 2.40 | 2.67 / 2.24 | met (stretch) |
| rise_hi (mV) | 40 to 60 | 48.7 | 47.9 | 50.9 | met |
| rise_lo (mV) | 40 to 60 | 46.7 | 48.3 | 46.1 | met |
| sine_500k (alarms) | 0 | 0 | 0 | 0 | met |
| sine_1m (alarms) | 0, stretch | 0 | 0 | 0 | met (stretch) |
| step_up (ns), worse of vd = 0 and 400 mV | 250 | 144.6 | 136.4 | 158.2 | met |
| step_down (ns), worse of vd = 0 and 400 mV | 250 | 177.3 | 192.7 | 173.9 | met |
| pulse (flagged, +300 mV and −300 mV on v1 and on v2) | 1 | 1 | 1 | 1 | met |
| wake (ns) | 2000 | 1486 | 1486 | 1486 | met |
| wake_quiet (alarms) | 0 | 0 | 0 | 0 | met |
| pd_current (nA) | 200 | 0.107 | 4.82 | 40.0 | met |
| active_current (mA) | 1.2 at tt | 0.756 | | | met |
| function_tt, function (errors) | 0 | 0 | 0 | 0 | met |
| dda_pm (deg), lowest of three taps at vc = 0 and at each trip | 60 | 95.0 | 101.9 | 84.9 | met |
| bias_startup (ns) | 1000 | 271.2 | 342.1 | 274.0 | met |
| model_threshold (mV) | 5 | | | | model not built, pending |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | | | | not built, pending |

Rows of the project's own configuration:

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| sine_500k_cm (alarms, vc = ±0.2·vd) | 0 | 0 | 0 | 0 | met |
| sine_1m_cm (alarms, vc = ±0.2·vd) | 0, stretch | 0 | 0 | 0 | met (stretch) |
| wake_inside (alarms from ready at vc = 0) | 0 | 0 | 0 | 0 | met |
| function_wide (errors at vd = ±0.8 V) | 0 | 0 | 0 | 0 | met |
| fdta_overshoot (%, 800 mV steps of vd, 1 ns edges) | 10 | 0.004 | 0.006 | 0.001 | met |
| tracking (ns, 500 kHz, 400 mV peak) | 50 | 35.3 | 32.4 | 42.0 | met |
| dda_gbw (MHz, noise gain 8, at 3.0 V and 125 °C) | at least 9 | 33.5 | 30.2 | 37.5 | met |
| dda_slew (V/µs) | at least 8 | 12.6 | 9.98 | 14.8 | met |
| dda_swing (V each side of vrep) | at least 0.8 | 1.30 | 1.33 | 1.28 | met |
| step_up_hot_3v0 (ns, at 3.0 V and 125 °C) | 250 | 154.7 | 170.2 | 138.2 | met |
| step_down_hot_3v0 (ns, at 3.0 V and 125 °C) | 250 | 184.0 | 202.2 | 166.1 | met |
| dda_pm_near_trip (deg, a first stage 0.4 to 1.2 V above vw) | at least 60 | 93.8 | 101.3 | 86.9 | met |

The DDA's own configuration, `signoff/dda.toml`, ends in SIGNOFF PASS in the same run: zero DRC errors, LVS match, area 18692 µm², and extracted phase margin 84.9° at its lowest (fast_hot). `signoff run signoff/checker.toml` ends in SIGNOFF OPEN: the six rows still failing are those of the model, the sequencer's bench and reset test and the flow, which are not built, and they are listed in `signoff/pending` with the other parts not built. The checker is not signed off. The crossings of the ranges are in doc/crossings.rst.

## Sign-off

The project needs the command `signoff`, the tested sign-off tool installed on the build machine (`signoff help`). It runs every bench of `signoff/checker.toml` over the corners and mismatch and holds each figure to the locked limits in `signoff/checker.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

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

It builds the netlists, the sequencer and the DDA's layout, runs the tests of the project's own scripts, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. `make crossings` runs each block's shortest bench at the crossings of the ranges (doc/crossings.rst), and `make datasheet` draws the figures in doc/figures/. Neither is part of the test command.

## Contents

| Folder | What is in it |
|---|---|
| design/ | xschem leaf schematics, one block a file; `checker_core.spice` joins them, `checker.spice` adds the sequencer through d_cosim |
| layout/ | `dda.tcl`, which draws the DDA and its string in Magic, and `picture.py`, which makes the layout's PNG for the datasheet |
| rtl/ | `sequencer.sv` |
| bench/ | ngspice testbenches, one for each row of the specification and of the project's own rows |
| scripts/ | `alarms.tcl`, the alarm counts and decision checks on the waveforms that the benches write; `mirrors.tcl`, which runs the bias start-up bench on the devices of the netlist in hand |
| signoff/ | configurations (`checker.toml`, `dda.toml`, and `crossings/crossings.toml` for `make crossings`), locked limits, pending list |
| tests/ | tests of the scripts and their cases; `faults/`, the planted faults |
| doc/ | design review, design notes, crossings; `figures/`, made by `make datasheet` |

Junction areas are not written in the schematics: the kit's sg13_hv_nmos and sg13_hv_pmos subcircuits compute as, ad, ps and pd from w, l and ng when they are left at zero.
