package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts logic.tcl]
configure -verbose {body error}

# SUMMARY LINE
test summary-counts "the count and the number of checks are read from the bench's line" -body {
  logic::summary "FAIL at 10.000 ns: ready rose 37 edges after release\nSUMMARY sequencer failures 3 checks 7595\n" \
    sequencer failures
} -result {3 7595}

test summary-bench "another bench's summary is not taken" -body {
  logic::summary "SUMMARY reset unknown_outputs 0 checks 1008\n" sequencer failures
} -returnCodes error -result "the sequencer bench printed no summary"

test summary-missing "a run that stops before its summary fails" -body {
  logic::summary "FAIL at 10.000 ns: pd_b rose 1 edges after release\n" sequencer failures
} -returnCodes error -result "the sequencer bench printed no summary"

test summary-twice "two summaries fail" -body {
  logic::summary "SUMMARY reset unknown_outputs 0 checks 8\nSUMMARY reset unknown_outputs 2 checks 8\n" \
    reset unknown_outputs
} -returnCodes error -result "the reset bench printed 2 summaries"

test summary-garbled "a count that is not a whole number fails" -body {
  logic::summary "SUMMARY reset unknown_outputs x checks 1008\n" reset unknown_outputs
} -returnCodes error -match glob -result "garbled summary*"

test summary-figure "a summary of another figure fails" -body {
  logic::summary "SUMMARY reset failures 0 checks 1008\n" reset unknown_outputs
} -returnCodes error -match glob -result "garbled summary*"

test summary-no-checks "a bench that checked nothing fails" -body {
  logic::summary "SUMMARY sequencer failures 0 checks 0\n" sequencer failures
} -returnCodes error -result "the sequencer bench made no checks"

# SEQUENCER INSTANCE
test instance-plain "the instance name follows the module name" -body {
  logic::instance "module checker_model;\n  sequencer logic_core (.clk, .en);\nendmodule\n"
} -result logic_core

test instance-parameters "a parameter list between module and instance is skipped" -body {
  logic::instance "  sequencer #(\n    .SETTLE_CYCLES(36)\n  ) wake (\n    .clk(clk)\n  );\n"
} -result wake

test instance-comments "commented-out instances are ignored" -body {
  logic::instance "// sequencer old (.clk);\n/* sequencer older (.clk); */\nsequencer core (.clk);\n"
} -result core

test instance-none "a model with no sequencer fails" -body {
  logic::instance "module checker_model;\n  assign ready = 1'b1;\nendmodule\n"
} -returnCodes error -result "the model places 0 sequencers, not one"

test instance-two "a model with two sequencers fails" -body {
  logic::instance "sequencer first (.clk);\nsequencer second (.clk);\n"
} -returnCodes error -result "the model places 2 sequencers, not one"

# RUNS THAT CANNOT START
test main-bench "an unknown bench fails" -body {
  set ::env(SIGNOFF_DIR) [makeDirectory logic_run]
  logic::main flow
} -returnCodes error -match glob -result "unknown bench flow*"

test main-model "a missing model fails" -body {
  set ::env(SIGNOFF_DIR) [makeDirectory logic_run]
  logic::main sequencer [file join $here no_such_model.sv]
} -returnCodes error -match glob -result "couldn't open*"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
