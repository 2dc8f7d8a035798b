# Whole-file reading shared by the project's scripts.

namespace eval files {
  namespace export slurp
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
