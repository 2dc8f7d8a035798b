* Active current on avdd

.include ../design/checker.spice
.include supplies.inc
.include logic.inc

* INPUTS
* vd = 0 until 4 us, then 400 mV, where the rectifier carries its largest share
vcm cm 0 1.65
vcommon c cm 0
vhalf_1 s1 c pwl(0 0 4u 0 4.001u 0.2)
vhalf_2 c s2 pwl(0 0 4u 0 4.001u 0.2)

* MACRO
ven en 0 pwl(0 0 0.1u 0 0.101u {dvdd})
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 en clk rst_n 0 alarm_hi alarm_lo ready test_fail avdd 0 dvdd 0 checker

.option method=gear reltol=1e-4
.control
save i(vavdd)
tran 1n 6u 0 5n
* vavdd feeds the macro and the host's bias source, so this is the whole rail
meas tran idle_zero avg i(vavdd) from=3u to=4u
meas tran idle_diff avg i(vavdd) from=5u to=6u
let iavdd_ma = -idle_zero*1e3
print iavdd_ma
let iavdd_ma = -idle_diff*1e3
print iavdd_ma
.endc

.end
