// Model bench: the alarms at each (vd, vc) point listed in a file, each read after it has settled.
`timescale 1ns / 1ps

module decisions_tb;

  localparam real SETTLE_NS = 800.0;    // longest decision delay and lags, with margin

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

  string path;
  int file, count;
  real vd, vc;

  initial begin
    if (!$value$plusargs("points=%s", path)) $fatal(1, "no +points= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "no file at %s", path);

    #50 rst_n = 1'b1;
    #50 en = 1'b1;
    wait (ready === 1'b1);

    while ($fscanf(file, "%f %f", vd, vc) == 2) begin
      v1 = vref + vc + vd / 2.0;
      v2 = vref + vc - vd / 2.0;
      #(SETTLE_NS);
      $display("DECISION %.6f %.6f %b %b", vd, vc, alarm_hi, alarm_lo);
      count++;
    end
    $fclose(file);
    $display("DONE %0d", count);
    $finish;
  end

endmodule
