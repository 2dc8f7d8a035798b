# Icarus benches of the sequencer: tclsh scripts/logic.tcl sequencer|reset ?model?

namespace eval logic {
  variable root [file dirname [file dirname [file normalize [info script]]]]
  variable benches {
    sequencer {top sequencer_tb source tests/logic/sequencer_tb.sv figure failures}
    reset     {top reset_tb     source tests/logic/reset_tb.sv     figure unknown_outputs}
  }
}

# Instance name of the sequencer in the model's text, for the benches' probes of its ports
proc logic::instance {text} {
  regsub -all {/\*.*?\*/} $text " " text
  regsub -all -line {//.*$} $text "" text
  set found [regexp -all -inline {\msequencer\s*(?:#\s*\([^;]*?\)\s*)?([A-Za-z_]\w*)\s*\(} $text]
  set names [lsort -unique [lmap {whole name} $found {set name}]]
  if {[llength $names] != 1} {
    error "the model places [llength $names] sequencers, not one"
  }
  return [lindex $names 0]
}

# The bench's own summary line: SUMMARY <bench> <figure> <count> checks <count>
proc logic::summary {text bench figure} {
  set lines [regexp -all -inline -line "^SUMMARY $bench .*$" $text]
  if {[llength $lines] == 0} {
    error "the $bench bench printed no summary"
  }
  if {[llength $lines] > 1} {
    error "the $bench bench printed [llength $lines] summaries"
  }
  if {![regexp "^SUMMARY $bench $figure (\\d+) checks (\\d+)\\s*$" [lindex $lines 0] -> count checks]} {
    error "garbled summary: [lindex $lines 0]"
  }
  if {$checks == 0} {
    error "the $bench bench made no checks"
  }
  return [list $count $checks]
}

proc logic::main {bench {model model/checker_model.sv}} {
  variable root
  variable benches
  if {![dict exists $benches $bench]} {
    error "unknown bench $bench, not one of [dict keys $benches]"
  }
  if {![info exists ::env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
  }
  set folder $::env(SIGNOFF_DIR)
  set top [dict get $benches $bench top]
  set figure [dict get $benches $bench figure]
  set model [file join $root $model]
  set stream [open $model]
  set name [instance [read $stream]]
  close $stream

  # COMPILE
  set program [file join $folder $top.vvp]
  set sources [list [file join $root [dict get $benches $bench source]] $model \
                 [file join $root rtl sequencer.sv]]
  if {[catch {exec iverilog -g2012 -s $top -DSEQUENCER_INSTANCE=$name -o $program {*}$sources 2>@1} output]} {
    puts $output
    error "iverilog failed on the $bench bench"
  }

  # RUN
  set log [file join $folder $top.log]
  if {[catch {exec vvp -n $program >$log 2>@1} message]} {
    puts $message
    error "vvp failed on the $bench bench, see $log"
  }
  set stream [open $log]
  set text [read $stream]
  close $stream

  # Every line that the bench or the model says, with the bench's name in front so that no
  # line can pass for a figure
  foreach line [split $text "\n"] {
    if {[regexp {^(FAIL|UNKNOWN|NOT UNKNOWN|NOTE|reset test void|ERROR|FATAL|WARNING|Warning)} $line]} {
      puts "$bench: $line"
    }
  }
  if {[regexp -line {^(ERROR|FATAL)} $text]} {
    error "the model reported an error in the $bench bench"
  }

  lassign [summary $text $bench $figure] count checks
  puts "$figure = $count"
  puts "checks = $checks"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {logic::main {*}$argv} message]} {
    puts stderr "logic: $message"
    exit 1
  }
}
