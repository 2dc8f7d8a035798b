set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts files.tcl]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set work [file join $root build flow]
set config [file join $root flow config.mk]
set make [list make -f $flow_home/Makefile DESIGN_CONFIG=$config WORK_HOME=$work]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc read_text {path} {
  if {[catch {files::slurp $path} text]} {
    fail $text
  }
  return $text
}

# FLOW
# Every run starts clean, so that no figure comes from an older database. The run changes
# into the work folder, so a relative log folder is made absolute first.
if {[info exists env(SIGNOFF_DIR)]} {
  set env(SIGNOFF_DIR) [file normalize $env(SIGNOFF_DIR)]
}
foreach folder {logs objects reports results} {
  file delete -force [file join $work $folder]
}
file mkdir $work
cd $work
if {[catch {exec {*}$make finish >& make.log}]} {
  fail "the flow failed; see [file join $work make.log]"
}

set settings {}
foreach line [split [exec {*}$make print-RESULTS_DIR print-LOG_DIR print-REPORTS_DIR \
                       print-SLOW_LIB_FILES print-FAST_LIB_FILES print-SDC_FILE 2>@1] "\n"] {
  if {[regexp {^(\w+): (.*)$} $line -> name value]} {
    dict set settings $name [string trim $value]
  }
}
foreach name {RESULTS_DIR LOG_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES SDC_FILE} {
  if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
    fail "the flow does not name $name"
  }
  set env($name) [dict get $settings $name]
}
set results $env(RESULTS_DIR)
set logs $env(LOG_DIR)
set reports $env(REPORTS_DIR)

# ROUTING VIOLATIONS
# The router's last count must agree with the report it leaves.
set route_log [file join $logs 5_2_route.log]
set counts [regexp -all -inline {Number of violations = (\d+)} [read_text $route_log]]
if {$counts eq ""} {
  fail "no violation count in $route_log"
}
set route_violations [lindex $counts end]
set route_report [file join $reports 5_route_drc.rpt]
set listed [regexp -all {violation type:} [read_text $route_report]]
if {$listed != $route_violations} {
  fail "$route_log counts $route_violations violations and $route_report lists $listed"
}

# SLACK
foreach name {6_final.odb 6_final.spef} {
  read_text [file join $results $name]
}
set slack_log [file join $work slack.log]
if {[catch {exec openroad -no_init -no_splash -threads 2 -exit [file join $root flow slack.tcl] >& $slack_log}]} {
  fail "the timing report failed; see $slack_log"
}
set text [read_text $slack_log]
foreach {check delay} {setup max hold min} {
  if {![regexp "worst slack $delay (-?\[0-9.\]+)" $text -> worst($check)]} {
    fail "no worst $check slack in $slack_log"
  }
  foreach corner {slow fast} {
    if {![regexp "corner $corner $check slack (-?\[0-9.\]+)" $text -> slack($corner,$check)]} {
      fail "no $check slack at $corner in $slack_log"
    }
  }
  set least [expr {min($slack(slow,$check), $slack(fast,$check))}]
  if {abs($least - $worst($check)) > 0.002} {
    fail "worst $check slack $worst($check) disagrees with the corners' $least"
  }
}

# SIZE
if {![regexp {Fill cell\s+(\d+)} $text -> fill] || ![regexp {\n\s*Total\s+(\d+)} $text -> total]} {
  fail "no cell count in $slack_log"
}
if {![regexp {die area 0\.0 0\.0 ([0-9.]+) ([0-9.]+)} $text -> width height]} {
  fail "no die area in $slack_log"
}

# LOGS
if {[info exists env(SIGNOFF_DIR)]} {
  foreach path [list make.log $slack_log $route_log $route_report \
                  [file join $logs 6_report.log] [file join $reports 6_finish.rpt]] {
    file copy -force $path $env(SIGNOFF_DIR)
  }
}

# FIGURES
foreach corner {slow fast} {
  foreach check {setup hold} {
    puts "${check}_slack_${corner}_ns = $slack($corner,$check)"
  }
}
puts "setup_slack_ns = $worst(setup)"
puts "hold_slack_ns = $worst(hold)"
puts "route_violations = $route_violations"
puts "cells = [expr {$total - $fill}]"
puts "die_width_um = $width"
puts "die_height_um = $height"
