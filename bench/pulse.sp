* One-sided pulses that move the common mode by 150 mV, on either input and of either sign

.include ../design/checker.spice
.include supplies.inc
.include logic.inc

* INPUTS
* 300 mV for 300 ns with 1 ns edges, one input at a time, 2 us apart from 3 us:
*   case   input   sign   vc        vd        alarm
*    1      v1     +     +150 mV   +300 mV   alarm_hi
*    2      v2     +     +150 mV   -300 mV   alarm_hi
*    3      v1     -     -150 mV   -300 mV   alarm_lo
*    4      v2     -     -150 mV   +300 mV   alarm_lo
vcm cm 0 1.65
vcommon c cm 0
vpulse_1 s1 c pwl(0 0 3u 0 3.001u 0.3 3.3u 0.3 3.301u 0 7u 0 7.001u -0.3 7.3u -0.3 7.301u 0)
vpulse_2 c s2 pwl(0 0 5u 0 5.001u -0.3 5.3u -0.3 5.301u 0 9u 0 9.001u 0.3 9.3u 0.3 9.301u 0)

* MACRO
ven en 0 pwl(0 0 0.1u 0 0.101u {dvdd})
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 en clk rst_n 0 alarm_hi alarm_lo ready test_fail avdd 0 dvdd 0 checker

.option method=gear reltol=1e-4
.control
save v(v1) v(v2) v(vref) v(alarm_hi) v(alarm_lo) v(dvdd)
tran 0.5n 10u 0 2n
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(alarm_hi) v(alarm_lo)
let half = v(dvdd)[0]/2
set logic_half = $&half
let vcpin = (v(v1) + v(v2))/2 - v(vref)

* Each case is judged on its own alarm within its 300 ns, and the other alarm must stay low
* from 200 ns before the pulse until 1 us after it.
foreach case 1 2 3 4
  if $case eq 1
    set start = 3u
    set alarm = alarm_hi
    set other = alarm_lo
  end
  if $case eq 2
    set start = 5u
    set alarm = alarm_hi
    set other = alarm_lo
  end
  if $case eq 3
    set start = 7u
    set alarm = alarm_lo
    set other = alarm_hi
  end
  if $case eq 4
    set start = 9u
    set alarm = alarm_lo
    set other = alarm_hi
  end
  let t_start = $start
  let t_end = t_start + 300n
  let t_before = t_start - 200n
  let t_after = t_start + 1.3u
  meas tran alarm_peak max v($alarm) from=$&t_start to=$&t_end
  meas tran wrong_peak max v($other) from=$&t_before to=$&t_after
  meas tran quiet_peak max v($alarm) from=$&t_before to=$&t_start
  let flagged = (alarm_peak gt $logic_half) and (wrong_peak lt $logic_half) and (quiet_peak lt $logic_half)
  echo pulse case $case on $alarm
  print flagged
  let t_flag = 0
  if $case le 2
    meas tran t_flag trig vcpin val=0.075 rise=1 td=$&t_before targ v($alarm) val=$logic_half rise=1 td=$&t_before
  else
    meas tran t_flag trig vcpin val=-0.075 fall=1 td=$&t_before targ v($alarm) val=$logic_half rise=1 td=$&t_before
  end
  if t_flag gt 0
    let t_flag_ns = t_flag*1e9
    print t_flag_ns
  end
end
.endc

.end
