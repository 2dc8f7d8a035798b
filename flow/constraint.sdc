create_clock -name clk -period 40 [get_ports clk]

# PORTS
# The host and the level shifters are given a fifth of the period on each side of the
# macro boundary (8 ns). A min delay of 0 stands for a driver that switches right at the
# clock edge, so output hold and removal of the clear get no credit from outside.
# en and rst_n stay timed against clk, so that the flow checks recovery and removal at
# every flop that rst_n & en clears. test, hi, lo and range each enter a two-flop
# synchroniser, and hi, lo and range also reach the alarms without a flop.
set inputs [get_ports {en rst_n test hi lo range}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 8 $inputs
set_input_delay -clock clk -min 0 $inputs
set_load 0.01 [all_outputs] ;# 10 fF
set_output_delay -clock clk -max 8 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
