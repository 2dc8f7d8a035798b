// Model bench: alarm pulses over sines of the difference, with vc = 0 and with vc = +-0.2 vd.
`timescale 1ns / 1ps

module sines_tb;

  localparam real PI = 3.14159265358979;
  localparam real PEAK = 0.4;           // V of vd
  localparam int CYCLES = 20;           // in each of the three segments
  localparam real START_NS = 2000.0;    // after ready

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

  // SOURCES
  // vd = PEAK sin(wt); vc = 0 in the first segment, +0.2 vd in the second, -0.2 vd in the third.
  real frequency, start, period, vd, share;
  int segment = -1;
  bit running = 1'b0;

  always #(0.5) if (running) begin
    vd = PEAK * $sin(2.0 * PI * frequency * ($realtime - start) * 1.0e-9);
    share = segment == 1 ? 0.2 : (segment == 2 ? -0.2 : 0.0);
    v1 = vref + share * vd + vd / 2.0;
    v2 = vref + share * vd - vd / 2.0;
  end

  // PULSE COUNTS
  int pulses [0:2];
  always @(posedge alarm_hi or posedge alarm_lo)
    if (running && segment >= 0) pulses[segment]++;

  always @(alarm_hi or alarm_lo or ready)
    if (running && ((^{alarm_hi, alarm_lo, ready}) === 1'bx || ready !== 1'b1))
      $display("FAIL alarms unknown or ready low at %0.1f ns", $realtime);

  string list;
  int file;

  initial begin
    if (!$value$plusargs("frequencies=%s", list)) $fatal(1, "no +frequencies= file");
    file = $fopen(list, "r");
    if (file == 0) $fatal(1, "no file at %s", list);

    #50 rst_n = 1'b1;
    #50 en = 1'b1;
    wait (ready === 1'b1);
    #(START_NS);

    while ($fscanf(file, "%f", frequency) == 1) begin
      period = 1.0e9 / frequency;
      pulses = '{0, 0, 0};
      start = $realtime;
      running = 1'b1;
      for (int index = 0; index < 3; index++) begin
        segment = index;
        #(CYCLES * period);
      end
      running = 1'b0;
      segment = -1;
      v1 = vref;
      v2 = vref;
      $display("SINE %.0f %0d %0d %0d", frequency, pulses[0], pulses[1], pulses[2]);
      #(START_NS);
    end
    $fclose(file);
    $display("DONE");
    $finish;
  end

endmodule
