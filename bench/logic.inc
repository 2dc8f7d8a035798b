* Bench clock and output loads for the macro with its sequencer

* 25 MHZ CLOCK
vclk clk 0 pulse(0 {dvdd} 5n 1n 1n 19n 40n)

* POWER-ON RESET
* The host holds rst_n low for the first 50 ns, ahead of any enable.
vrst rst_n 0 pwl(0 0 50n 0 51n {dvdd})

* OUTPUT LOADS
* One standard-cell input and a short wire on each logic output
xload_alarm_hi alarm_hi 0 cparasitic c=20f
xload_alarm_lo alarm_lo 0 cparasitic c=20f
xload_ready ready 0 cparasitic c=20f
xload_test_fail test_fail 0 cparasitic c=20f
