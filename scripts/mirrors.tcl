# Bias start-up bench on whatever netlist the run gives: every MOS whose gate is nbias or
# pbias in a block fed by the bias is watched, one device for each drain net. A drawn block's
# extraction names and splits its devices differently from the schematic, so the list is
# taken from the netlist and never written by hand.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval mirrors {
  namespace export subcircuits outputs instances deck
}

# NETLIST READING

# Subcircuits of a SPICE text as a dict: name -> list of device lines, each a list of words.
proc mirrors::subcircuits {text} {
  set lines {}
  foreach line [split $text "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} continue
    if {[string index $line 0] eq "+"} {
      if {![llength $lines]} {
        error "a continuation line comes before any line"
      }
      lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
      lappend lines $line
    }
  }

  set result [dict create]
  set current ""
  foreach line $lines {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    switch -- [lindex $words 0] {
      .subckt {
        if {$current ne ""} {
          error "subcircuit [lindex $words 1] starts inside $current"
        }
        set current [lindex $words 1]
        dict set result $current {}
      }
      .ends {
        if {$current eq ""} {
          error ".ends with no open subcircuit"
        }
        set current ""
      }
      default {
        if {$current ne ""} {
          dict lappend result $current $words
        }
      }
    }
  }
  if {$current ne ""} {
    error "subcircuit $current has no .ends"
  }
  return $result
}

# Instances of a subcircuit's own lines: instance name -> the subcircuit it places.
proc mirrors::instances {lines known} {
  set result [dict create]
  foreach words $lines {
    if {[string index [lindex $words 0] 0] ne "x"} continue
    set cell [lindex [lmap word $words {
      if {[string first = $word] >= 0} break
      set word
    }] end]
    if {$cell in $known} {
      dict set result [lindex $words 0] $cell
    }
  }
  return $result
}

# Mirror outputs of one subcircuit: {instance model drain} for the first device on each output
# net whose gate is one of the bias lines. An extraction may swap drain and source, so an output
# is known by the pair of its channel nets.
proc mirrors::outputs {lines {lines_of_bias {nbias pbias}}} {
  set result {}
  set channels {}
  foreach words $lines {
    set model [lsearch -inline -regexp $words {^sg13_(hv|lv)_(nmos|pmos)$}]
    if {$model eq ""} continue
    if {[lsearch -exact $words $model] != 5} {
      error "device [lindex $words 0] has [expr {[lsearch -exact $words $model] - 1}] nodes, not 4"
    }
    lassign $words name drain gate source
    set channel [lsort [list $drain $source]]
    if {$gate ni $lines_of_bias || $channel in $channels} continue
    lappend channels $channel
    lappend result [list $name $model $drain]
  }
  return $result
}

# RUN DECK

# The deck with its mirror list set to the devices found in the netlist, under the core's
# instance names, and its includes made absolute, with the number of devices.
proc mirrors::deck {deck_text core_text netlist_text header netlist folder} {
  set cells [subcircuits $netlist_text]
  set core [subcircuits $core_text]
  if {![dict exists $core checker_core]} {
    error "the core netlist has no subcircuit checker_core"
  }
  set placed [instances [dict get $core checker_core] [dict keys $cells]]
  if {![dict size $placed]} {
    error "checker_core places none of the netlist's cells"
  }

  set probes {}
  dict for {instance cell} $placed {
    if {$cell eq "bias"} continue
    foreach output [outputs [dict get $cells $cell]] {
      lassign $output name model
      lappend probes "$instance.$name.n$model"
    }
  }
  if {![llength $probes]} {
    error "no device of the netlist has its gate on nbias or pbias"
  }

  set out {}
  set found 0
  foreach line [split $deck_text "\n"] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
      set line ".include [file normalize [file join $folder $path]]"
    } elseif {[regexp {^(\s*)set mirrors = \(} $line -> indent]} {
      set line "${indent}set mirrors = ( [join $probes] )"
      incr found
    }
    lappend out $line
  }
  if {$found != 1} {
    error "the deck sets its mirror list $found times, not once"
  }
  set title [lindex $out 0]
  set body [lrange $out 1 end]
  return [list [join [list $title ".include $header" ".include $netlist" {*}$body] "\n"] [llength $probes]]
}

# MAIN
# Runs as the bench's command from the project's root, with signoff's environment.
proc mirrors::main {deck_path core_path} {
  foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
      error "$name is not set"
    }
  }
  lassign [deck [files::slurp $deck_path] [files::slurp $core_path] [files::slurp $::env(SIGNOFF_NETLIST)] \
              $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) [file dirname [file normalize $deck_path]]] text devices
  set run [file join $::env(SIGNOFF_DIR) bias_startup.sp]
  set stream [open $run w]
  puts $stream $text
  close $stream

  cd $::env(SIGNOFF_DIR)
  set output [files::ngspice $run]
  set figures [regexp -all -line {^t_settle_ns\s*=} $output]
  if {$figures != $devices} {
    error "$figures settling times for $devices devices"
  }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {mirrors::main {*}$argv} message]} {
    puts stderr "mirrors: $message"
    exit 1
  }
}
