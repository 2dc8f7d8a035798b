* DDA output swing and slew, fb on tap_g4

.include ../design/checker_core.spice
.include supplies.inc

* INPUTS
* vc steps between -250 mV and +250 mV at the sources, 1 ns edges, so that vo swings by about
* 1.9 V and pair A is fully switched at each edge.
vcm cm 0 1.65
vcommon c cm dc 0 pwl(0 0 2u 0 2.001u -0.25 4u -0.25 4.001u 0.25 6u 0.25 6.001u -0.25 8u -0.25)
vhalf_1 s1 c 0
vhalf_2 c s2 0
vpd pd_b 0 {dvdd}

* MACRO
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 pd_b 0 0 hi lo range avdd 0 dvdd 0 checker_core
xload_hi hi 0 cparasitic c=20f
xload_lo lo 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
save v(vref) v(xdut.vcd) v(xdut.vo) v(xdut.vrep)

* LINE THROUGH THE CENTRE
* The closed-loop gain from vcd to vo is the secant between vc = -10 mV and +10 mV.
dc vcommon -0.01 0.01 0.01
let vin = v(xdut.vcd) - v(vref)
let vout = v(xdut.vo) - v(xdut.vrep)
let gain = (vout[2] - vout[0])/(vin[2] - vin[0])
let vin_centre = vin[1]
let vout_centre = vout[1]
let offset_mv = 1e3*(vout_centre/gain - vin_centre)
print gain offset_mv
set gain_value = $&gain
set vin_value = $&vin_centre
set vout_value = $&vout_centre

* SWING
* The swing on each side ends where vo - vrep falls 1 % short of that line. The sweeps run
* outward from the centre and go far enough to clip vo at either rail.
foreach side 1 -1
  let stop = 0.6*$side
  let step = 5m*$side
  dc vcommon 0 $&stop $&step
  let vin = v(xdut.vcd) - v(vref)
  let vout = v(xdut.vo) - v(xdut.vrep)
  let deviation = abs(vout - $vout_value)
  let floor = deviation + (deviation lt 0.1)*(0.1 - deviation)
  let line = $vout_value + $gain_value*(vin - $vin_value)
  let shortfall = abs(line - $vout_value) - deviation
  let compression = shortfall/floor
  meas dc edge when compression=0.01 rise=1
  meas dc swing_at find vout at=edge
  let swing_v = abs(swing_at)
  print swing_v
end

* SLEW
* The 20 % to 80 % slope of each large step.
tran 0.5n 8u 0 2n
let vout = v(xdut.vo) - v(xdut.vrep)
meas tran low avg vout from=3.5u to=3.95u
meas tran high avg vout from=5.5u to=5.95u
let span = high - low
let level_20 = low + 0.2*span
let level_80 = low + 0.8*span
meas tran t_rise trig vout val=level_20 rise=1 td=4u targ vout val=level_80 rise=1 td=4u
meas tran t_fall trig vout val=level_80 fall=1 td=6u targ vout val=level_20 fall=1 td=6u
let slew_v_us = 0.6*span/t_rise/1e6
print slew_v_us
let slew_v_us = 0.6*span/t_fall/1e6
print slew_v_us
.endc

.end
