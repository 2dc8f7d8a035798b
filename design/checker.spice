* Adaptive window checker with its wake-up sequencer

.include checker_core.spice

.subckt checker v1 v2 vref ibias fb tap_g2 tap_g4 tap_g8 en clk rst_n test alarm_hi alarm_lo ready test_fail avdd avss dvdd dvss

xcore v1 v2 vref ibias fb tap_g2 tap_g4 tap_g8 pd_b test_up test_down hi lo range avdd avss dvdd dvss checker_core

* SEQUENCER
* rtl/sequencer.sv runs in Icarus. The bridges stand for the standard cells' input thresholds,
* clock-to-output delay and output edges.
abridge_in [clk en rst_n test hi lo range] [clk_d en_d rst_n_d test_d hi_d lo_d range_d] logic_in
aseq [clk_d en_d rst_n_d test_d hi_d lo_d range_d]
+ [pd_b_d ready_d alarm_hi_d alarm_lo_d test_up_d test_down_d test_fail_d] sequencer_rtl
abridge_out [pd_b_d ready_d alarm_hi_d alarm_lo_d test_up_d test_down_d test_fail_d]
+ [pd_b ready alarm_hi alarm_lo test_up test_down test_fail] logic_out
.model logic_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p)
.model sequencer_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=300p)
.model logic_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=200p t_fall=200p)

* Input pin loads of the standard cells
xw_clk clk dvss cparasitic c=5f
xw_en en dvss cparasitic c=5f
xw_rst_n rst_n dvss cparasitic c=5f
xw_test test dvss cparasitic c=5f

.ends checker
