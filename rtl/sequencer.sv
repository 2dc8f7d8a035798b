// Wake-up sequencer: power-down release on a synchronised enable, then alarm gating until the analog path has settled.
`timescale 1ns / 1ps

module sequencer #(
  parameter int SETTLE_CYCLES = 23  // 0.92 us at 25 MHz, 1.2 times the slowest analog settling or more
) (
  input  logic clk,
  input  logic en,
  input  logic rst_n,
  input  logic hi,
  input  logic lo,
  output logic pd_b,
  output logic ready,
  output logic alarm_hi,
  output logic alarm_lo
);

  logic       clear_n;
  logic [1:0] enable_sync;
  logic [$clog2(SETTLE_CYCLES)-1:0] count;

  // CLEAR
  // The host's power-on reset and en low each clear every flop at once. Either can be
  // released off the clock: only enable_sync[0] then sees a late edge, and the count
  // and ready hold until pd_b comes out of the second flop.
  assign clear_n = rst_n & en;

  // SYNCHRONISER
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) enable_sync <= 2'b00;
    else          enable_sync <= {enable_sync[0], 1'b1};
  end

  assign pd_b = enable_sync[1];

  // SETTLING COUNT
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      count <= '0;
      ready <= 1'b0;
    end else if (pd_b && !ready) begin
      count <= count + 1'b1;
      if (count == SETTLE_CYCLES - 1) ready <= 1'b1;
    end
  end

  // ALARM GATING
  // The decisions pass straight through once ready, so the step delay gets no clock latency.
  assign alarm_hi = hi & ready;
  assign alarm_lo = lo & ready;

endmodule
