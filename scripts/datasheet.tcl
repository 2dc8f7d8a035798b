# Figures of the datasheet: transistor runs at three corners, the model's trip boundary, and gnuplot.
#
#   tclsh scripts/datasheet.tcl MODEL_FOLDER
#
# MODEL_FOLDER holds the model's trip boundary at each corner (plane_CORNER.txt), as
# `make model-plane` writes it.
# The transistor runs go to build/datasheet, and the PNGs to doc/figures.

namespace eval datasheet {
  variable corners {tt slow_cold fast_hot}
  variable runs build/datasheet
  variable figures doc/figures
  variable colours {tt "#1f5fa8" slow_cold "#2a8a3e" fast_hot "#c0392b"}
}

proc datasheet::need {path} {
  if {![file exists $path] || [file size $path] == 0} {
    error "no data in $path"
  }
  return $path
}

# TRANSISTOR RUNS
# No mismatch: each figure shows the nominal circuit at its corner.
proc datasheet::simulate {} {
  variable corners
  variable runs
  exec signoff sim signoff/datasheet/datasheet.toml plane step wake open_loop range_trip wake_test \
      --corner [join $corners ,] --samples 0 --out $runs >@ stdout 2>@ stderr
}

proc datasheet::run_file {bench corner name} {
  variable runs
  return [need [file join $runs spec $bench $corner $name]]
}

# GNUPLOT
proc datasheet::plot {name size script} {
  variable figures
  file mkdir $figures
  set commands "set terminal pngcairo size $size font 'Liberation Sans,10' noenhanced\n"
  append commands "set output '[file join $figures $name.png]'\n" $script
  set pipe [open "|gnuplot 2>@ stderr" w]
  puts $pipe $commands
  if {[catch {close $pipe} message]} { error "gnuplot, $name: $message" }
  need [file join $figures $name.png]
}

# Trip boundary in the (v1, v2) plane: the model's curve with the transistor points on it.
proc datasheet::plane_figure {model_dir} {
  variable corners
  variable colours
  set script "set multiplot layout 1,3 title 'Trip boundary, model (lines) and transistors (points)'\n"
  append script "set size ratio -1\nset xlabel 'v1 - vref (V)'\nset ylabel 'v2 - vref (V)'\nset grid\nset key bottom left\n"
  foreach corner $corners {
    set colour [dict get $colours $corner]
    set model [need [file join $model_dir plane_$corner.txt]]
    set points [run_file plane $corner plane.txt]
    append script "set title '$corner'\n"
    append script "plot '$model' using (\$2 + \$1/2):(\$2 - \$1/2) with lines lc rgb '$colour' title 'upper, model', " \
        "'$model' using (\$3 + \$1/2):(\$3 - \$1/2) with lines lc rgb '$colour' dt 2 title 'lower, model', " \
        "'$points' using (\$2 + \$1/2):(\$2 - \$1/2) with points pt 7 ps 0.8 lc rgb 'black' title 'upper, transistors', " \
        "'$points' using (\$3 + \$1/2):(\$3 - \$1/2) with points pt 6 ps 0.8 lc rgb 'black' title 'lower, transistors'\n"
  }
  append script "unset multiplot\n"
  plot trip_plane 1500,560 $script
}

# Threshold against |vd|: the model's curves, transistor points and the specified law.
proc datasheet::threshold_figure {model_dir} {
  variable corners
  variable colours
  set script "set xlabel '|vd| at the pins (V)'\nset ylabel 'threshold (mV)'\nset grid\nset key top left\n"
  append script "set xrange \[0:0.8\]\nset title 'Thresholds above and below vref against the difference'\n"
  set plots [list "0.125*x*1000 + 50 with lines lc rgb 'gray40' lw 2 dt 3 title 'specified law'"]
  foreach corner $corners {
    set colour [dict get $colours $corner]
    set model [need [file join $model_dir plane_$corner.txt]]
    set points [run_file plane $corner plane.txt]
    lappend plots \
        "'$model' using (abs(\$1)):(\$2*1000) with lines lc rgb '$colour' title '$corner upper, model'" \
        "'$model' using (abs(\$1)):(-\$3*1000) with lines lc rgb '$colour' dt 2 title '$corner lower, model'" \
        "'$points' using (abs(\$1)):(\$2*1000) with points pt 7 lc rgb '$colour' title '$corner upper, transistors'" \
        "'$points' using (abs(\$1)):(-\$3*1000) with points pt 6 lc rgb '$colour' title '$corner lower, transistors'"
  }
  append script "plot [join $plots {, }]\n"
  plot threshold 900,620 $script
}

# Step response: vc at the pins, vw - vrep and the alarms around each step, at tt.
proc datasheet::step_figure {} {
  set data [run_file step tt step.txt]
  set script "set multiplot layout 2,2 title 'Common-mode steps of 150 mV at tt, 1 ns edges'\n"
  append script "set grid\nset xlabel 'time from the step (ns)'\nset key top right\n"
  foreach {start label} {3.0 "vd = 0, up" 5.0 "vd = 0, down" 8.5 "vd = 0.4 V, up" 10.5 "vd = 0.4 V, down"} {
    set origin [expr {$start * 1e-6}]
    append script "set title '$label'\nset xrange \[-50:400\]\nset yrange \[-0.6:1.4\]\nset ylabel 'V'\n"
    append script "plot '$data' skip 1 using ((\$1 - $origin)*1e9):(\$2) with lines lw 2 lc rgb 'black' title 'vc at the pins', " \
        "'' skip 1 using ((\$1 - $origin)*1e9):(\$4) with lines lw 2 lc rgb '#1f5fa8' title 'vw - vrep', " \
        "'' skip 1 using ((\$1 - $origin)*1e9):(\$5) with lines lc rgb '#c0392b' title 'alarm_hi', " \
        "'' skip 1 using ((\$1 - $origin)*1e9):(\$6) with lines lc rgb '#2a8a3e' title 'alarm_lo'\n"
  }
  append script "unset multiplot\n"
  plot step 1200,800 $script
}

# Wake: en, pd_b inside the macro, vrep settling, ready and alarm_hi with vc = +150 mV, at tt.
proc datasheet::wake_figure {} {
  set data [run_file wake tt wake.txt]
  set script "set multiplot layout 2,1 title 'Wake at tt, vc = +150 mV for the first two enables'\n"
  append script "set grid\nset xrange \[0:9\]\nset key outside right\nset ylabel 'V'\n"
  append script "set lmargin at screen 0.08\nset rmargin at screen 0.78\n"
  append script "set title 'logic'\nunset xlabel\n"
  append script "plot '$data' skip 1 using (\$1*1e6):(\$2) with lines lw 2 title 'en', " \
      "'' skip 1 using (\$1*1e6):(\$6 + 1.5) with lines title 'pd_b + 1.5 V', " \
      "'' skip 1 using (\$1*1e6):(\$3 + 3) with lines title 'ready + 3 V', " \
      "'' skip 1 using (\$1*1e6):(\$4 + 4.5) with lines title 'alarm_hi + 4.5 V'\n"
  append script "set title 'vrep, the replica output'\nset xlabel 'time (us)'\n"
  append script "plot '$data' skip 1 using (\$1*1e6):(\$7) with lines lw 2 title 'vrep'\n"
  append script "unset multiplot\n"
  plot wake 1000,700 $script
}

# DDA loop gain and phase opened at vo, on each tap at vc = 0, at the three corners.
proc datasheet::loop_figure {} {
  variable corners
  variable colours
  set gain {}
  set phase {}
  foreach corner $corners {
    set colour [dict get $colours $corner]
    foreach tap {2 4 8} style {1 2 3} {
      set data [run_file open_loop $corner loop_tap_g$tap.txt]
      lappend gain "'$data' using 1:2 with lines lc rgb '$colour' dt $style title '$corner tap_g$tap'"
      lappend phase "'$data' using 1:3 with lines lc rgb '$colour' dt $style notitle"
    }
  }
  set script "set multiplot layout 2,1 title 'DDA loop gain opened at vo, vc = 0'\n"
  append script "set logscale x\nset grid\nset format x '%.0s%c'\nset xrange \[1e3:1e9\]\n"
  append script "set lmargin at screen 0.08\nset rmargin at screen 0.78\n"
  append script "set ylabel 'gain (dB)'\nunset xlabel\nset key outside right\nplot [join $gain {, }]\n"
  append script "set ylabel 'phase (deg)'\nset xlabel 'frequency (Hz)'\nplot [join $phase {, }]\n"
  append script "unset multiplot\n"
  plot dda_loop 1000,760 $script
}

# Range alarm against |vd|: the comparator's output swept up and down, both signs, three corners.
proc datasheet::range_figure {} {
  variable corners
  variable colours
  set plots {}
  foreach corner $corners {
    set colour [dict get $colours $corner]
    set offset [expr {[lsearch $corners $corner] * 1.5}]
    foreach sign {pos neg} style {1 2} {
      set up [run_file range_trip $corner range_up_$sign.txt]
      set down [run_file range_trip $corner range_down_$sign.txt]
      set title [expr {$sign eq "pos" ? "title '$corner'" : "notitle"}]
      lappend plots "'$up' skip 1 using (abs(\$2)):(\$3 + $offset) with lines lc rgb '$colour' dt $style $title" \
          "'$down' skip 1 using (abs(\$2)):(\$3 + $offset) with lines lc rgb '$colour' dt $style notitle"
    }
  }
  set script "set xlabel '|vd| at the pins (V)'\nset ylabel 'range (V), offset 1.5 V a corner'\nset grid\n"
  append script "set key top left\nset xrange \[0.85:1.0\]\nset title 'Range alarm swept up and down through Vr, vd > 0 solid, vd < 0 dashed'\n"
  append script "plot [join $plots {, }]\n"
  plot range_trip 900,560 $script
}

# Self-test at wake: en, the test phases, the decisions and ready, at tt with vc = +0.8 Vth.
proc datasheet::selftest_figure {} {
  set data [run_file wake_test tt wake_test.txt]
  set script "set multiplot layout 2,1 title 'Wake with test high at tt, vc = +0.8 Vth at vd = 0'\n"
  append script "set grid\nset xrange \[3.1:5.8\]\nset key outside right\nset ylabel 'V'\n"
  append script "set lmargin at screen 0.08\nset rmargin at screen 0.76\n"
  append script "set title 'logic'\nunset xlabel\n"
  append script "plot '$data' skip 1 using (\$1*1e6):(\$2) with lines lw 2 title 'en', " \
      "'' skip 1 using (\$1*1e6):(\$6 + 1.5) with lines title 'test_up + 1.5 V', " \
      "'' skip 1 using (\$1*1e6):(\$7 + 3) with lines title 'test_down + 3 V', " \
      "'' skip 1 using (\$1*1e6):(\$8 + 4.5) with lines title 'hi + 4.5 V', " \
      "'' skip 1 using (\$1*1e6):(\$9 + 6) with lines title 'lo + 6 V', " \
      "'' skip 1 using (\$1*1e6):(\$3 + 7.5) with lines lw 2 title 'ready + 7.5 V'\n"
  append script "set title 'vw - vrep, the amplified common mode'\nset xlabel 'time (us)'\n"
  append script "plot '$data' skip 1 using (\$1*1e6):(\$11) with lines lw 2 title 'vw - vrep'\n"
  append script "unset multiplot\n"
  plot selftest 1000,760 $script
}

proc datasheet::main {argv} {
  lassign $argv model_dir
  if {$model_dir eq ""} { error "usage: tclsh scripts/datasheet.tcl MODEL_FOLDER" }
  if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed (Debian's gnuplot-nox)" }
  simulate
  plane_figure $model_dir
  threshold_figure $model_dir
  step_figure
  wake_figure
  loop_figure
  range_figure
  selftest_figure
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
  if {[catch {datasheet::main $argv} message]} {
    puts stderr "datasheet: $message"
    exit 1
  }
}
