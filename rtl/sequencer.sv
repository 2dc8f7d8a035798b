// Wake-up sequencer: power-down release on a synchronised enable, an optional self-test of the alarm path, then alarm gating.
`timescale 1ns / 1ps

module sequencer #(
  parameter int SETTLE_CYCLES = 23,  // 0.92 us at 25 MHz, 1.2 times the slowest analog settling or more
  parameter int DOWN_CYCLES = 8,     // test_down high first, common mode pushed down from rest
  parameter int UP_CYCLES = 6,       // test_up high, from the lower rail up
  parameter int RECOVER_CYCLES = 10  // both low, the DDA and a stage near its trip back from the rail
) (
  input  logic clk,
  input  logic en,
  input  logic rst_n,
  input  logic test,
  input  logic hi,
  input  logic lo,
  input  logic range,
  output logic pd_b,
  output logic ready,
  output logic alarm_hi,
  output logic alarm_lo,
  output logic test_up,
  output logic test_down,
  output logic test_fail
);

  localparam int LONGEST_AB = SETTLE_CYCLES > UP_CYCLES ? SETTLE_CYCLES : UP_CYCLES;
  localparam int LONGEST_CD = DOWN_CYCLES > RECOVER_CYCLES ? DOWN_CYCLES : RECOVER_CYCLES;
  localparam int LONGEST = LONGEST_AB > LONGEST_CD ? LONGEST_AB : LONGEST_CD;
  localparam int COUNT_BITS = $clog2(LONGEST + 1);

  typedef enum logic [2:0] {
    SETTLE,
    DOWN,
    UP,
    RECOVER,
    DONE,
    FAILED
  } phase_t;

  logic       clear_n;
  logic [1:0] enable_sync;
  logic [1:0] test_sync, hi_sync, lo_sync, range_sync;
  logic [COUNT_BITS-1:0] count;
  phase_t     phase, next_phase;
  logic       last;           // the present phase's final cycle
  logic       asked;          // test, synchronised
  logic       standing;       // a decision or code 11 already up, synchronised
  logic       hi_alone, lo_alone;

  // CLEAR
  // The host's power-on reset and en low each clear every flop at once. Either can be
  // released off the clock: only the first flop of each synchroniser then sees a late edge,
  // and the count holds until pd_b comes out of the second flop.
  assign clear_n = rst_n & en;

  // SYNCHRONISERS
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      enable_sync <= 2'b00;
      test_sync   <= 2'b00;
      hi_sync     <= 2'b00;
      lo_sync     <= 2'b00;
      range_sync  <= 2'b00;
    end else begin
      enable_sync <= {enable_sync[0], 1'b1};
      test_sync   <= {test_sync[0], test};
      hi_sync     <= {hi_sync[0], hi};
      lo_sync     <= {lo_sync[0], lo};
      range_sync  <= {range_sync[0], range};
    end
  end

  assign pd_b = enable_sync[1];

  assign asked = test_sync[1];
  assign standing = hi_sync[1] | lo_sync[1] | range_sync[1];
  assign hi_alone = hi_sync[1] & !lo_sync[1] & !range_sync[1];
  assign lo_alone = lo_sync[1] & !hi_sync[1] & !range_sync[1];

  // PHASES
  // Each push is checked in the first cycle of the phase after it, where the synchronised
  // decision still shows the last cycle under that push.
  always_comb begin
    case (phase)
      SETTLE:  last = count == COUNT_BITS'(SETTLE_CYCLES - 1);
      DOWN:    last = count == COUNT_BITS'(DOWN_CYCLES - 1);
      UP:      last = count == COUNT_BITS'(UP_CYCLES - 1);
      RECOVER: last = count == COUNT_BITS'(RECOVER_CYCLES - 1);
      default: last = 1'b0;
    endcase
  end

  // A decision standing at the end of the settling count skips the test, so that a real
  // alarm is shown within the ordinary wake rather than read as a failed phase.
  always_comb begin
    next_phase = phase;
    if (pd_b) begin
      case (phase)
        SETTLE:  if (last && asked && !standing) next_phase = DOWN;
                 else if (last)                   next_phase = DONE;
        DOWN:    if (last) next_phase = UP;
        UP:      if (count == '0 && !lo_alone) next_phase = FAILED;
                 else if (last)                next_phase = RECOVER;
        RECOVER: if (count == '0 && !hi_alone) next_phase = FAILED;
                 else if (last)                next_phase = DONE;
        default: next_phase = phase;
      endcase
    end
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      phase <= SETTLE;
      count <= '0;
    end else if (pd_b) begin
      phase <= next_phase;
      if (next_phase != phase)                 count <= '0;
      else if (phase != DONE && phase != FAILED) count <= count + 1'b1;
    end
  end

  // OUTPUTS
  // Each is its own flop, set from the next phase, so that the switched current and the
  // host see no decoding glitch.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      ready     <= 1'b0;
      test_up   <= 1'b0;
      test_down <= 1'b0;
      test_fail <= 1'b0;
    end else if (pd_b) begin
      ready     <= next_phase == DONE;
      test_up   <= next_phase == UP;
      test_down <= next_phase == DOWN;
      test_fail <= next_phase == FAILED;
    end
  end

  // ALARM GATING
  // The decisions pass straight through once ready, so the step delay gets no clock latency.
  // Code 11, both alarms, marks a difference beyond the input range.
  assign alarm_hi = (hi | range) & ready;
  assign alarm_lo = (lo | range) & ready;

endmodule
