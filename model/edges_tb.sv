// Model bench: both thresholds in vc at each difference listed in a file, by bisection on the alarms.
`timescale 1ns / 1ps

module edges_tb;

  localparam real SETTLE_NS = 800.0;    // longest decision delay and lags, with margin
  localparam real FAR = 0.35;           // V of vc, beyond either edge at 0.8 V of difference
  localparam int HALVINGS = 16;         // 5 uV of vc

  real v1 = 1.65, v2 = 1.65, vref = 1.65;
  logic en = 1'b0, clk = 1'b0, rst_n = 1'b0;
  logic test = 1'b0;
  logic alarm_hi, alarm_lo, ready, test_fail;

  checker_model #(
`include "model_parameters.svh"
  ) dut (
    .v1, .v2, .vref, .en, .clk, .rst_n,
    .test, .alarm_hi, .alarm_lo, .ready, .test_fail
  );

  always #20 clk = ~clk;

  task automatic apply(input real vc, input real vd);
    v1 = vref + vc + vd / 2.0;
    v2 = vref + vc - vd / 2.0;
    #(SETTLE_NS);
  endtask

  // Edge on one side, between vc = 0 and vc = side*FAR. NaN when either end is wrong.
  function automatic logic alarm(input int side);
    return side > 0 ? alarm_hi : alarm_lo;
  endfunction

  task automatic find_edge(input real vd, input int side, output real found);
    real quiet, tripped, middle;
    quiet = 0.0;
    tripped = side * FAR;
    apply(quiet, vd);
    if (alarm(side) !== 1'b0) begin
      $display("FAIL an alarm at vc = 0 at vd %g V: alarm %b", vd, alarm(side));
      found = 0.0 / 0.0;
      return;
    end
    apply(tripped, vd);
    if (alarm(side) !== 1'b1) begin
      $display("FAIL no alarm at vc %g V, vd %g V: alarm %b", tripped, vd, alarm(side));
      found = 0.0 / 0.0;
      return;
    end
    repeat (HALVINGS) begin
      middle = (quiet + tripped) / 2.0;
      apply(middle, vd);
      if (alarm(side) === 1'b1) tripped = middle;
      else if (alarm(side) === 1'b0) quiet = middle;
      else begin
        $display("FAIL unknown alarm at vc %g V, vd %g V", middle, vd);
        found = 0.0 / 0.0;
        return;
      end
    end
    found = (quiet + tripped) / 2.0;
  endtask

  string path;
  int file, count;
  real vd, upper, lower;

  initial begin
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "no file at %s", path);

    #50 rst_n = 1'b1;
    #50 en = 1'b1;
    wait (ready === 1'b1);

    while ($fscanf(file, "%f", vd) == 1) begin
      find_edge(vd, 1, upper);
      find_edge(vd, -1, lower);
      $display("EDGES %.6f %.9f %.9f", vd, upper, lower);
      count++;
    end
    $fclose(file);
    $display("DONE %0d", count);
    $finish;
  end

endmodule
