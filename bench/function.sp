* Scripted decisions inside and outside the window

.include ../design/checker.spice
.include supplies.inc
.include logic.inc

* INPUTS
* One point a microsecond from 2 us, 1 ns edges. Points 1 to 15 lie 30 mV (at the sources) inside
* and outside each edge at vd of 0 and +-0.4 V; points 16 to 25 do the same at +-0.8 V.
* Points 26 to 29 sit below and above the range trip's limits, about 0.843 and 1.025 V at the
* pins after the drop in the sources' 1 kohm.
*  point   vc       vd
*   1     +0 mV  +0.0 V
*   2    +20 mV  +0.0 V
*   3    +80 mV  +0.0 V
*   4    -20 mV  +0.0 V
*   5    -80 mV  +0.0 V
*   6     +0 mV  +0.4 V
*   7    +70 mV  +0.4 V
*   8   +130 mV  +0.4 V
*   9    -70 mV  +0.4 V
*  10   -130 mV  +0.4 V
*  11     +0 mV  -0.4 V
*  12    +70 mV  -0.4 V
*  13   +130 mV  -0.4 V
*  14    -70 mV  -0.4 V
*  15   -130 mV  -0.4 V
*  16     +0 mV  +0.8 V
*  17   +120 mV  +0.8 V
*  18   +180 mV  +0.8 V
*  19   -120 mV  +0.8 V
*  20   -180 mV  +0.8 V
*  21     +0 mV  -0.8 V
*  22   +120 mV  -0.8 V
*  23   +180 mV  -0.8 V
*  24   -120 mV  -0.8 V
*  25   -180 mV  -0.8 V
*  26     +0 mV  +0.855 V
*  27     +0 mV  -0.855 V
*  28     +0 mV  +1.04 V
*  29     +0 mV  -1.04 V
vcm cm 0 1.65
vcommon c cm pwl(
+ 0 0 3u 0 3.001u 0.02 4u 0.02 4.001u 0.08 5u 0.08
+ 5.001u -0.02 6u -0.02 6.001u -0.08 7u -0.08 7.001u 0 8u 0
+ 8.001u 0.07 9u 0.07 9.001u 0.13 10u 0.13 10.001u -0.07 11u -0.07
+ 11.001u -0.13 12u -0.13 12.001u 0 13u 0 13.001u 0.07 14u 0.07
+ 14.001u 0.13 15u 0.13 15.001u -0.07 16u -0.07 16.001u -0.13 17u -0.13
+ 17.001u 0 18u 0 18.001u 0.12 19u 0.12 19.001u 0.18 20u 0.18
+ 20.001u -0.12 21u -0.12 21.001u -0.18 22u -0.18 22.001u 0 23u 0
+ 23.001u 0.12 24u 0.12 24.001u 0.18 25u 0.18 25.001u -0.12 26u -0.12
+ 26.001u -0.18 27u -0.18 27.001u 0 )
vhalf_1 s1 c pwl(
+ 0 0 7u 0 7.001u 0.2 12u 0.2 12.001u -0.2 17u -0.2
+ 17.001u 0.4 22u 0.4 22.001u -0.4 27u -0.4 27.001u 0.4275 28u 0.4275 28.001u -0.4275
+ 29u -0.4275 29.001u 0.52 30u 0.52 30.001u -0.52 )
vhalf_2 c s2 pwl(
+ 0 0 7u 0 7.001u 0.2 12u 0.2 12.001u -0.2 17u -0.2
+ 17.001u 0.4 22u 0.4 22.001u -0.4 27u -0.4 27.001u 0.4275 28u 0.4275 28.001u -0.4275
+ 29u -0.4275 29.001u 0.52 30u 0.52 30.001u -0.52 )

* MACRO
ven en 0 pwl(0 0 0.1u 0 0.101u {dvdd})
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 en clk rst_n 0 alarm_hi alarm_lo ready test_fail avdd 0 dvdd 0 checker

.option method=gear reltol=1e-4
.control
save v(v1) v(v2) v(vref) v(alarm_hi) v(alarm_lo)
set wr_singlescale
set wr_vecnames
tran 0.5n 31u 0 5n
let vcpin = (v(v1) + v(v2))/2 - v(vref)
let vdpin = v(v1) - v(v2)
wrdata function.txt vcpin vdpin v(alarm_hi) v(alarm_lo)
.endc

.end
