# Alarm counts and decision checks on tables that ngspice writes with wrdata
# (set wr_singlescale, set wr_vecnames): a header of vector names, then one row a time point.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval alarms {
  namespace export read_table column pulses decisions after_ready both

  # Range trip limits at the pins: below the lower one the window law holds, above the upper
  # one the answer is code 11, and a point between them can't be judged.
  variable range_low 0.85
  variable range_high 1.0
}

# READING

proc alarms::read_table {path} {
  set lines [lmap line [split [files::slurp $path] "\n"] {
    if {[string trim $line] eq ""} continue
    set line
  }]
  if {[llength $lines] < 3} {
    error "$path holds [llength $lines] lines, too few for a waveform"
  }
  set names [lmap word [lindex $lines 0] {string tolower $word}]
  if {[lsearch -not -regexp $names {^[a-z(]}] >= 0} {
    error "$path has no header of vector names"
  }
  set rows {}
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    if {[llength $line] != [llength $names]} {
      error "$path line $number has [llength $line] fields for [llength $names] names"
    }
    foreach field $line {
      if {![string is double -strict $field]} {
        error "$path line $number: '$field' is not a number"
      }
    }
    lappend rows $line
  }
  set times [lmap row $rows {lindex $row 0}]
  foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
    if {$later < $earlier} {
      error "$path: time runs backwards at $later"
    }
  }
  return [dict create names $names rows $rows]
}

proc alarms::column {table name} {
  set index [lsearch -exact [dict get $table names] [string tolower $name]]
  if {$index < 0} {
    error "the table has no column $name (it has [join [dict get $table names] {, }])"
  }
  return [lmap row [dict get $table rows] {lindex $row $index}]
}

# Linear interpolation of a column at one time.
proc alarms::value_at {times values time} {
  if {$time < [lindex $times 0] || $time > [lindex $times end]} {
    error "time $time lies outside the run"
  }
  set low 0
  set high [expr {[llength $times] - 1}]
  while {$high - $low > 1} {
    set middle [expr {($low + $high) / 2}]
    if {[lindex $times $middle] <= $time} {set low $middle} else {set high $middle}
  }
  set t0 [lindex $times $low]
  set t1 [lindex $times $high]
  set v0 [lindex $values $low]
  set v1 [lindex $values $high]
  if {$t1 == $t0} {return $v1}
  return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# COUNTS

# Pulses of one logic signal in [from, to): a level already high at from counts as one.
proc alarms::pulses {times values threshold from to} {
  if {$to <= $from} {
    error "empty window $from to $to"
  }
  if {$from < [lindex $times 0] || $to > [lindex $times end]} {
    error "window $from to $to lies outside the run"
  }
  set count 0
  set high [expr {[value_at $times $values $from] > $threshold}]
  incr count $high
  foreach time $times value $values {
    if {$time <= $from || $time >= $to} continue
    set now [expr {$value > $threshold}]
    if {$now && !$high} {incr count}
    set high $now
  }
  return $count
}

# Where the table has ready, it must stay high over the window: alarms that the sequencer
# gates can't show a false alarm, so a count of zero would prove nothing.
proc alarms::gated {table threshold from to} {
  if {[lsearch -exact [dict get $table names] v(ready)] < 0} {
    return
  }
  set times [column $table time]
  set ready [column $table v(ready)]
  if {[value_at $times $ready $from] <= $threshold} {
    error "ready is low at $from, so the alarms are gated"
  }
  foreach time $times value $ready {
    if {$time > $from && $time < $to && $value <= $threshold} {
      error "ready falls at $time, inside the window"
    }
  }
}

# DECISIONS

# Each hold ends at start + k*hold. The alarms are sampled just before the end and compared
# with the window law, taken from the pin voltages at that instant, or with code 11 (both
# alarms) where |vd| is at or beyond the range trip's upper limit. A point within guard of an
# edge, or between the range limits, can't be judged, so it is an error of the bench, not a count.
proc alarms::decisions {table threshold start hold first last guard} {
  variable range_low
  variable range_high
  set times [column $table time]
  set vc [column $table vcpin]
  set vd [column $table vdpin]
  set alarm_hi [column $table v(alarm_hi)]
  set alarm_lo [column $table v(alarm_lo)]
  set errors 0
  set report {}
  for {set k $first} {$k <= $last} {incr k} {
    set time [expr {$start + $k * $hold - 20e-9}]
    set common [value_at $times $vc $time]
    set difference [value_at $times $vd $time]
    set magnitude [expr {abs($difference)}]
    set where "point $k (vc [format %.4f $common], vd [format %.4f $difference])"
    if {$magnitude > $range_low && $magnitude < $range_high} {
      error "$where lies between the range trip's limits, $range_low and $range_high V, where no answer is defined"
    }
    if {$magnitude >= $range_high} {
      set want_hi 1
      set want_lo 1
    } else {
      set edge [expr {0.125 * $magnitude + 0.05}]
      if {abs(abs($common) - $edge) < $guard} {
        error "$where lies within $guard V of an edge"
      }
      set want_hi [expr {$common > $edge}]
      set want_lo [expr {$common < -$edge}]
    }
    set got_hi [expr {[value_at $times $alarm_hi $time] > $threshold}]
    set got_lo [expr {[value_at $times $alarm_lo $time] > $threshold}]
    set wrong [expr {$want_hi != $got_hi || $want_lo != $got_lo}]
    incr errors $wrong
    lappend report [list $k $common $difference $want_hi $want_lo $got_hi $got_lo $wrong]
  }
  return [list $errors $report]
}

# Alarm pulses after each rise of en, until ready rises (or en rises again, or the run ends).
proc alarms::early {table threshold} {
  set times [column $table time]
  set enable [column $table v(en)]
  set ready [column $table v(ready)]
  set starts [crossings $times $enable $threshold]
  if {[llength $starts] == 0} {
    error "en never rises in the run"
  }
  set count 0
  foreach start $starts next [lrange $starts 1 end] {
    set stop [expr {$next eq "" ? [lindex $times end] : $next}]
    set later [lmap time [crossings $times $ready $threshold] {
      if {$time <= $start} continue
      set time
    }]
    if {[llength $later] == 0} {
      error "ready never rises after en at $start"
    }
    set stop [expr {min($stop, [lindex $later 0])}]
    foreach signal {v(alarm_hi) v(alarm_lo)} {
      incr count [pulses $times [column $table $signal] $threshold $start $stop]
    }
  }
  return $count
}

# Alarm pulses from the first rise of ready after from, up to to. An alarm already high
# when ready rises is one pulse. ready must stay high from its rise to the window's end.
proc alarms::after_ready {table threshold from to} {
  set times [column $table time]
  set rises [lmap time [crossings $times [column $table v(ready)] $threshold] {
    if {$time <= $from || $time >= $to} continue
    set time
  }]
  if {[llength $rises] == 0} {
    error "ready never rises between $from and $to"
  }
  set start [expr {[lindex $rises 0] + 1e-12}]
  gated $table $threshold $start $to
  set count 0
  foreach signal {v(alarm_hi) v(alarm_lo)} {
    incr count [pulses $times [column $table $signal] $threshold $start $to]
  }
  return $count
}

# Code 11 pulses in [from, to): instants where alarm_hi and alarm_lo are both high.
proc alarms::both {table threshold from to} {
  set together [lmap high [column $table v(alarm_hi)] low [column $table v(alarm_lo)] {
    expr {min($high, $low)}
  }]
  return [pulses [column $table time] $together $threshold $from $to]
}

# Times of the upward crossings of a level, interpolated.
proc alarms::crossings {times values threshold} {
  set found {}
  set previous_time [lindex $times 0]
  set previous [lindex $values 0]
  foreach time [lrange $times 1 end] value [lrange $values 1 end] {
    if {$previous <= $threshold && $value > $threshold} {
      lappend found [expr {$previous_time + ($time - $previous_time) * ($threshold - $previous) / ($value - $previous)}]
    }
    set previous_time $time
    set previous $value
  }
  return $found
}

# COMMAND LINE
# pulses FILE THRESHOLD NAME FROM TO [NAME FROM TO ...]
# decisions FILE THRESHOLD START HOLD GUARD NAME FIRST LAST [NAME FIRST LAST ...]
# early FILE THRESHOLD NAME
# ready FILE THRESHOLD NAME FROM TO [NAME FROM TO ...]: pulses from the first rise of ready after FROM
# both FILE THRESHOLD NAME FROM TO [NAME FROM TO ...]: code 11 pulses, with or without ready
# Files are read from SIGNOFF_DIR where it is set.

proc alarms::path {name} {
  set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
  return [file join $folder $name]
}

proc alarms::main {arguments} {
  set verb [lindex $arguments 0]
  switch -- $verb {
    pulses {
      lassign $arguments verb file threshold
      set table [read_table [path $file]]
      set times [column $table time]
      set triples [lrange $arguments 3 end]
      if {[llength $triples] == 0 || [llength $triples] % 3} {
        error "pulses takes FILE THRESHOLD, then NAME FROM TO triples"
      }
      foreach {name from to} $triples {
        gated $table $threshold $from $to
        set count 0
        foreach signal {v(alarm_hi) v(alarm_lo)} {
          incr count [pulses $times [column $table $signal] $threshold $from $to]
        }
        puts "$name = $count"
      }
    }
    decisions {
      lassign $arguments verb file threshold start hold guard
      set table [read_table [path $file]]
      set triples [lrange $arguments 6 end]
      if {[llength $triples] == 0 || [llength $triples] % 3} {
        error "decisions takes FILE THRESHOLD START HOLD GUARD, then NAME FIRST LAST triples"
      }
      foreach {name first last} $triples {
        lassign [decisions $table $threshold $start $hold $first $last $guard] errors report
        foreach line $report {
          lassign $line k common difference want_hi want_lo got_hi got_lo wrong
          puts [format "point %2d  vc %+.4f  vd %+.4f  want %d%d  got %d%d%s" \
                  $k $common $difference $want_hi $want_lo $got_hi $got_lo [expr {$wrong ? "  WRONG" : ""}]]
        }
        puts "$name = $errors"
      }
    }
    early {
      lassign $arguments verb file threshold name
      if {$name eq "" || [llength $arguments] != 4} {
        error "early takes FILE THRESHOLD NAME"
      }
      puts "$name = [early [read_table [path $file]] $threshold]"
    }
    ready {
      lassign $arguments verb file threshold
      set table [read_table [path $file]]
      set triples [lrange $arguments 3 end]
      if {[llength $triples] == 0 || [llength $triples] % 3} {
        error "ready takes FILE THRESHOLD, then NAME FROM TO triples"
      }
      foreach {name from to} $triples {
        puts "$name = [after_ready $table $threshold $from $to]"
      }
    }
    both {
      lassign $arguments verb file threshold
      set table [read_table [path $file]]
      set triples [lrange $arguments 3 end]
      if {[llength $triples] == 0 || [llength $triples] % 3} {
        error "both takes FILE THRESHOLD, then NAME FROM TO triples"
      }
      foreach {name from to} $triples {
        puts "$name = [both $table $threshold $from $to]"
      }
    }
    default {
      error "unknown verb '$verb': pulses, decisions, early, ready or both"
    }
  }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {alarms::main $argv} message]} {
    puts stderr "alarms: $message"
    exit 1
  }
}
