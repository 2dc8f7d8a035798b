# Real-number model bench, and the model's long records:
#   tclsh scripts/model.tcl                         the command bench, run by signoff at a corner
#   tclsh scripts/model.tcl plane FOLDER CORNER...  trip boundary over the (v1, v2) plane
#   tclsh scripts/model.tcl sines FOLDER CORNER...  alarm pulses over sines of the difference
# FOLDER is the --out folder of a signoff sim of the model bench.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval model {
  variable root [file dirname [file dirname [file normalize [info script]]]]
  variable pi 3.14159265358979

  # Guard band at the pins for the plane's decisions, as in the function bench
  variable guard 0.015
}

# TABLES

# A table written by ngspice's wrdata with wr_vecnames: a dict of column name -> values.
proc model::read_table {path} {
  if {![file readable $path]} {
    error "no table at $path"
  }
  set stream [open $path r]
  set lines [split [string trim [read $stream]] "\n"]
  close $stream
  set names [regexp -all -inline {\S+} [lindex $lines 0]]
  if {![llength $names] || [llength $lines] < 2} {
    error "the table at $path has no rows"
  }
  set table [dict create]
  foreach name $names {
    dict set table $name {}
  }
  set row 1
  foreach line [lrange $lines 1 end] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $names]} {
      error "row $row of $path has [llength $fields] fields for [llength $names] names"
    }
    foreach name $names field $fields {
      if {![string is double -strict $field] || [string match -nocase *nan* $field]} {
        error "row $row of $path: $field is not a number"
      }
      dict lappend table $name $field
    }
    incr row
  }
  return $table
}

proc model::column {table name} {
  if {![dict exists $table $name]} {
    error "the table has no column $name"
  }
  return [dict get $table $name]
}

# Rows whose x lies within [low, high], as two lists.
proc model::within {xs ys low high} {
  set keptx {}
  set kepty {}
  foreach x $xs y $ys {
    if {$x >= $low && $x <= $high} {
      lappend keptx $x
      lappend kepty $y
    }
  }
  return [list $keptx $kepty]
}

# NUMBERS

# Solution of a square linear system by elimination with partial pivoting.
proc model::solve {matrix vector} {
  set size [llength $vector]
  for {set column 0} {$column < $size} {incr column} {
    set pivot $column
    for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
      if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
        set pivot $row
      }
    }
    if {[lindex $matrix $pivot $column] == 0.0} {
      error "singular system"
    }
    if {$pivot != $column} {
      set swap [lindex $matrix $pivot]
      lset matrix $pivot [lindex $matrix $column]
      lset matrix $column $swap
      set swap [lindex $vector $pivot]
      lset vector $pivot [lindex $vector $column]
      lset vector $column $swap
    }
    for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
      set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
      for {set k $column} {$k < $size} {incr k} {
        lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor*[lindex $matrix $column $k]}]
      }
      lset vector $row [expr {[lindex $vector $row] - $factor*[lindex $vector $column]}]
    }
  }
  set result [lrepeat $size 0.0]
  for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
    set sum [lindex $vector $row]
    for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
      set sum [expr {$sum - [lindex $matrix $row $k]*[lindex $result $k]}]
    }
    lset result $row [expr {$sum / [lindex $matrix $row $row]}]
  }
  return $result
}

# Least-squares polynomial: coefficients c0 .. c_order of y = sum c_n x^n. x is scaled to
# [-1, 1] for the normal equations and the coefficients are scaled back.
proc model::poly_fit {xs ys order} {
  if {[llength $xs] != [llength $ys]} {
    error "[llength $xs] abscissae for [llength $ys] values"
  }
  if {[llength $xs] <= $order} {
    error "[llength $xs] points can't fix a polynomial of order $order"
  }
  set scale 0.0
  foreach x $xs {
    set scale [expr {max($scale, abs($x))}]
  }
  if {$scale == 0.0} {
    error "every abscissa is zero"
  }
  set size [expr {$order + 1}]
  set matrix [lrepeat $size [lrepeat $size 0.0]]
  set vector [lrepeat $size 0.0]
  foreach x $xs y $ys {
    set t [expr {$x / $scale}]
    set powers {}
    set power 1.0
    for {set n 0} {$n <= 2*$order} {incr n} {
      lappend powers $power
      set power [expr {$power * $t}]
    }
    for {set i 0} {$i < $size} {incr i} {
      lset vector $i [expr {[lindex $vector $i] + $y*[lindex $powers $i]}]
      for {set j 0} {$j < $size} {incr j} {
        lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $powers [expr {$i + $j}]]}]
      }
    }
  }
  set scaled [solve $matrix $vector]
  set result {}
  for {set n 0} {$n < $size} {incr n} {
    lappend result [expr {[lindex $scaled $n] / pow($scale, $n)}]
  }
  return $result
}

proc model::poly_value {coefficients x} {
  set value 0.0
  foreach coefficient [lreverse $coefficients] {
    set value [expr {$value*$x + $coefficient}]
  }
  return $value
}

# Largest distance between the points and a polynomial.
proc model::residual {coefficients xs ys} {
  set worst 0.0
  foreach x $xs y $ys {
    set worst [expr {max($worst, abs([poly_value $coefficients $x] - $y))}]
  }
  return $worst
}

# Linear interpolation of y at x, within the range of xs (ascending or descending).
proc model::interpolate {xs ys x} {
  for {set i 1} {$i < [llength $xs]} {incr i} {
    set x0 [lindex $xs [expr {$i - 1}]]
    set x1 [lindex $xs $i]
    if {($x - $x0)*($x - $x1) <= 0 && $x0 != $x1} {
      set y0 [lindex $ys [expr {$i - 1}]]
      set y1 [lindex $ys $i]
      return [expr {$y0 + ($x - $x0)*($y1 - $y0)/($x1 - $x0)}]
    }
  }
  error "$x lies outside the table's range"
}

# First x after start at which ys crosses level in the given direction (rise or fall).
proc model::crossing {xs ys level direction {start -inf}} {
  for {set i 1} {$i < [llength $xs]} {incr i} {
    set x0 [lindex $xs [expr {$i - 1}]]
    if {$x0 < $start} continue
    set y0 [lindex $ys [expr {$i - 1}]]
    set y1 [lindex $ys $i]
    if {($direction eq "rise" && $y0 < $level && $y1 >= $level) ||
        ($direction eq "fall" && $y0 > $level && $y1 <= $level)} {
      set x1 [lindex $xs $i]
      return [expr {$x0 + ($level - $y0)*($x1 - $x0)/($y1 - $y0)}]
    }
  }
  error "no $direction through $level after $start"
}

# Phase of a response at zero frequency: the multiple of pi nearest to its lowest frequency's
proc model::phase_at_zero {phases} {
  variable pi
  return [expr {$pi*round([lindex $phases 0]/$pi)}]
}

# Group delay at a frequency from a continuous phase in radians: the phase lost since zero
# frequency, over the angular frequency.
proc model::phase_delay {frequencies phases frequency} {
  variable pi
  set lost [expr {[phase_at_zero $phases] - [interpolate $frequencies $phases $frequency]}]
  return [expr {$lost / (2*$pi*$frequency)}]
}

# LOGS

# Every "name = number" that ngspice printed, as a dict of name -> list of values.
proc model::printed {text} {
  set result [dict create]
  foreach {whole name value} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $text] {
    dict lappend result $name $value
  }
  return $result
}

proc model::printed_value {figures name} {
  if {![dict exists $figures $name]} {
    error "ngspice printed no $name"
  }
  set values [dict get $figures $name]
  if {[llength $values] != 1} {
    error "ngspice printed $name [llength $values] times"
  }
  set value [lindex $values 0]
  if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
    error "$name = $value is not a number"
  }
  return $value
}

# Lines of an ngspice log that void its results.
proc model::log_errors {text} {
  set pattern {^.*(?:\merror\M|failed!|timestep too small|simulation\(s\) aborted}
  append pattern {|interrupted due to error|no such command|no such vector).*$}
  return [regexp -all -inline -line -nocase $pattern $text]
}

proc model::spit {path text} {
  set stream [open $path w]
  puts -nonewline $stream $text
  close $stream
}

# BLOCK RUNS

# The deck with the corner's header and netlist after its title, and its includes made absolute.
proc model::deck {text header netlist folder} {
  set lines {}
  foreach line [split $text "\n"] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
      set line ".include [file normalize [file join $folder $path]]"
    }
    lappend lines $line
  }
  set title [lindex $lines 0]
  return [join [list $title ".include $header" ".include $netlist" {*}[lrange $lines 1 end]] "\n"]
}

# Runs bench/NAME.sp in the run folder and returns its log. Any error voids the run.
proc model::simulate {name} {
  variable root
  set bench [file join $root bench $name.sp]
  set text [deck [files::slurp $bench] $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) [file dirname $bench]]
  set run [file join $::env(SIGNOFF_DIR) $name.sp]
  spit $run $text
  set log [file join $::env(SIGNOFF_DIR) $name.log]
  set failed [catch {exec ngspice -b $run >$log 2>@1}]
  set output [files::slurp $log]
  set errors [log_errors $output]
  if {$failed || [llength $errors]} {
    puts [join [lrange $errors 0 9] "\n"]
    error "ngspice failed on $name, see $log"
  }
  return $output
}

proc model::table {name} {
  return [read_table [file join $::env(SIGNOFF_DIR) $name]]
}

# DIVIDER
proc model::divider {} {
  simulate model_divider
  set common [table divider_cm.txt]
  set difference [table divider_dm.txt]
  lassign [poly_fit [column $common vc_pin] [column $common x] 1] cm_offset cm_gain
  lassign [poly_fit [column $difference vd_pin] [column $difference u] 1] diff_offset diff_gain
  set common_ac [table divider_cm_ac.txt]
  set difference_ac [table divider_dm_ac.txt]
  set cm_tau [phase_delay [column $common_ac frequency] [column $common_ac cm_phase] 5e5]
  set diff_tau [phase_delay [column $difference_ac frequency] [column $difference_ac dm_phase] 5e5]
  return [dict create \
            DIV_CM_GAIN $cm_gain DIV_CM_OFFSET $cm_offset DIV_CM_TAU $cm_tau \
            DIV_DIFF_GAIN $diff_gain DIV_DIFF_OFFSET $diff_offset DIV_DIFF_TAU $diff_tau]
}

# The two real poles, in Hz, of a response with the given low-frequency group delay that
# lags by 90 degrees at the given frequency: p1 p2 = w90^2 and 1/p1 + 1/p2 = delay.
proc model::two_poles {delay quarter} {
  variable pi
  set product [expr {pow(2*$pi*$quarter, 2)}]
  set sum [expr {$delay*$product}]
  set discriminant [expr {$sum*$sum - 4*$product}]
  if {$discriminant < 0} {
    error [format "the DDA's closed loop has complex poles (group delay %.1f ns, -90 degrees\
      at %.2f MHz), which the model does not take" [expr {$delay*1e9}] [expr {$quarter/1e6}]]
  }
  set root [expr {sqrt($discriminant)}]
  return [list [expr {($sum - $root)/(4*$pi)}] [expr {($sum + $root)/(4*$pi)}]]
}

# Time for the model's DDA to cover half of a step of x from one level to another, with the
# dominant pole's state slew-limited, in steps of 0.25 ns.
proc model::half_time {coefficients pole_1 pole_2 slew from to} {
  variable pi
  set step 0.25e-9
  set lag_1 [expr {1 - exp(-$step*2*$pi*$pole_1)}]
  set lag_2 [expr {1 - exp(-$step*2*$pi*$pole_2)}]
  set first [poly_value $coefficients $from]
  set target [poly_value $coefficients $to]
  set level [expr {($first + $target)/2}]
  set output $first
  for {set count 1} {$count <= 40000} {incr count} {
    set change [expr {($target - $first)*$lag_1}]
    set first [expr {$first + max(-$slew*$step, min($slew*$step, $change))}]
    set output [expr {$output + ($first - $output)*$lag_2}]
    if {($target - $level)*($output - $level) >= 0} {
      return [expr {$count*$step}]
    }
  }
  error "the model's DDA does not reach half of its step in 10 us"
}

# Slew limit, in V/s at vw, for which the model's half time matches the block's. A block faster
# than the poles alone gives no limit (1e12 V/s).
proc model::fit_slew {coefficients pole_1 pole_2 from to measured} {
  if {[half_time $coefficients $pole_1 $pole_2 1e12 $from $to] >= $measured} {
    return 1e12
  }
  set low 1e5
  set high 1e9
  if {[half_time $coefficients $pole_1 $pole_2 $low $from $to] < $measured} {
    error "the block's step is slower than a slew of 0.1 V/us would make it"
  }
  for {set count 0} {$count < 30} {incr count} {
    set middle [expr {sqrt($low*$high)}]
    if {[half_time $coefficients $pole_1 $pole_2 $middle $from $to] > $measured} {
      set low $middle
    } else {
      set high $middle
    }
  }
  return [expr {sqrt($low*$high)}]
}

# DDA
# vw against x is a polynomial of order 7 over the sweep, since the closed-loop gain rises by
# up to 11 percent toward vw = +-0.6 V. The two real poles are those with the response's group
# delay at 100 kHz and its -90 degree frequency.
proc model::dda {} {
  variable pi
  simulate model_dda
  set static [table dda_dc.txt]
  set x [column $static v-sweep]
  set vw [column $static vw_rel]
  set vw_fit [poly_fit $x $vw 7]
  set fit_error [residual $vw_fit $x $vw]
  if {$fit_error > 1e-3} {
    error "vw departs from its fitted curve by [format %.2f [expr {$fit_error*1e3}]] mV"
  }
  lassign [within $x [column $static vo_rel] -0.05 0.05] near_x near_vo
  lassign [poly_fit $near_x $near_vo 1] vo_offset vo_gain
  lassign [within $x [column $static v(vrep)] -0.1 0.1] near_x near_vrep
  lassign [poly_fit $near_x $near_vrep 1] vrep_at_zero vrep_slope
  set range 0.0
  foreach value $x {
    set range [expr {max($range, abs($value))}]
  }

  set small [table dda_ac.txt]
  set frequencies [column $small frequency]
  set phases [column $small vw_phase]
  set delay [phase_delay $frequencies $phases 1e5]
  set zero [phase_at_zero $phases]
  set shifted [lmap phase $phases {expr {$phase - $zero}}]
  lassign [two_poles $delay [crossing $frequencies $shifted [expr {-$pi/2}] fall]] pole_1 pole_2

  # The slew limit of the dominant pole that gives the block's own 50 % time on its steps
  set steps [table dda_step.txt]
  set times [column $steps time]
  set levels [column $steps vw_rel]
  set slews {}
  foreach {start from to direction} {2.0005e-6 -0.1 0.1 rise 3.0005e-6 0.1 -0.1 fall} {
    set before [interpolate $times $levels [expr {$start - 1e-9}]]
    set after [interpolate $times $levels [expr {$start + 0.95e-6}]]
    set middle [crossing $times $levels [expr {($before + $after)/2}] $direction $start]
    lappend slews [fit_slew $vw_fit $pole_1 $pole_2 $from $to [expr {$middle - $start}]]
  }
  lassign $slews slew_up slew_down

  set result [dict create DDA_X_RANGE $range]
  foreach n {0 1 2 3 4 5 6 7} coefficient $vw_fit {
    dict set result DDA_VW_C$n $coefficient
  }
  return [dict merge $result [dict create \
            DDA_VO_OFFSET $vo_offset DDA_VO_GAIN $vo_gain \
            DDA_VREP $vrep_at_zero DDA_VREP_SLOPE $vrep_slope \
            DDA_POLE_1 $pole_1 DDA_POLE_2 $pole_2 \
            DDA_SLEW_UP $slew_up DDA_SLEW_DOWN $slew_down \
            dda_fit_residual $fit_error]]
}

# FDTA
# Each stage's output pair is split into its differential part Io = (ip - in)/2, a line in
# v1d - v2d over +-0.32 V (0.8 V at the pins), and its common part (ip + in)/2.
proc model::fdta {} {
  simulate model_fdta
  set static [table fdta_dc.txt]
  set u [column $static v-sweep]
  set result [dict create]
  foreach stage {a b} {
    set positive [column $static i(vout_${stage}p)]
    set negative [column $static i(vout_${stage}n)]
    set differential [lmap p $positive n $negative {expr {($p - $n)/2}}]
    set common [lmap p $positive n $negative {expr {($p + $n)/2}}]
    lassign [within $u $differential -0.32 0.32] kept_u kept_io
    lassign [poly_fit $kept_u $kept_io 1] offset gm
    lassign [within $u $common -0.32 0.32] kept_u kept_common
    set mean [expr {[tcl::mathop::+ {*}$kept_common]/[llength $kept_common]}]
    set stage_name [string toupper $stage]
    dict set result FDTA_GM_$stage_name $gm
    dict set result FDTA_OFFSET_$stage_name $offset
    dict set result FDTA_COMMON_$stage_name $mean
    set worst [residual [list $offset $gm] $kept_u $kept_io]
    dict set result fdta_linearity_$stage [expr {$worst/($gm*0.32)}]
  }
  set small [table fdta_ac.txt]
  set frequencies [column $small frequency]
  set delay_a [phase_delay $frequencies [column $small a_phase] 5e5]
  set delay_b [phase_delay $frequencies [column $small b_phase] 5e5]
  dict set result FDTA_TAU [expr {($delay_a + $delay_b)/2}]
  return $result
}

# RECTIFIER
# Each half is a line in |i| from 2 to 14 uA. Its value at i = 0 over Rv is I0, and the amount
# by which the line's intercept falls short of it is the dead zone, 2 Id Rv. Returns Rv, I0, Id
# and the largest distance from the line.
proc model::rectifier_fit {currents offsets} {
  set at_zero [interpolate $currents $offsets 0.0]
  set magnitudes [lmap i $currents {expr {abs($i)}}]
  lassign [within $magnitudes $offsets 2e-6 14e-6] kept_i kept_offset
  lassign [poly_fit $kept_i $kept_offset 1] intercept rv
  if {$rv <= 0} {
    error "the offset does not grow with the input current"
  }
  return [list $rv [expr {$at_zero/$rv}] [expr {($at_zero - $intercept)/(2*$rv)}] \
            [residual [list $intercept $rv] $kept_i $kept_offset]]
}

proc model::rectifier {} {
  simulate model_rectifier
  set static [table rectifier_dc.txt]
  set currents [lmap i [column $static v-sweep] {expr {$i*1e-6}}]
  set result [dict create]
  set standby {}
  foreach half {hi lo} {
    lassign [rectifier_fit $currents [column $static offset_$half]] rv i0 id worst
    if {$worst > 1e-3} {
      error "the $half half departs from its line by [format %.2f [expr {$worst*1e3}]] mV"
    }
    set name [string toupper $half]
    dict set result RECT_RV_$name $rv
    dict set result RECT_I0_$name $i0
    dict set result rect_fit_residual_$half $worst
    lappend standby $id
  }
  set id [expr {([lindex $standby 0] + [lindex $standby 1])/2}]
  if {$id < 0} {
    error [format "the rectifier's lines lie above their value at zero input (Id %.1f nA),\
      which a dead zone can't give" [expr {$id*1e9}]]
  }
  dict set result RECT_STANDBY $id

  set small [table rectifier_ac.txt]
  set frequencies [column $small frequency]
  dict set result RECT_TAU_HI [phase_delay $frequencies [column $small hi_phase] 5e5]
  dict set result RECT_TAU_LO [phase_delay $frequencies [column $small lo_phase] 5e5]
  return $result
}

# WINDOW
# Trips against the load-gate offset are kept as the table of the block run, every 25 mV.
# Delays run from the middle of vw's 1 ns edge at 1 us (assert) and 2 us (release) to the
# level shifter's output at dvdd/2.
proc model::window {} {
  set output [simulate model_window]
  set figures [printed $output]
  set result [dict create WIN_VREP [printed_value $figures vrep_v] WIN_DELTA_STEP 0.025]

  foreach half {hi lo} {
    set deltas {}
    set trips {}
    set pattern "^trip_$half\\s+(\\S+)\\s+(\\S+)\\s*$"
    foreach {whole delta trip} [regexp -all -inline -line $pattern $output] {
      if {![string is double -strict $trip]} {
        error "trip_$half at delta $delta: $trip is not a number"
      }
      lappend deltas $delta
      lappend trips $trip
    }
    if {[llength $deltas] != 13} {
      error "[llength $deltas] trip points of inv_$half, not 13"
    }
    set name [string toupper $half]
    set index 0
    foreach delta $deltas trip $trips {
      if {abs($delta - 0.025*$index) > 1e-9} {
        error "inv_$half's trip $index lies at delta $delta, not [expr {0.025*$index}]"
      }
      dict set result WIN_${name}_TRIP_$index $trip
      incr index
    }
    lassign [within $deltas $trips 0.05 0.2] kept_delta kept_trip
    dict set result window_k_$half [expr {abs([lindex [poly_fit $kept_delta $kept_trip 1] 1])}]
  }

  if {![info exists ::env(SIGNOFF_DVDD)]} {
    error "SIGNOFF_DVDD is not set"
  }
  set half_dvdd [expr {$::env(SIGNOFF_DVDD)/2.0}]
  set half_avdd [expr {$::env(SIGNOFF_VDD)/2.0}]
  set shifter 0.0
  foreach {case delta} {NEAR 0.05 FAR 0.175} {
    dict set result WIN_DELTA_$case $delta
    foreach half {hi lo} {
      set steps [table delay_${half}_$delta.txt]
      set times [column $steps time]
      set out [column $steps v($half)]
      set out_hv [column $steps v(${half}_hv)]
      set name [string toupper $half]
      foreach {edge start direction} {ASSERT 1e-6 rise RELEASE 2e-6 fall} {
        set middle [expr {$start + 0.5e-9}]
        set arrival [crossing $times $out $half_dvdd $direction $start]
        dict set result WIN_${name}_${edge}_$case [expr {$arrival - $middle}]
        set leaving [crossing $times $out_hv $half_avdd $direction $start]
        set shifter [expr {max($shifter, $arrival - $leaving)}]
      }
    }
  }
  dict set result lshift_delay $shifter
  return $result
}

# RANGE ALARM
# The trips are those of |vd| at the pins on its way out. The negative side may be printed
# with its sign, and the model takes its size. The hysteresis is the mean of the two sides.
proc model::range_figures {text} {
  set figures [printed $text]
  foreach name {vr_pos_v vr_neg_v hyst_pos_mv hyst_neg_mv} {
    set value($name) [printed_value $figures $name]
  }
  set result [dict create RANGE_TRIP_POS $value(vr_pos_v) RANGE_TRIP_NEG [expr {abs($value(vr_neg_v))}] \
                RANGE_HYST [expr {($value(hyst_pos_mv) + $value(hyst_neg_mv))/2e3}]]
  foreach name {RANGE_TRIP_POS RANGE_TRIP_NEG} {
    if {[dict get $result $name] <= 0.0} {
      error "the range trip $name is [dict get $result $name] V"
    }
  }
  if {$value(hyst_pos_mv) < 0.0 || $value(hyst_neg_mv) < 0.0} {
    error "the range comparator's hysteresis is negative ($value(hyst_pos_mv) mV and\
      $value(hyst_neg_mv) mV)"
  }
  return $result
}

proc model::range {} {
  return [range_figures [simulate range_trip]]
}

# SELF-TEST
# The shifts are printed at the pins, and vcd moves by half of each.
proc model::selftest_figures {text} {
  set figures [printed $text]
  set result [dict create]
  foreach {name parameter} {vt_up_mv SELFTEST_VCD_UP vt_down_mv SELFTEST_VCD_DOWN} {
    set shift [expr {abs([printed_value $figures $name])}]
    if {$shift == 0.0} {
      error "the self-test does not move the common mode ($name = 0)"
    }
    dict set result $parameter [expr {$shift/2e3}]
  }
  return $result
}

proc model::selftest {} {
  return [selftest_figures [simulate selftest_block]]
}

# MODEL IN ICARUS

# The parameters of the model as a list of named values for its instance.
proc model::parameter_text {parameters} {
  set lines {}
  dict for {name value} $parameters {
    if {![regexp {^[A-Z][A-Z0-9_]*$} $name]} continue
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
      error "parameter $name = $value is not a number"
    }
    lappend lines "  .$name\([format %.10g $value]\)"
  }
  return "[join $lines ",\n"]\n"
}

# The parameters of a written file, as a dict.
proc model::read_parameters {path} {
  set result [dict create]
  set pattern {^\s*\.([A-Z0-9_]+)\(([^)]*)\),?\s*$}
  foreach {whole name value} [regexp -all -inline -line $pattern [files::slurp $path]] {
    if {![string is double -strict $value]} {
      error "parameter $name = $value in $path is not a number"
    }
    dict set result $name $value
  }
  if {![dict size $result]} {
    error "no parameters in $path"
  }
  return $result
}

# Compiles a bench of model/ with the parameters in folder, runs it with its plusargs, and
# returns its output. A bench's FAIL line or the model's error voids the run.
proc model::icarus {bench folder args} {
  variable root
  set program [file join $folder $bench.vvp]
  set sources [list [file join $root model $bench.sv] [file join $root model checker_model.sv] \
                 [file join $root rtl sequencer.sv]]
  if {[catch {exec iverilog -g2012 -s $bench -I $folder -o $program {*}$sources 2>@1} output]} {
    puts $output
    error "iverilog failed on $bench"
  }
  set log [file join $folder $bench.log]
  if {[catch {exec vvp -n $program {*}$args >$log 2>@1} message]} {
    puts $message
    error "vvp failed on $bench, see $log"
  }
  set text [files::slurp $log]
  set faults [regexp -all -inline -line {^(FAIL|ERROR|FATAL).*$} $text]
  if {[llength $faults]} {
    puts [join [lrange $faults 0 9] "\n"]
    error "the model failed in $bench, see $log"
  }
  if {![regexp -line {^DONE} $text]} {
    error "$bench did not finish, see $log"
  }
  return $text
}

# Both edges at each difference: a dict of vd as given -> {upper lower}, in V of vc.
proc model::edges {folder differences} {
  set cases [file join $folder edges_cases.txt]
  spit $cases "[join $differences \n]\n"
  set text [icarus edges_tb $folder +cases=$cases]
  set found [regexp -all -inline -line {^EDGES (\S+) (\S+) (\S+)$} $text]
  if {[llength $found] != 4*[llength $differences]} {
    error "the model gave edges at [expr {[llength $found]/4}] of [llength $differences] differences"
  }
  set result [dict create]
  foreach vd $differences {whole printed upper lower} $found {
    if {abs($printed - $vd) > 1e-6} {
      error "the model's edges came for vd $printed in place of $vd"
    }
    foreach value [list $upper $lower] {
      if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        error "the model gave no edge at vd $vd"
      }
    }
    dict set result $vd [list $upper $lower]
  }
  return $result
}

# Wakes with and without the self-test, forced failures and code 11: a dict of case name ->
# {edges ready test_fail alarms up down both leak} for the wakes, name -> {alarms ns} for the
# range steps, and phases -> {hi_ns lo_ns quiet_ns}.
proc model::modes {folder} {
  set text [icarus modes_tb $folder]
  set result [dict create]
  set pattern {^WAKE (\S+) edges (\d+) ready (\S) test_fail (\S) alarms (\S+) up (\S) down (\S) both (\S) leak (\S)$}
  foreach {whole name edges ready fail alarms up down both leak} [regexp -all -inline -line $pattern $text] {
    dict set result $name [list $edges $ready $fail $alarms $up $down $both $leak]
  }
  foreach {whole name alarms waited} [regexp -all -inline -line {^RANGE (\S+) alarms (\S+) after (\S+) ns$} $text] {
    dict set result $name [list $alarms $waited]
  }
  set pattern {^PHASES hi (\S+) ns after test_up, lo (\S+) ns after test_down, both low (\S+) ns after it$}
  if {![regexp -line $pattern $text -> hi lo quiet]} {
    error "the modes bench printed no phase timing"
  }
  dict set result phases [list $hi $lo $quiet]
  if {[dict size $result] != 18} {
    error "the modes bench gave [dict size $result] of 18 cases"
  }
  return $result
}

# WHOLE CIRCUIT
# Both edges at +400 mV and -400 mV at the pins: a list of {sign side vth_mv vd_mv}.
proc model::transistors {} {
  set figures [printed [simulate model_threshold]]
  set edges {}
  foreach {tag sign} {plus 1 minus -1} {
    foreach side {hi lo} {
      lappend edges [list $sign $side [printed_value $figures vth_${side}_${tag}_mv] \
                       [printed_value $figures vd_${side}_${tag}_mv]]
    }
  }
  return $edges
}

# FIGURES

# Name, parameter, scale and unit of each parameter printed by the bench
proc model::printed_parameters {} {
  return {
    block_divider_cm_gain          DIV_CM_GAIN         1    {}
    block_divider_diff_gain        DIV_DIFF_GAIN       1    {}
    block_divider_cm_tau_ns        DIV_CM_TAU          1e9  ns
    block_divider_diff_tau_ns      DIV_DIFF_TAU        1e9  ns
    block_dda_vw_gain              DDA_VW_C1           1    {}
    block_dda_vw_offset_mv         DDA_VW_C0           1e3  mV
    block_dda_vo_gain              DDA_VO_GAIN         1    {}
    block_dda_vo_offset_mv         DDA_VO_OFFSET       1e3  mV
    block_dda_vrep_v               DDA_VREP            1    V
    block_dda_vrep_slope           DDA_VREP_SLOPE      1    {}
    block_dda_pole_1_mhz           DDA_POLE_1          1e-6 MHz
    block_dda_pole_2_mhz           DDA_POLE_2          1e-6 MHz
    block_dda_slew_up_v_us         DDA_SLEW_UP         1e-6 V/us
    block_dda_slew_down_v_us       DDA_SLEW_DOWN       1e-6 V/us
    block_dda_fit_residual_mv      dda_fit_residual    1e3  mV
    block_fdta_gm_a_us             FDTA_GM_A           1e6  uS
    block_fdta_gm_b_us             FDTA_GM_B           1e6  uS
    block_fdta_offset_a_na         FDTA_OFFSET_A       1e9  nA
    block_fdta_offset_b_na         FDTA_OFFSET_B       1e9  nA
    block_fdta_common_a_na         FDTA_COMMON_A       1e9  nA
    block_fdta_common_b_na         FDTA_COMMON_B       1e9  nA
    block_fdta_linearity_a_pct     fdta_linearity_a    1e2  %
    block_fdta_tau_ns              FDTA_TAU            1e9  ns
    block_rect_rv_hi_kohm          RECT_RV_HI          1e-3 kohm
    block_rect_rv_lo_kohm          RECT_RV_LO          1e-3 kohm
    block_rect_i0_hi_ua            RECT_I0_HI          1e6  uA
    block_rect_i0_lo_ua            RECT_I0_LO          1e6  uA
    block_rect_standby_na          RECT_STANDBY        1e9  nA
    block_rect_fit_residual_hi_mv  rect_fit_residual_hi 1e3 mV
    block_rect_tau_hi_ns           RECT_TAU_HI         1e9  ns
    block_rect_tau_lo_ns           RECT_TAU_LO         1e9  ns
    block_window_vrep_v            WIN_VREP            1    V
    block_window_k_hi              window_k_hi         1    {}
    block_window_k_lo              window_k_lo         1    {}
    block_window_hi_assert_near_ns  WIN_HI_ASSERT_NEAR  1e9 ns
    block_window_hi_assert_far_ns   WIN_HI_ASSERT_FAR   1e9 ns
    block_window_hi_release_near_ns WIN_HI_RELEASE_NEAR 1e9 ns
    block_window_hi_release_far_ns  WIN_HI_RELEASE_FAR  1e9 ns
    block_window_lo_assert_near_ns  WIN_LO_ASSERT_NEAR  1e9 ns
    block_window_lo_assert_far_ns   WIN_LO_ASSERT_FAR   1e9 ns
    block_window_lo_release_near_ns WIN_LO_RELEASE_NEAR 1e9 ns
    block_window_lo_release_far_ns  WIN_LO_RELEASE_FAR  1e9 ns
    block_lshift_delay_ns          lshift_delay        1e9  ns
    block_range_trip_pos_v         RANGE_TRIP_POS      1    V
    block_range_trip_neg_v         RANGE_TRIP_NEG      1    V
    block_range_hyst_mv            RANGE_HYST          1e3  mV
    block_selftest_vcd_up_mv       SELFTEST_VCD_UP     1e3  mV
    block_selftest_vcd_down_mv     SELFTEST_VCD_DOWN   1e3  mV
  }
}

# MAIN: THE COMMAND BENCH
proc model::bench {} {
  foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_DVDD} {
    if {![info exists ::env($name)]} {
      error "$name is not set"
    }
  }
  set folder $::env(SIGNOFF_DIR)
  set started [clock milliseconds]
  cd $folder

  # BLOCK RUNS
  set parameters [dict create AVDD $::env(SIGNOFF_VDD)]
  foreach block {divider dda fdta rectifier window range selftest} {
    set parameters [dict merge $parameters [$block]]
  }
  spit [file join $folder model_parameters.svh] [parameter_text $parameters]
  foreach {figure name scale unit} [printed_parameters] {
    if {![dict exists $parameters $name]} {
      error "no parameter $name"
    }
    puts "$figure = [format %.6g [expr {[dict get $parameters $name]*$scale}]]"
  }

  # TRANSISTORS AND MODEL
  set edges [transistors]
  set model [edges $folder {0.4 -0.4}]
  set worst 0.0
  foreach edge $edges {
    lassign $edge sign side transistor_mv vd_mv
    lassign [dict get $model [expr {$sign > 0 ? "0.4" : "-0.4"}]] upper lower
    set model_mv [expr {1e3*($side eq "hi" ? $upper : $lower)}]
    set suffix [expr {$sign > 0 ? "" : "_reversed"}]
    puts "model_vth_${side}${suffix}_mv = [format %.4f $model_mv]"
    puts "transistor_vth_${side}${suffix}_mv = [format %.4f $transistor_mv]"
    if {abs(abs($vd_mv) - 400.0) > 0.1} {
      error "the whole-circuit edge stood at $vd_mv mV of difference, not 400"
    }
    set worst [expr {max($worst, abs($model_mv - $transistor_mv))}]
  }
  puts "threshold_error_mv = [format %.4f $worst]"

  # BOTH MODES AT THE CORNER
  # A time that did not come is left unprinted, so that a row on it fails.
  set modes [modes $folder]
  lassign [dict get $modes selftest] edges ready failed
  puts "model_selftest_failed = $failed"
  if {$ready} {
    puts "model_selftest_wake_edges = $edges"
  }
  foreach figure {model_selftest_hi_ns model_selftest_lo_ns model_selftest_quiet_ns} \
          value [dict get $modes phases] {
    if {$value >= 0} {
      puts "$figure = $value"
    }
  }
  foreach {figure name} {model_range_on_ns out_plus model_range_off_ns back_plus} {
    set waited [lindex [dict get $modes $name] 1]
    if {$waited >= 0} {
      puts "$figure = $waited"
    }
  }
  puts "bench_seconds = [format %.1f [expr {([clock milliseconds] - $started)/1000.0}]]"
}

# PLANE
# For each corner's parameters: both edges at every 20 mV of vd up to 0.8 V, and the decisions
# on a grid of (vd, vc) judged against the specified law outside the guard band.
proc model::law {vd} {
  return [expr {0.125*abs($vd) + 0.05}]
}

proc model::corners {folder names} {
  if {![llength $names]} {
    error "no corner named"
  }
  set result {}
  foreach name $names {
    set path [file join $folder spec model $name]
    if {![file readable [file join $path model_parameters.svh]]} {
      error "no model parameters for $name in $folder; run the model bench there first"
    }
    lappend result $name $path
  }
  return $result
}

# Copy of the parameters with a coarser time step, for the long static runs
proc model::coarse {corner_folder work} {
  file mkdir $work
  set parameters [read_parameters [file join $corner_folder model_parameters.svh]]
  dict set parameters STEP_NS 2.0
  spit [file join $work model_parameters.svh] [parameter_text $parameters]
}

proc model::plane {folder args} {
  variable guard
  set total 0
  foreach {corner path} [corners $folder $args] {
    set work [file join $folder plane $corner]
    coarse $path $work

    # BOUNDARY
    set differences {}
    for {set step -40} {$step <= 40} {incr step} {
      lappend differences [format %.2f [expr {$step*0.02}]]
    }
    set edges [edges $work $differences]
    set lines [list "# vd_v vth_hi_v vth_lo_v law_v v1_hi_v v2_hi_v v1_lo_v v2_lo_v (vref = 1.65 V)"]
    dict for {vd pair} $edges {
      lassign $pair upper lower
      lappend lines [format "%.2f %.6f %.6f %.6f %.6f %.6f %.6f %.6f" $vd $upper $lower [law $vd] \
                       [expr {1.65 + $upper + $vd/2}] [expr {1.65 + $upper - $vd/2}] \
                       [expr {1.65 + $lower + $vd/2}] [expr {1.65 + $lower - $vd/2}]]
    }
    spit [file join $folder plane_$corner.txt] "[join $lines \n]\n"

    # DECISIONS
    set points {}
    for {set row -16} {$row <= 16} {incr row} {
      for {set column -60} {$column <= 60} {incr column} {
        lappend points "[format %.2f [expr {$row*0.05}]] [format %.3f [expr {$column*0.005}]]"
      }
    }
    set list [file join $work points.txt]
    spit $list "[join $points \n]\n"
    set text [icarus decisions_tb $work +points=$list]
    set judged 0
    set wrong {}
    set found [regexp -all -inline -line {^DECISION (\S+) (\S+) (\S+) (\S+)$} $text]
    if {[llength $found] != 5*[llength $points]} {
      error "the model decided [expr {[llength $found]/5}] of [llength $points] points at $corner"
    }
    foreach {whole vd vc high low} $found {
      set width [law $vd]
      if {abs(abs($vc) - $width) < $guard} continue
      incr judged
      set want_high [expr {$vc > $width}]
      set want_low [expr {$vc < -$width}]
      if {$high ne $want_high || $low ne $want_low} {
        lappend wrong "$vd $vc $high $low"
      }
    }
    if {$judged == 0} {
      error "no decision was judged at $corner"
    }
    set header "# vd_v vc_v alarm_hi alarm_lo"
    spit [file join $folder plane_${corner}_wrong.txt] "[join [list $header {*}$wrong] \n]\n"
    set worst 0.0
    dict for {vd pair} $edges {
      lassign $pair upper lower
      set worst [expr {max($worst, abs($upper - [law $vd]), abs(-$lower - [law $vd]))}]
    }
    puts [format "plane %s: %d of %d decisions disagree with the law beyond %.0f mV;\
      edges within %.1f mV of the law" $corner [llength $wrong] $judged [expr {$guard*1e3}] \
      [expr {$worst*1e3}]]
    incr total [llength $wrong]
  }
  puts "plane_disagreements = $total"
}

# SINES
proc model::sines {folder args} {
  set total 0
  foreach {corner path} [corners $folder $args] {
    set work [file join $folder sines $corner]
    file mkdir $work
    file copy -force [file join $path model_parameters.svh] $work
    set list [file join $work frequencies.txt]
    spit $list "500e3\n1e6\n1.5e6\n2e6\n"
    set text [icarus sines_tb $work +frequencies=$list]
    set found 0
    set lines [list "# frequency_hz pulses_vc_0 pulses_vc_plus_0.2vd pulses_vc_minus_0.2vd"]
    set pattern {^SINE (\S+) (\d+) (\d+) (\d+)$}
    foreach {whole frequency zero above below} [regexp -all -inline -line $pattern $text] {
      puts [format "sines %s %.1f MHz: %d pulses at vc = 0, %d at vc = +0.2 vd, %d at vc = -0.2 vd" \
              $corner [expr {$frequency/1e6}] $zero $above $below]
      lappend lines "$frequency $zero $above $below"
      incr total [expr {$zero + $above + $below}]
      incr found
    }
    if {$found != 4} {
      error "$found of 4 sines ran at $corner"
    }
    spit [file join $folder sines_$corner.txt] "[join $lines \n]\n"
  }
  puts "sine_pulses = $total"
}

proc model::main {args} {
  switch -- [lindex $args 0] {
    "" { bench }
    plane { plane {*}[lrange $args 1 end] }
    sines { sines {*}[lrange $args 1 end] }
    default { error "unknown command [lindex $args 0]" }
  }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {model::main {*}$argv} message]} {
    puts stderr "model: $message"
    exit 1
  }
}
