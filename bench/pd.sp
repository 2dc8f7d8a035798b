* Power-down current on avdd

.include ../design/checker.spice
.include supplies.inc
.include logic.inc

* INPUTS
* A 400 mV difference on the pair, the sensed circuit running while the checker sleeps
vcm cm 0 1.65
vcommon c cm 0
vhalf_1 s1 c 0.2
vhalf_2 c s2 0.2

* MACRO
* en stays low, so the sequencer holds pd_b low with the clock running
ven en 0 0
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 en clk rst_n 0 alarm_hi alarm_lo ready test_fail avdd 0 dvdd 0 checker

.option method=gear reltol=1e-4
.control
save i(vavdd)
tran 1n 6u 0 5n
* vavdd feeds the macro and the host's bias source, so this is the whole rail
meas tran iavdd avg i(vavdd) from=4u to=6u
let iavdd_na = -iavdd*1e9
print iavdd_na
.endc

.end
