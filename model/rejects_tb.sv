// Model bench: bad inputs drive both alarms unknown, and good inputs bring them back.
`timescale 1ns / 1ps

module rejects_tb;

  localparam real VREF = 1.65;

  real v1 = VREF, v2 = VREF, vref = VREF;
  logic en = 1'b0, clk = 1'b0, rst_n = 1'b0;
  logic test = 1'b0;
  logic alarm_hi, alarm_lo, ready, test_fail;

  checker_model dut (
    .v1, .v2, .vref, .en, .clk, .rst_n,
    .test, .alarm_hi, .alarm_lo, .ready, .test_fail
  );

  logic running = 1'b1;
  always #20 if (running) clk = ~clk;

  // Outside the window at vd = 0, so that alarm_hi is high whenever the inputs are good
  task automatic good();
    v1 = VREF + 0.2;
    v2 = VREF + 0.2;
    vref = VREF;
    en = 1'b1;
    rst_n = 1'b1;
    test = 1'b0;
    if (!running) clk = 1'b0;
    running = 1'b1;
  endtask

  // A power-on reset after each episode, since an unknown en or rst_n leaves the flops unknown
  task automatic judge(input string name);
    #200;
    if (alarm_hi === 1'bx && alarm_lo === 1'bx) $display("EPISODE %s unknown", name);
    else $display("EPISODE %s known", name);
    good();
    rst_n = 1'b0;
    #50 rst_n = 1'b1;
    #2000;
    if (ready === 1'b1 && alarm_hi === 1'b1 && alarm_lo === 1'b0) $display("RECOVERED %s yes", name);
    else $display("RECOVERED %s no", name);
  endtask

  initial begin
    #50 rst_n = 1'b1;
    #50 good();
    wait (ready === 1'b1);
    #1000;
    $display("START %b %b", alarm_hi, alarm_lo);

    v1 = 0.0 / 0.0;      judge("v1_nan");
    v2 = 3.4;            judge("v2_above_avdd");
    vref = -0.01;        judge("vref_below_zero");
    en = 1'bx;           judge("en_unknown");
    test = 1'bz;         judge("test_floating");
    running = 1'b0;
    clk = 1'bz;          judge("clk_floating");
    rst_n = 1'bx;        judge("rst_n_unknown");
    $display("DONE");
    $finish;
  end

endmodule
