# DDA loop opened at vo, where the negative path through fb and the positive path through
# vrep both pass. vo stays on the output stage's drains and the Miller capacitor, and the
# string's top unit and the lead capacitor move to a new node vo_string. A voltage source
# from vo_string to vo and a current source into vo_string, both off, are the two
# injections of the loop-gain deck. The split is made on whatever netlist the run gives,
# schematic or extraction, since an extraction renames its devices and inner nets.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval open_loop {
  namespace export opened deck
}

# Joins continuation lines, so that each device is one line.
proc open_loop::joined {text} {
  set lines {}
  foreach line [split $text "\n"] {
    if {[string index [string trimleft $line] 0] eq "+"} {
      if {![llength $lines]} {
        error "a continuation line comes before any line"
      }
      lset lines end "[lindex $lines end] [string trim [string range [string trimleft $line] 1 end]]"
    } else {
      lappend lines $line
    }
  }
  return $lines
}

# The netlist text with subcircuit dda opened at vo. Exactly one rppd unit and one cap_cmim
# to tap_g2 must sit on vo, and the Miller capacitor to nc stays.
proc open_loop::opened {text} {
  set out {}
  set inside 0
  set found 0
  set moved_string 0
  set moved_lead 0
  set kept_miller 0
  foreach line [joined $text] {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    switch -- [lindex $words 0] {
      .subckt {
        if {[lindex $words 1] eq "dda"} {
          if {[lsearch -exact $words vo] < 0} {
            error "subcircuit dda has no port vo"
          }
          set inside 1
          incr found
        }
      }
      .ends {
        if {$inside} {
          lappend out "vinj vo_string vo dc 0 ac 0"
          lappend out "iinj 0 vo_string dc 0 ac 0"
          set inside 0
        }
      }
      default {
        if {$inside && [string index [lindex $words 0] 0] eq "x"} {
          set model [lsearch -inline -regexp $words {^(rppd|cap_cmim)$}]
          set nodes [lrange $words 1 2]
          if {$model ne "" && "vo" in $nodes} {
            set other [lindex $nodes [expr {[lindex $nodes 0] eq "vo" ? 1 : 0}]]
            if {$model eq "rppd"} {
              incr moved_string
              set line [move $line]
            } elseif {$other eq "tap_g2"} {
              incr moved_lead
              set line [move $line]
            } elseif {$other eq "nc"} {
              incr kept_miller
            } else {
              error "a cap_cmim joins vo to $other, which is neither the string nor the Miller net"
            }
          }
        }
      }
    }
    lappend out $line
  }
  if {$inside} {
    error "subcircuit dda has no .ends"
  }
  if {$found != 1} {
    error "the netlist defines subcircuit dda $found times, not once"
  }
  if {$moved_string != 1 || $moved_lead != 1 || $kept_miller != 1} {
    error "on vo: $moved_string string units, $moved_lead lead capacitors and $kept_miller Miller capacitors, not one of each"
  }
  return [join $out "\n"]
}

# The device line with its first two nodes taken from vo to vo_string.
proc open_loop::move {line} {
  set words [regexp -all -inline {\S+} $line]
  foreach index {1 2} {
    if {[string tolower [lindex $words $index]] eq "vo"} {
      lset words $index vo_string
    }
  }
  return [join $words " "]
}

# The run deck: the bench's title, signoff's header, the opened netlist, then the bench
# with its includes made absolute.
proc open_loop::deck {deck_text header netlist folder} {
  set lines [split $deck_text "\n"]
  set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
  foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
      set line ".include [file normalize [file join $folder $path]]"
    }
    lappend out $line
  }
  return [join $out "\n"]
}

# MAIN
# Runs as the bench's command from the project's root, with signoff's environment.
proc open_loop::main {deck_path} {
  foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
      error "$name is not set"
    }
  }
  set netlist [file join $::env(SIGNOFF_DIR) opened.spice]
  set stream [open $netlist w]
  puts $stream [opened [files::slurp $::env(SIGNOFF_NETLIST)]]
  close $stream

  set run [file join $::env(SIGNOFF_DIR) [file tail $deck_path]]
  set stream [open $run w]
  puts $stream [deck [files::slurp $deck_path] $::env(SIGNOFF_HEADER) $netlist \
                    [file dirname [file normalize $deck_path]]]
  close $stream

  cd $::env(SIGNOFF_DIR)
  set output [files::ngspice $run]
  set margins [regexp -all -line {^phase_margin_deg\s*=} $output]
  if {$margins != 9} {
    error "$margins phase margins, not 9 (three taps at vc = 0 and at each trip)"
  }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {open_loop::main {*}$argv} message]} {
    puts stderr "open_loop: $message"
    exit 1
  }
}
