# Tests of the model bench's measurements, of the model's refusal of bad inputs and of its two
# modes, run by 'make model-unit'.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]
configure -verbose {body error}

set pi 3.14159265358979
set scratch [file join [temporaryDirectory] model_tests_[pid]]
file mkdir $scratch

proc near {value expected tolerance} {
  return [expr {abs($value - $expected) <= $tolerance}]
}

proc table_file {name text} {
  set path [file join $::scratch $name]
  model::spit $path $text
  return $path
}

# TABLES
test table-columns "a wrdata table is read by column" -body {
  set table [model::read_table [table_file known.txt " v-sweep  a  b\n 0 1 2\n 1 3 -4e-3\n"]]
  list [model::column $table v-sweep] [model::column $table b]
} -result {{0 1} {2 -4e-3}}

test table-missing "a missing table fails" -body {
  model::read_table [file join $scratch none.txt]
} -returnCodes error -match glob -result "no table at*"

test table-ragged "a short row fails" -body {
  model::read_table [table_file ragged.txt "x a b\n0 1 2\n1 3\n"]
} -returnCodes error -match glob -result "row 2 of * has 2 fields for 3 names"

test table-garbled "a field that is not a number fails, nan included" -body {
  list [catch {model::read_table [table_file word.txt "x a\n0 volt\n"]}] \
       [catch {model::read_table [table_file nan.txt "x a\n0 nan\n"]}]
} -result {1 1}

test table-no-column "a column that is not there fails" -body {
  model::column [model::read_table [table_file one.txt "x a\n0 1\n"]] b
} -returnCodes error -result "the table has no column b"

# FITS
test poly-known "a cubic is found from its points" -body {
  set xs {}
  set ys {}
  for {set i -10} {$i <= 10} {incr i} {
    set x [expr {$i*0.01}]
    lappend xs $x
    lappend ys [expr {0.5 - 2*$x + 3*$x*$x*$x}]
  }
  lmap value [model::poly_fit $xs $ys 3] expected {0.5 -2 0 3} {near $value $expected 1e-9}
} -result {1 1 1 1}

test poly-too-few "too few points for the order fail" -body {
  model::poly_fit {0 1} {1 2} 2
} -returnCodes error -match glob -result "*can't fix a polynomial of order 2"

test crossing-edges "rising and falling crossings of a triangle, and none after the last" -body {
  set xs {0 1 2 3 4}
  set ys {0 2 0 2 0}
  list [model::crossing $xs $ys 0.5 rise] [model::crossing $xs $ys 0.5 fall] \
       [model::crossing $xs $ys 1.5 rise 1.5] [catch {model::crossing $xs $ys 0.5 rise 3}]
} -result {0.25 1.75 2.75 1}

test interpolate-outside "a point outside the table fails" -body {
  model::interpolate {0 1} {0 1} 2
} -returnCodes error -match glob -result "*outside the table's range"

# A first-order lag of 20 ns: its group delay at 500 kHz is atan(wt)/w, 19.97 ns.
test phase-delay-lag "the group delay of a known lag" -body {
  set frequencies {}
  set phases {}
  foreach f {1e4 1e5 3e5 5e5 7e5 1e6} {
    lappend frequencies $f
    lappend phases [expr {-atan(2*$pi*$f*20e-9)}]
  }
  set delay [model::phase_delay $frequencies $phases 5e5]
  near $delay 19.97e-9 0.05e-9
} -result 1

test two-poles-known "poles at 3 and 60 MHz come back from their delay and 90 degree frequency" -body {
  lassign [model::two_poles [expr {1/(2*$pi*3e6) + 1/(2*$pi*60e6)}] [expr {sqrt(3e6*60e6)}]] low high
  list [near $low 3e6 1] [near $high 60e6 1]
} -result {1 1}

test two-poles-complex "a response too fast for its delay has complex poles and fails" -body {
  model::two_poles 1e-9 1e8
} -returnCodes error -match glob -result "*complex poles*"

# A step whose half time was made with a 10 V/us limit gives that limit back, and a step
# faster than the poles alone gives none.
test slew-known "the slew limit of a known step comes back" -body {
  set curve {0 6}
  set made [model::half_time $curve 3.5e6 55e6 10e6 -0.1 0.1]
  set found [model::fit_slew $curve 3.5e6 55e6 -0.1 0.1 $made]
  list [expr {abs($found/10e6 - 1) < 0.02}] [model::fit_slew $curve 3.5e6 55e6 -0.1 0.1 1e-9]
} -result {1 1e12}

# Offsets made from Rv = 10 kohm, I0 = 6.4 uA and Id = 30 nA
test rectifier-known "Rv, I0 and Id of a known rectifier" -body {
  set currents {}
  set offsets {}
  for {set i -160} {$i <= 160} {incr i} {
    set current [expr {$i*0.1e-6}]
    lappend currents $current
    lappend offsets [expr {10e3*(6.4e-6 - 60e-9 + sqrt($current*$current + 4*30e-9*30e-9))}]
  }
  lassign [model::rectifier_fit $currents $offsets] rv i0 id
  list [near $rv 10e3 10] [near $i0 6.4e-6 0.01e-6] [near $id 30e-9 3e-9]
} -result {1 1 1}

test rectifier-falling "an offset that falls with the current fails" -body {
  set currents {}
  set offsets {}
  for {set i -160} {$i <= 160} {incr i} {
    lappend currents [expr {$i*0.1e-6}]
    lappend offsets [expr {0.1 - 1e4*abs($i*0.1e-6)}]
  }
  model::rectifier_fit $currents $offsets
} -returnCodes error -result "the offset does not grow with the input current"

# LOGS
test printed-once "a printed figure is read once, and missing, repeated or nan ones fail" -body {
  set figures [model::printed "a = 1.5\nb = 2\nb = 3\nc = nan\n"]
  list [model::printed_value $figures a] [catch {model::printed_value $figures b}] \
       [catch {model::printed_value $figures c}] [catch {model::printed_value $figures d}]
} -result {1.5 1 1 1}

test log-errors "error lines and failed measures void a log, plain lines do not" -body {
  list [llength [model::log_errors "Error: no such vector v(x)\nok\n"]] \
       [llength [model::log_errors " meas dc t when v(a)=1 rise=1 failed!\n"]] \
       [llength [model::log_errors "vrep_v = 1.3\nDoing analysis at TEMP = 27\n"]]
} -result {1 1 0}

test parameters-round-trip "parameters written for the model are read back, figures left out" -body {
  set path [file join $scratch round.svh]
  set parameters [dict create RECT_RV_HI 10112.5 dda_fit_residual 1e-4 AVDD 3.3]
  model::spit $path [model::parameter_text $parameters]
  model::read_parameters $path
} -result {RECT_RV_HI 10112.5 AVDD 3.3}

test parameters-not-number "a parameter that is not a number is refused" -body {
  model::parameter_text [dict create FDTA_GM_A NaN]
} -returnCodes error -match glob -result "parameter FDTA_GM_A = NaN is not a number"

# BLOCK RUNS OF THE TWO MODES
set range_log {
Circuit: range trip of the checker core
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vr_pos_v = 9.312e-01
vr_neg_v = -9.208e-01
hyst_pos_mv = 3.41e+01
hyst_neg_mv = 3.59e+01
}

test range-figures "the range deck's trips and the mean of its hysteresis" -body {
  set parameters [model::range_figures $range_log]
  list [near [dict get $parameters RANGE_TRIP_POS] 0.9312 1e-9] \
       [near [dict get $parameters RANGE_TRIP_NEG] 0.9208 1e-9] \
       [near [dict get $parameters RANGE_HYST] 0.035 1e-9]
} -result {1 1 1}

test range-missing "a range log without its negative trip fails" -body {
  model::range_figures [string map {"vr_neg_v = -9.208e-01" ""} $range_log]
} -returnCodes error -result "ngspice printed no vr_neg_v"

test range-hysteresis "a negative hysteresis fails" -body {
  model::range_figures [string map {"hyst_neg_mv = 3.59e+01" "hyst_neg_mv = -2.0"} $range_log]
} -returnCodes error -match glob -result "*hysteresis is negative*"

test selftest-figures "the self-test's shifts at the pins give half of each at vcd" -body {
  set parameters [model::selftest_figures "vt_up_mv = 412.5\nvt_down_mv = -398.0\n"]
  list [near [dict get $parameters SELFTEST_VCD_UP] 0.20625 1e-9] \
       [near [dict get $parameters SELFTEST_VCD_DOWN] 0.199 1e-9]
} -result {1 1}

test selftest-nan "a shift printed as nan fails" -body {
  model::selftest_figures "vt_up_mv = nan\nvt_down_mv = 400\n"
} -returnCodes error -result "vt_up_mv = nan is not a number"

# MODEL IN ICARUS
# With its default parameters, those of tt, the model's edges at 400 mV lie within 10 mV of
# the specified 100 mV, and both signs of the difference give the same edges.
test model-edges "the default model's edges at +-400 mV" -body {
  set folder [file join $scratch defaults]
  file mkdir $folder
  model::spit [file join $folder model_parameters.svh] ""
  set edges [model::edges $folder {0.4 -0.4}]
  lassign [dict get $edges 0.4] upper lower
  set same [expr {[dict get $edges -0.4] eq [dict get $edges 0.4]}]
  list [near $upper 0.1 0.01] [near $lower -0.1 0.01] $same
} -result {1 1 1}

test model-rejects "each bad input makes both alarms unknown with one error, then recovers" -body {
  set folder [file join $scratch rejects]
  file mkdir $folder
  set program [file join $folder rejects.vvp]
  exec iverilog -g2012 -s rejects_tb -o $program [file join $here rejects_tb.sv] \
    [file join $here checker_model.sv] [file join $here .. rtl sequencer.sv]
  set text [exec vvp -n $program]
  list [regexp -all -line {^ERROR:.*bad input} $text] \
       [regexp -all -line {^EPISODE \S+ unknown$} $text] \
       [regexp -all -line {^RECOVERED \S+ yes$} $text] [regexp -line {^DONE} $text]
} -result {7 7 7 1}

# With the default parameters: the self-test passes in 49 edges, a standing decision or code 11
# skips it, a wrong decision in either phase fails it, and code 11 comes and goes with |vd|.
test model-modes "both modes in the default model" -body {
  set folder [file join $scratch modes]
  file mkdir $folder
  model::spit [file join $folder model_parameters.svh] ""
  set modes [model::modes $folder]
  set wakes {}
  foreach name {plain selftest selftest_vd standing_hi standing_lo standing_range
                hi_stuck_low lo_high_in_up lo_stuck_low_in_down range_in_up range_plain} {
    lappend wakes "$name [dict get $modes $name]"
  }
  set steps {}
  foreach name {out_plus back_plus out_minus back_minus edge_of_spec_plus edge_of_spec_minus} {
    lassign [dict get $modes $name] alarms waited
    lappend steps "$name $alarms [expr {$waited >= 0 && $waited <= 500}]"
  }
  join [concat $wakes $steps] "\n"
} -result [join {
  {plain 25 1 0 00 0 0 0 0}
  {selftest 49 1 0 00 1 1 0 0}
  {selftest_vd 49 1 0 00 1 1 0 0}
  {standing_hi 25 1 0 10 0 0 0 0}
  {standing_lo 25 1 0 01 0 0 0 0}
  {standing_range 25 1 0 11 0 0 0 0}
  {hi_stuck_low 40 0 1 00 1 1 0 0}
  {lo_high_in_up 40 0 1 00 1 1 0 0}
  {lo_stuck_low_in_down 34 0 1 00 1 1 0 0}
  {range_in_up 40 0 1 00 1 1 0 0}
  {range_plain 25 1 0 00 0 0 0 0}
  {out_plus 11 1}
  {back_plus 00 1}
  {out_minus 11 1}
  {back_minus 00 1}
  {edge_of_spec_plus 00 1}
  {edge_of_spec_minus 00 1}
} "\n"]

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
