# Whole-file reading and the batch ngspice run shared by the project's scripts.

namespace eval files {
  namespace export slurp ngspice
}

proc files::slurp {path} {
  if {![file readable $path]} {
    error "no file at $path"
  }
  set stream [open $path r]
  set text [read $stream]
  close $stream
  return $text
}

# Runs a deck in batch and prints its output. A failed run, or an error that ngspice reports
# and still exits 0 on, is an error here.
proc files::ngspice {run} {
  if {[catch {exec ngspice -b $run 2>@1} output]} {
    puts $output
    error "ngspice failed on $run"
  }
  puts $output
  if {[regexp -line {^Error} $output]} {
    error "ngspice reported an error on $run"
  }
  return $output
}
