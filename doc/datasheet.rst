taut-window datasheet
=====================

taut-window is a hard macro on IHP SG13G2 that checks the fully differential current-sense pair of a buck controller while the converter runs. It asserts ``alarm_hi`` when the common mode of the pair, vc = (v1 + v2)/2 − vref, rises above Vth = 0.125·|v1 − v2| + 50 mV, and ``alarm_lo`` when it falls below −Vth. The window follows the difference continuously, so a large differential signal never reads as a common-mode fault. The macro wakes from power-down within 2 µs, and its alarms stay low until its decisions are valid.

The window is made by the adaptive window comparator of Stratigopoulos and Makris ("An Adaptive Checker for the Fully Differential Analog Code", IEEE JSSC 41(6), 2006, section III). Two modified inverters read the amplified common-mode error, and their pMOS loads, driven by a rectified copy of the difference, move their trip points. A replica inverter centres the amplified error on the trip points, so the inverters' process spread is divided by the amplifier's gain at the pins. Every threshold is untrimmed.

Block diagram
-------------

::

   v1 ──┐               vcd  ┌────── dda ──────┐ vw   ┌──── window ─────┐ hi_hv ┌───────────┐ hi  ┌───────────┐
   v2 ──┼─ divider ─────────►│ (vcd − vref)    ├─────►│ inv_hi  inv_lo  ├──────►│ lshift_dn ├────►│ sequencer ├─► alarm_hi
   vref ┘    │ v1d v2d       │ − (fb − vrep)   │      │ replica ► vrep  ├──────►│ ×2        ├────►│           ├─► alarm_lo
             │               │ string vo..vrep │      └──▲───────▲──────┘ lo_hv └───────────┘ lo  │           ├─► ready
             │               └ tap_g2 tap_g4 tap_g8 fb  vc_hi   vc_lo ◄── vc0                     │           │
             └──► fdta ─ ia± ib± ─► rectifier ──────────┘───────┘                  en clk rst_n ─►│           │
   ibias ──► bias ─ nbias pbias ─► every block ◄── pd_hv pd_hv_b ◄── lshift_up ◄──── pd_b ◄──────┘

An rppd divider hands the DDA vcd = vref + vc/2 and the FDTA v1d − v2d = 0.4·vd. With fb on tap_g4 the DDA gives vo = vrep + 4·vc, and the window reads its string at vw = vrep + 3·vc. The FDTA and the rectifier set the load gates at vc_hi = vc0 − Rv·(I0 + |Io|) and vc_lo = vc0 + Rv·(I0 + |Io|), which place the trips at vrep ± 3·Vth. Level shifters bring the decisions to the 1.2 V core, where the sequencer gates them.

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
     - 1.65 V reference; sinks the divider current and 5 µA of the I0 string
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
   * - alarm_hi, alarm_lo
     - out
     - dvdd
     - alarms, low until ready
   * - ready
     - out
     - dvdd
     - decisions valid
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
     - vref ± 0.4 V plus the common-mode error; |v1 − v2| up to 0.8 V
   * - vref
     - 1.65 V
   * - ibias
     - 10 µA into the pin, from a source returned to avdd
   * - clk
     - 25 MHz

The corners of the tables are tt (typical devices and passives, avdd 3.3 V, dvdd 1.2 V, 27 °C), slow_cold (ss devices with the wcs resistor, capacitor and bipolar corners, 3.0 V, 1.08 V, −40 °C) and fast_hot (ff with bcs, 3.6 V, 1.32 V, 125 °C).

Operation
---------

While en is low the bias is off, every gate sits at its off rail and the avdd rail draws leakage alone. The sequencer takes the rising edge of en through two flops and releases pd_b. The bias settles within about 0.35 µs and the DDA and rectifier shortly after, and ready rises 36 clock cycles after pd_b. Before ready the alarms are held low, and after it the window's decisions pass straight through, so the step delay has no clock latency. en low or rst_n low clears the sequencer at once and returns the macro to power-down. rst_n must be asserted at power-up, since en may then already be high.

Electrical characteristics
--------------------------

Each row holds at every corner that it names. "Transistors" means the whole macro in ngspice with the DDA and its string drawn in Magic and extracted with their wiring capacitance, and every other block as its schematic with estimated wire loads. Static rows give mean − 3σ and mean + 3σ over 30 mismatch samples; other rows give the worst value at the corner. The model row compares the real-number model with the transistors at the same corner (model/checker_model.sv, doc/model.rst). The logic rows come from the sequencer's RTL in Icarus, and the flow rows from the sequencer routed by the OpenROAD flow.

.. results: generated by scripts/results.tcl, do not edit by hand
.. end of generated results

Deviation from the specification
--------------------------------

The specification names a buffer after the DDA's Miller stage. The DDA has none. At 3.0 V an nMOS follower tops out near 1.5 V and a pMOS follower bottoms out near 1.15 V, while vo must cover vrep ± 0.8 V (about 0.4 V to 2.15 V at slow_cold). The common-source Miller stage drives the string itself, and the string's 200 kΩ load is within its reach.

Figures
-------

The figures are drawn by ``make datasheet``, which runs the benches below at the three corners with no mismatch and the model's boundary from ``make model-plane``.

.. figure:: figures/trip_plane.png

   Trip boundary in the (v1, v2) plane. Lines are the model with the corner's parameters, points the transistors (``bench/plane.sp``).

.. figure:: figures/threshold.png

   Upper and lower thresholds against the difference at the pins, with the specified law.

.. figure:: figures/step.png

   Common-mode steps of 150 mV at vd = 0 and 0.4 V, at tt (``bench/step.sp``).

.. figure:: figures/wake.png

   Three enables at tt (``bench/wake.sp``).

.. figure:: figures/dda_loop.png

   DDA loop gain broken at fb on each tap, at vc = 0 (``bench/dda_loop.sp``).

.. figure:: figures/dda_layout.png

   The DDA and its string as drawn by ``layout/dda.tcl``.
