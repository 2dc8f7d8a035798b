# Tests of the project's own measurements, run by 'make unit'.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts alarms.tcl]
source [file join $here .. scripts mirrors.tcl]
source [file join $here .. scripts open_loop.tcl]
configure -verbose {body error}

proc case {name} {
  return [alarms::read_table [file join $::here cases $name]]
}

proc count {name signal from to} {
  set table [case $name]
  return [alarms::pulses [alarms::column $table time] [alarms::column $table $signal] 0.5 $from $to]
}

# PULSES
test pulses-whole "every rising edge of a known train is counted, and falling edges are not" -body {
  list [count three_pulses.txt v(alarm_hi) 0 4e-6] [count three_pulses.txt v(alarm_lo) 0 4e-6]
} -result {2 1}

test pulses-window "a window takes only the pulses inside it" -body {
  list [count three_pulses.txt v(alarm_hi) 0 2e-6] [count three_pulses.txt v(alarm_hi) 2e-6 4e-6]
} -result {1 1}

test pulses-level-at-start "a level already high when the window opens is one pulse" -body {
  count high_at_start.txt v(alarm_hi) 0.5e-6 2e-6
} -result 1

test pulses-outside "a window beyond the run is refused" -body {
  count three_pulses.txt v(alarm_hi) 0 5e-6
} -returnCodes error -match glob -result "*outside the run*"

proc run_pulses {name from to} {
  set ::env(SIGNOFF_DIR) [file join $::here cases]
  alarms::main [list pulses $name 0.5 count $from $to]
}

test pulses-gated "a window in which ready is low can't be judged" -body {
  run_pulses wake_two_cycles.txt 0.3e-6 1.5e-6
} -returnCodes error -match glob -result "ready is low at 0.3e-6*"

test pulses-ready-falls "a window over which ready falls can't be judged" -body {
  run_pulses wake_two_cycles.txt 2e-6 3.5e-6
} -returnCodes error -match glob -result "ready falls at*"

test pulses-ready-high "with ready high over the window the pulses are counted" -body {
  run_pulses wake_two_cycles.txt 1.8e-6 2.9e-6
} -output "count = 1\n"

# DECISIONS
# Points: inside at vd 0 (right), outside high with no alarm (wrong), inside at vd 0.4 (right),
# outside low with alarm_hi in place of alarm_lo (wrong), outside high at vd -0.4 (right).
test decisions-known "wrong decisions are counted by point and by sign" -body {
  lassign [alarms::decisions [case decisions.txt] 0.5 0 1e-6 1 5 0.01] errors report
  list $errors [lmap line $report {lindex $line end}]
} -result {2 {0 1 0 1 0}}

test decisions-near-edge "a point inside the guard band is an error of the bench" -body {
  alarms::decisions [case near_edge.txt] 0.5 0 1e-6 1 1 0.01
} -returnCodes error -match glob -result "*within 0.01 V of an edge*"

# RANGE
# Points: 0.84 V quiet (right), -0.84 V with code 11 below the range (wrong), 1.02 V with code 11
# (right), -1.02 V with alarm_hi alone (wrong), 0.92 V between the range limits (no answer).
test decisions-range "code 11 is wanted at or beyond the range's upper limit and wrong below its lower one" -body {
  lassign [alarms::decisions [case range_decisions.txt] 0.5 0 1e-6 1 4 0.01] errors report
  list $errors [lmap line $report {lrange $line 3 end}]
} -result {2 {{0 0 0 0 0} {0 0 1 1 1} {1 1 1 1 0} {1 1 1 0 1}}}

test decisions-between-range "a point between the range limits can't be judged" -body {
  alarms::decisions [case range_decisions.txt] 0.5 0 1e-6 5 5 0.01
} -returnCodes error -match glob -result "*between the range trip's limits*"

# Two instants with both alarms high, one at 1.5 us with alarm_hi first and one at 3.1 us with
# alarm_lo first; the alarms' own pulses are three.
test both-known "code 11 pulses are counted whichever alarm rises first" -body {
  list [alarms::both [case code11.txt] 0.5 0 4e-6] [alarms::both [case code11.txt] 0.5 0 2e-6] \
    [alarms::both [case code11.txt] 0.5 2e-6 4e-6]
} -result {2 1 1}

test both-level-at-start "code 11 standing when the window opens is one pulse" -body {
  alarms::both [case code11.txt] 0.5 1.6e-6 1.8e-6
} -result 1

test both-command "the command prints one figure for each window, and refuses a missing one" -body {
  set ::env(SIGNOFF_DIR) [file join $::here cases]
  alarms::main [list both code11.txt 0.5 first 0 2e-6 second 2e-6 4e-6]
  catch {alarms::main [list both code11.txt 0.5 first 0]} message
  puts $message
} -output "first = 1\nsecond = 1\nboth takes FILE THRESHOLD, then NAME FROM TO triples\n"

test both-no-column "a table without alarm_lo fails" -body {
  alarms::both [case decisions_no_lo.txt] 0.5 0 1e-6
} -returnCodes error -match glob -result "*no column v(alarm_lo)*"

# EARLY ALARMS
# One pulse before ready in the first enable cycle, two in the second; the valid alarm at ready is not early.
test early-until-ready "pulses between each rise of en and ready are counted, not the valid alarm at ready" -body {
  alarms::early [case wake_two_cycles.txt] 0.5
} -result 3

test early-no-enable "a run in which en never rises can't be judged" -body {
  alarms::early [case decisions.txt] 0.5
} -returnCodes error -match glob -result "the table has no column v(en)*"

# ALARMS AFTER READY
# An alarm pulse before ready, then one alarm_lo pulse and one pulse on both alarms after it.
test ready-counts-after-rise "pulses after ready rises are counted on both alarms, the one before it is not" -body {
  alarms::after_ready [case ready_then_pulses.txt] 0.5 0 3e-6
} -result 3

test ready-window-end "the window's end cuts the count" -body {
  list [alarms::after_ready [case ready_then_pulses.txt] 0.5 0 1.5e-6] [alarms::after_ready [case ready_then_pulses.txt] 0.5 0 2e-6]
} -result {0 1}

test ready-high-at-rise "an alarm that rises with ready is one pulse" -body {
  list [alarms::after_ready [case wake_two_cycles.txt] 0.5 0.2e-6 2.9e-6] [alarms::after_ready [case wake_two_cycles.txt] 0.5 3.5e-6 6e-6]
} -result {1 1}

test ready-never "a window in which ready never rises can't be judged" -body {
  alarms::after_ready [case wake_two_cycles.txt] 0.5 2e-6 3.5e-6
} -returnCodes error -match glob -result "ready never rises*"

test ready-falls "a window over which ready falls after its rise can't be judged" -body {
  alarms::after_ready [case wake_two_cycles.txt] 0.5 0.2e-6 3.5e-6
} -returnCodes error -match glob -result "ready falls at*"

test ready-command "the command prints one figure for each window" -body {
  set ::env(SIGNOFF_DIR) [file join $::here cases]
  alarms::main [list ready ready_then_pulses.txt 0.5 late 0 3e-6]
} -output "late = 3\n"

# LOOP OPENED AT VO
proc opened_lines {text} {
  return [lmap line [split [open_loop::opened $text] "\n"] {string trim $line}]
}

test open-moves-string "the string's top unit and the lead capacitor leave vo, the drains and the Miller capacitor stay" -body {
  set lines [opened_lines [files::slurp [file join $here cases open_dda.spice]]]
  list [lsearch -inline -glob $lines X107*] [lsearch -inline -glob $lines X39*] \
    [lsearch -inline -glob $lines X98*] [lsearch -inline -glob $lines X23*] [lsearch -inline -glob $lines Cw58*]
} -result {{X107 vo_string net_26_5 avss rppd l=48.5u w=1u} {X39 vo_string tap_g2 cap_cmim l=14u w=14u} {X98 nc vo cap_cmim l=26u w=26u} {X23 avdd n1 vo avdd sg13_hv_pmos w=10u l=1u} {Cw58 avss vo 3.5e-14}}

test open-injections "both injections sit in dda alone, between vo and vo_string" -body {
  set lines [opened_lines [files::slurp [file join $here cases open_dda.spice]]]
  list [lsearch -all -inline -glob $lines *inj*] [lindex $lines [expr {[lsearch $lines iinj*] + 1}]] \
    [lsearch -inline -glob $lines {X1 *}]
} -result {{{vinj vo_string vo dc 0 ac 0} {iinj 0 vo_string dc 0 ac 0}} .ends {X1 vo vw avss rppd l=1u w=1u}}

test open-no-dda "a netlist without the DDA is refused" -body {
  open_loop::opened ".subckt window vw vrep\n.ends\n"
} -returnCodes error -result "the netlist defines subcircuit dda 0 times, not once"

test open-second-unit "a second string unit on vo is refused" -body {
  open_loop::opened [string map {"X108 net_26_5" "X108 vo"} [files::slurp [file join $here cases open_dda.spice]]]
} -returnCodes error -match glob -result "on vo: 2 string units, 1 lead*"

test open-no-lead "a DDA without its lead capacitor on vo is refused" -body {
  open_loop::opened [string map {"X39 vo tap_g2" "X39 n1 tap_g2"} [files::slurp [file join $here cases open_dda.spice]]]
} -returnCodes error -match glob -result "on vo: 1 string units, 0 lead*"

test open-stray-capacitor "a MIM capacitor from vo to another net is refused" -body {
  open_loop::opened [string map {"X98 nc vo" "X98 n1 vo"} [files::slurp [file join $here cases open_dda.spice]]]
} -returnCodes error -match glob -result "a cap_cmim joins vo to n1*"

# BAD INPUT
test read-missing "a missing table fails" -body {
  case absent.txt
} -returnCodes error -match glob -result "no file at*"

test read-garbled "a field that is not a number fails" -body {
  case garbled.txt
} -returnCodes error -match glob -result "*is not a number"

test read-ragged "a short row fails" -body {
  case ragged.txt
} -returnCodes error -match glob -result "*has 2 fields for 3 names"

test column-missing "a missing column fails" -body {
  alarms::column [case three_pulses.txt] vcpin
} -returnCodes error -match glob -result "the table has no column vcpin*"

# MIRROR OUTPUTS
proc text_of {name} {
  return [files::slurp [file join $::here cases $name]]
}

test mirrors-outputs "one device on each output net, drain and source either way round, other gates left out" -body {
  set cells [mirrors::subcircuits [text_of mirror_cells.spice]]
  lmap output [mirrors::outputs [dict get $cells amp]] {lindex $output 0}
} -result {x0 x3 x4}

test mirrors-continuation "a device continued on a + line keeps its model" -body {
  set cells [mirrors::subcircuits [text_of mirror_cells.spice]]
  lindex [mirrors::outputs [dict get $cells amp]] 1
} -result {x3 sg13_hv_pmos out}

test mirrors-deck "the deck watches every block but the bias, under the core's instance names" -body {
  lassign [mirrors::deck [text_of mirror_deck.sp] [text_of mirror_core.spice] [text_of mirror_cells.spice] \
             /run/header.spice /run/cells.spice /project/bench] text count
  list $count [lsearch -inline -regexp [split $text "\n"] {set mirrors}] \
    [lsearch -all -inline -regexp [split $text "\n"] {^\.include}]
} -result {3 {set mirrors = ( xamp.x0.nsg13_hv_nmos xamp.x3.nsg13_hv_pmos xamp.x4.nsg13_hv_nmos )} {{.include /run/header.spice} {.include /run/cells.spice} {.include /project/design/checker_core.spice} {.include /project/bench/supplies.inc}}}

test mirrors-three-nodes "a MOS line with a node missing fails" -body {
  mirrors::outputs [dict get [mirrors::subcircuits [text_of mirror_three_nodes.spice]] amp]
} -returnCodes error -match glob -result "device x0 has 2 nodes, not 4"

test mirrors-no-ends "a subcircuit without .ends fails" -body {
  mirrors::subcircuits ".subckt amp a b\nX0 a b c d sg13_hv_nmos"
} -returnCodes error -result "subcircuit amp has no .ends"

test mirrors-no-core "a core file without checker_core fails" -body {
  mirrors::deck [text_of mirror_deck.sp] [text_of mirror_cells.spice] [text_of mirror_cells.spice] h n /p
} -returnCodes error -result "the core netlist has no subcircuit checker_core"

test mirrors-no-list "a deck with no mirror list fails" -body {
  mirrors::deck "* title\n.control\n.endc" [text_of mirror_core.spice] [text_of mirror_cells.spice] h n /p
} -returnCodes error -result "the deck sets its mirror list 0 times, not once"

test mirrors-missing-file "a missing netlist fails" -body {
  text_of absent.spice
} -returnCodes error -match glob -result "no file at*"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
