Crossings of the ranges
=======================

The locked corners pair slow devices with cold and low supply, and fast devices with hot and high supply. Each block's shortest bench was also run once at the crossings of the ranges, where the pairing differs. ``make crossings`` runs them through ``signoff/crossings/crossings.toml``, which takes the project's configuration and adds the corners below. It is not part of ``make test``.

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

The figures come from ``make crossings`` on the circuit of commit d1f41ba (the run was made on the working tree just before that commit, whose design files and layout script are the same), with the drawn DDA extracted and the other blocks as schematics, and no mismatch. bias_startup failed in that run, because its hand-written list of DDA devices did not exist in the extraction. The bench now takes its list from the netlist, and its figures come from a second run, ``signoff sim signoff/crossings/crossings.toml bias_startup --corner`` with the nine corners. The static thresholds are the nominal ones printed by the static bench, since its rows take mismatch samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - static hi / lo (mV)
     - rise hi / lo (mV)
     - step up / down, worst (ns)
     - tracking (ns)
     - dda_pm, lowest (°)
     - GBW at 3.0 V, 125 °C (MHz)
     - bias_startup (ns)
   * - ss_hot_3v0
     - 50.5 / 49.2
     - 50.8 / 46.9
     - 170.2 / 202.2
     - 42.9
     - 95.9
     - 30.2
     - 293.5
   * - ff_hot_3v0
     - 49.6 / 48.4
     - 50.0 / 46.1
     - 138.2 / 166.1
     - 42.4
     - 84.7
     - 37.5
     - 274.2
   * - ff_cold_3v0
     - 48.3 / 48.7
     - 47.0 / 47.5
     - 110.4 / 161.6
     - 31.2
     - 91.7
     - 37.5
     - 259.5
   * - sf_3v3
     - 50.3 / 49.9
     - 50.6 / 47.2
     - 150.1 / 185.3
     - 35.6
     - 95.1
     - 33.3
     - 278.8
   * - fs_3v3
     - 47.9 / 47.5
     - 47.7 / 45.3
     - 139.3 / 169.6
     - 35.1
     - 94.9
     - 33.7
     - 327.5
   * - fs_cold_3v0
     - 47.0 / 47.9
     - 46.2 / 46.7
     - 119.5 / 169.0
     - 31.5
     - 97.6
     - 33.7
     - 315.6
   * - sf_hot_3v6
     - 52.2 / 51.0
     - 53.0 / 47.7
     - 185.6 / 202.0
     - 42.5
     - 90.9
     - 33.3
     - 289.5
   * - ss_bcs_cold_3v0
     - 48.3 / 48.7
     - 47.5 / 48.0
     - 106.5 / 159.8
     - 31.0
     - 91.6
     - 36.2
     - 331.0
   * - ff_wcs_hot_3v6
     - 51.0 / 49.7
     - 50.8 / 46.4
     - 199.8 / 208.6
     - 42.8
     - 96.7
     - 31.3
     - 277.3

At every crossing the pulse was flagged in all four cases (v1 and v2, both signs), function and function_wide made no wrong decision, and the FDTA's output currents overshot their steps by under 0.006 %. No run printed the resistor model's vmax warning (see F3 in the design review).

The step is slowest at the hot corners with wcs passives and with ss at 3.0 V, as the plan expected. That end is kept as the rows step_up_hot_3v0 and step_down_hot_3v0, which run the step bench at 3.0 V and 125 °C at each locked corner, and dda_gbw, which holds the DDA's GBW there. Nothing else missed a row at a crossing, so no other case is kept.

Not run at the crossings: the mismatch samples of static, the sines, wake, the supply currents and near_trip. near_trip was run at ff_hot_3v0 with the schematic DDA before the DDA was drawn, and gave 82.7° at its lowest.
