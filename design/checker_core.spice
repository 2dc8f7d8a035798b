* Adaptive window checker, analog core

.subckt checker_core v1 v2 vref ibias fb tap_g2 tap_g4 tap_g8 pd_b test_up test_down hi lo range avdd avss dvdd dvss

* SIGNAL PATH
xdivider v1 v2 vref v1d v2d vcd avss divider
xdda vcd vref fb vrep vo vw tap_g2 tap_g4 tap_g8 nbias pbias pd_hv pd_hv_b avdd avss dda
xfdta v1d v2d ia_p ia_n ib_p ib_n ic_p ic_n nbias pbias pd_hv pd_hv_b avdd avss fdta
xrectifier ia_p ia_n ib_p ib_n vref vc0 vc_hi vc_lo nbias pbias pd_hv pd_hv_b avdd avss rectifier
xwindow vw vc_hi vc_lo vc0 vrep hi_hv lo_hv nbias pbias pd_hv pd_hv_b avdd avss window

* MODES
xrange ic_p ic_n vref range_hv nbias pmode pd_hv pd_hv_b avdd avss range
xselftest vcd up_hv up_hv_b down_hv down_hv_b nbias pmode avdd avss selftest

* LEVEL SHIFTERS
xshift_hi hi_hv hi avdd avss dvdd dvss lshift_dn
xshift_lo lo_hv lo avdd avss dvdd dvss lshift_dn
xshift_range range_hv range avdd avss dvdd dvss lshift_dn
xshift_pd pd_b pd_hv pd_hv_b avdd avss dvdd dvss lshift_up
xshift_up test_up up_hv_b up_hv avdd avss dvdd dvss lshift_up
xshift_down test_down down_hv_b down_hv avdd avss dvdd dvss lshift_up

* BIAS
xbias ibias nbias pbias pd_hv pd_hv_b avdd avss bias

* WIRE LOADS
* Estimates of the wires between blocks, for the block benches that run the core from
* schematics around one drawn block. The checker's benches simulate the drawn core, whose
* extraction holds its real wires, and its LVS reads this netlist without these lines.
xw_vcd vcd avss cparasitic c=20f
xw_v1d v1d avss cparasitic c=30f
xw_v2d v2d avss cparasitic c=30f
xw_vw vw avss cparasitic c=30f
xw_vrep vrep avss cparasitic c=40f
xw_ia_p ia_p avss cparasitic c=15f
xw_ia_n ia_n avss cparasitic c=15f
xw_ib_p ib_p avss cparasitic c=15f
xw_ib_n ib_n avss cparasitic c=15f
xw_ic_p ic_p avss cparasitic c=15f
xw_ic_n ic_n avss cparasitic c=15f
xw_pmode pmode avdd cparasitic c=20f
xw_vc_hi vc_hi avss cparasitic c=20f
xw_vc_lo vc_lo avss cparasitic c=20f
xw_vc0 vc0 avss cparasitic c=20f
xw_hi hi_hv avss cparasitic c=20f
xw_lo lo_hv avss cparasitic c=20f
xw_range range_hv avss cparasitic c=20f
xw_up up_hv avss cparasitic c=30f
xw_up_b up_hv_b avss cparasitic c=30f
xw_down down_hv avss cparasitic c=30f
xw_down_b down_hv_b avss cparasitic c=30f
xw_pd pd_hv avss cparasitic c=60f
xw_pd_b pd_hv_b avss cparasitic c=60f
xw_nbias nbias avss cparasitic c=50f
xw_pbias pbias avdd cparasitic c=50f

.ends checker_core
