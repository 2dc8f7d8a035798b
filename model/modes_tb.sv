// Model bench: wakes with and without the self-test, a forced failure in each phase, and code 11.
`timescale 1ns / 1ps

module modes_tb;

  localparam real VREF = 1.65;
  localparam int LONGEST_WAKE = 80;    // edges, past the longest wake with the test
  localparam real RANGE_NS = 1000.0;   // longest wait for code 11 to come or go

  real v1 = VREF, v2 = VREF, vref = VREF;
  logic en = 1'b0, clk = 1'b0, rst_n = 1'b0, test = 1'b0;
  logic alarm_hi, alarm_lo, ready, test_fail;

  checker_model #(
`include "model_parameters.svh"
  ) dut (
    .v1, .v2, .vref, .en, .clk, .rst_n, .test,
    .alarm_hi, .alarm_lo, .ready, .test_fail
  );

  always #20 clk = ~clk;

  task automatic apply(input real vc, input real vd);
    v1 = vref + vc + vd / 2.0;
    v2 = vref + vc - vd / 2.0;
  endtask

  // Phase controls seen during a wake
  bit saw_up, saw_down, saw_both, leaked;
  always @(dut.test_up or dut.test_down) begin
    if (dut.test_up === 1'b1) saw_up = 1'b1;
    if (dut.test_down === 1'b1) saw_down = 1'b1;
    if (dut.test_up === 1'b1 && dut.test_down === 1'b1) saw_both = 1'b1;
  end
  // Response of the model's decisions to each phase: from the rise of test_up to hi, from the
  // rise of test_down to lo, and from the fall of test_up, which ends the test, to both low
  real up_at, down_at, quiet_at, hi_after, lo_after, quiet_after;
  always @(posedge dut.test_up) begin
    up_at = $realtime;
    hi_after = -1.0;
  end
  always @(posedge dut.test_down) begin
    down_at = $realtime;
    lo_after = -1.0;
  end
  always @(negedge dut.test_up) begin
    quiet_at = $realtime;
    quiet_after = -1.0;
  end
  always @(posedge dut.hi) if (dut.test_up === 1'b1 && hi_after < 0.0) hi_after = $realtime - up_at;
  always @(posedge dut.lo) if (dut.test_down === 1'b1 && lo_after < 0.0) lo_after = $realtime - down_at;
  always @(dut.hi or dut.lo or dut.test_up)
    if (dut.test_down === 1'b0 && dut.test_up === 1'b0 && dut.hi === 1'b0 && dut.lo === 1'b0
        && quiet_after < 0.0 && $realtime > 0.0)
      quiet_after = $realtime - quiet_at;

  always @(alarm_hi or alarm_lo) if ((alarm_hi !== 1'b0 || alarm_lo !== 1'b0) && ready !== 1'b1) leaked = 1'b1;

  // WAKE
  // en rises 13 ns after a clock edge, with the inputs already applied. Prints the edges to
  // ready or test_fail, or LONGEST_WAKE + 1 when neither came.
  task automatic wake(input string name, input logic with_test, input real vc, input real vd);
    int edges;
    en = 1'b0;
    test = with_test;
    apply(vc, vd);
    #500;
    saw_up = 1'b0;
    saw_down = 1'b0;
    saw_both = 1'b0;
    leaked = 1'b0;
    @(posedge clk);
    #13 en = 1'b1;
    edges = 0;
    while (edges <= LONGEST_WAKE && ready !== 1'b1 && test_fail !== 1'b1) begin
      @(posedge clk);
      edges++;
      #1;
    end
    #400;
    $display("WAKE %s edges %0d ready %b test_fail %b alarms %b%b up %b down %b both %b leak %b",
             name, edges, ready, test_fail, alarm_hi, alarm_lo, saw_up, saw_down, saw_both, leaked);
  endtask

  // CODE 11
  // Time from a step of vd to both alarms, or to both clear, or -1 when they did not come.
  task automatic range_step(input string name, input real vd, input logic want);
    real waited;
    apply(0.0, vd);
    waited = 0.0;
    while (!(alarm_hi === want && alarm_lo === want) && waited < RANGE_NS) begin
      #1;
      waited += 1.0;
    end
    #200;
    $display("RANGE %s alarms %b%b after %0.0f ns", name, alarm_hi, alarm_lo,
             (alarm_hi === want && alarm_lo === want) ? waited : -1.0);
  endtask

  initial begin
    #50 rst_n = 1'b1;

    wake("plain", 1'b0, 0.0, 0.0);
    wake("selftest", 1'b1, 0.0, 0.0);
    $display("PHASES hi %0.0f ns after test_up, lo %0.0f ns after test_down, both low %0.0f ns after it",
             hi_after, lo_after, quiet_after);
    wake("selftest_vd", 1'b1, 0.0, 0.4);
    wake("standing_hi", 1'b1, 0.3, 0.0);
    wake("standing_lo", 1'b1, -0.3, 0.0);
    wake("standing_range", 1'b1, 0.0, 1.2);

    // Forced decisions: the bench holds the model's hi, lo or range at a wrong level, from the
    // start or from the named phase on.
    force dut.hi = 1'b0;
    wake("hi_stuck_low", 1'b1, 0.0, 0.0);
    release dut.hi;
    fork
      wake("lo_high_in_up", 1'b1, 0.0, 0.0);
      begin
        wait (dut.test_up === 1'b1);
        force dut.lo = 1'b1;
      end
    join
    release dut.lo;
    fork
      wake("lo_stuck_low_in_down", 1'b1, 0.0, 0.0);
      begin
        wait (dut.test_down === 1'b1);
        force dut.lo = 1'b0;
      end
    join
    release dut.lo;
    fork
      wake("range_in_up", 1'b1, 0.0, 0.0);
      begin
        wait (dut.test_up === 1'b1);
        force dut.range = 1'b1;
      end
    join
    release dut.range;

    // Code 11 after an ordinary wake
    wake("range_plain", 1'b0, 0.0, 0.4);
    range_step("out_plus", 1.2, 1'b1);
    range_step("back_plus", 0.4, 1'b0);
    range_step("out_minus", -1.2, 1'b1);
    range_step("back_minus", -0.4, 1'b0);
    range_step("edge_of_spec_plus", 0.8, 1'b0);
    range_step("edge_of_spec_minus", -0.8, 1'b0);
    $display("DONE");
    $finish;
  end

endmodule
