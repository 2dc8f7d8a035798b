// Reset test of the sequencer from power-up with en high, in the checker model and on its own.
`timescale 1ns / 1ps

// SEQUENCER_INSTANCE, the name of the model's sequencer, is defined on the command line.

module reset_tb;

  localparam real PERIOD = 40.0;     // 25 MHz
  localparam real VREF = 1.65;
  localparam real FAR = 0.3;         // six times the window's half-width at vd = 0
  localparam real OUT_OF_RANGE = 1.2; // V of vd, beyond the range trip
  localparam real ASSERT_AT = 413.0;
  localparam real RELEASE_AT = 813.0;
  localparam real ENABLE_AT = 913.0;
  localparam real END_AT = 4013.0;   // ready has risen on a running clock by then

  // Outputs are judged at these instants after rst_n is asserted. Just before it the flops
  // must still be unknown.
  localparam int INSTANTS = 6;
  localparam real BEFORE = ASSERT_AT - 1.0;

  function automatic real instant_at(input int instant);
    case (instant)
      0: return ASSERT_AT + 0.1;
      1: return ASSERT_AT + 200.0;
      2: return RELEASE_AT - 0.1;
      3: return RELEASE_AT + 0.1;
      4: return ENABLE_AT + 200.0;
      default: return END_AT - 1.0;
    endcase
  endfunction

  localparam int STATES = 4;  // clock running, stopped low, stopped high, stopped with the reset
  localparam int ENABLES = 2; // en held high through the reset, or taken low with it

  int unknown_outputs = 0;
  int checked_outputs = 0;
  int known_at_power_up = 0;
  int cases = 0;

  // An output that is x or z after the reset counts once at each instant it is seen.
  task automatic judge_one(input string where, input string name, input logic value);
    checked_outputs++;
    if (value !== 1'b0 && value !== 1'b1) begin
      unknown_outputs++;
      $display("UNKNOWN at %0.1f ns: %s %s is %b", $realtime, where, name, value);
    end
  endtask

  task automatic judge(input string where, input logic alarm_hi, input logic alarm_lo,
                       input logic ready, input logic pd_b, input logic test_up,
                       input logic test_down, input logic test_fail);
    judge_one(where, "alarm_hi", alarm_hi);
    judge_one(where, "alarm_lo", alarm_lo);
    judge_one(where, "ready", ready);
    judge_one(where, "pd_b", pd_b);
    judge_one(where, "test_up", test_up);
    judge_one(where, "test_down", test_down);
    judge_one(where, "test_fail", test_fail);
  endtask

  logic clk_running = 1'b0;
  logic clk_to_reset = 1'b0;
  always #(PERIOD / 2) begin
    clk_running = ~clk_running;
    if ($realtime < ASSERT_AT) clk_to_reset = clk_running;
  end

  function automatic logic clock_of(input int state, input logic running, input logic to_reset);
    case (state)
      0: return running;
      1: return 1'b0;
      2: return 1'b1;
      default: return to_reset;
    endcase
  endfunction

  function automatic string case_name(input int enable, input int clock, input int tested);
    string name;
    name = {enable ? "en low in reset, " : "en high, ", tested ? "test high, clock " : "test low, clock "};
    case (clock)
      0: return {name, "running"};
      1: return {name, "stopped low"};
      2: return {name, "stopped high"};
      default: return {name, "stopped at the reset"};
    endcase
  endfunction

  // MODEL
  // Every mix of en, clock, test and vc inside, above and below the window, and a difference
  // beyond the range trip.
  for (genvar enable = 0; enable < ENABLES; enable++) begin : model_en
    for (genvar clock = 0; clock < STATES; clock++) begin : model_clock
      for (genvar tested = 0; tested < 2; tested++) begin : model_test
        for (genvar place = 0; place < 4; place++) begin : model_vc
          localparam real VC = place == 1 ? FAR : place == 2 ? -FAR : 0.0;
          localparam real VD = place == 3 ? OUT_OF_RANGE : 0.0;
          real v1 = VREF + VC + VD / 2.0, v2 = VREF + VC - VD / 2.0, vref = VREF;
          logic en = 1'b1, rst_n = 1'b1, test = tested;
          logic alarm_hi, alarm_lo, ready, test_fail;
          wire clk = clock_of(clock, clk_running, clk_to_reset);
          string where;

          checker_model dut (.v1, .v2, .vref, .en, .clk, .rst_n, .test,
                             .alarm_hi, .alarm_lo, .ready, .test_fail);

          initial begin
            where = $sformatf("model with %s, vc %0.1f V, vd %0.1f V:", case_name(enable, clock, tested), VC, VD);
            cases++;
            #(BEFORE);
            if (dut.`SEQUENCER_INSTANCE.ready !== 1'bx) begin
              known_at_power_up++;
              $display("NOT UNKNOWN at power-up: %s ready is %b", where, dut.`SEQUENCER_INSTANCE.ready);
            end
            #(ASSERT_AT - BEFORE);
            rst_n = 1'b0;
            if (enable) en = 1'b0;
            #(RELEASE_AT - ASSERT_AT);
            rst_n = 1'b1;
            #(ENABLE_AT - RELEASE_AT);
            en = 1'b1;
          end

          for (genvar instant = 0; instant < INSTANTS; instant++) begin : check
            initial begin
              #(instant_at(instant));
              judge(where, alarm_hi, alarm_lo, ready, dut.`SEQUENCER_INSTANCE.pd_b,
                    dut.`SEQUENCER_INSTANCE.test_up, dut.`SEQUENCER_INSTANCE.test_down, test_fail);
            end
          end
        end
      end
    end
  end

  // SEQUENCER ALONE
  // Every mix of en, clock, test and the decisions hi, lo and range.
  for (genvar enable = 0; enable < ENABLES; enable++) begin : alone_en
    for (genvar clock = 0; clock < STATES; clock++) begin : alone_clock
      for (genvar tested = 0; tested < 2; tested++) begin : alone_test
        for (genvar decisions = 0; decisions < 8; decisions++) begin : alone_decisions
          logic en = 1'b1, rst_n = 1'b1, test = tested;
          logic hi = decisions[2], lo = decisions[1], range = decisions[0];
          logic pd_b, ready, alarm_hi, alarm_lo, test_up, test_down, test_fail;
          wire clk = clock_of(clock, clk_running, clk_to_reset);
          string where;

          sequencer dut (.clk, .en, .rst_n, .test, .hi, .lo, .range, .pd_b, .ready,
                         .alarm_hi, .alarm_lo, .test_up, .test_down, .test_fail);

          initial begin
            where = $sformatf("sequencer with %s, hi %b lo %b range %b:", case_name(enable, clock, tested),
                              hi, lo, range);
            cases++;
            #(BEFORE);
            if (ready !== 1'bx) begin
              known_at_power_up++;
              $display("NOT UNKNOWN at power-up: %s ready is %b", where, ready);
            end
            #(ASSERT_AT - BEFORE);
            rst_n = 1'b0;
            if (enable) en = 1'b0;
            #(RELEASE_AT - ASSERT_AT);
            rst_n = 1'b1;
            #(ENABLE_AT - RELEASE_AT);
            en = 1'b1;
          end

          for (genvar instant = 0; instant < INSTANTS; instant++) begin : check
            initial begin
              #(instant_at(instant));
              judge(where, alarm_hi, alarm_lo, ready, pd_b, test_up, test_down, test_fail);
            end
          end
        end
      end
    end
  end

  // SUMMARY
  // A power-up state that is already known means the test never saw the reset act, so no
  // count is given for it.
  initial begin
    #(END_AT);
    if (known_at_power_up > 0) begin
      $display("reset test void: %0d of %0d cases started with ready known", known_at_power_up, cases);
      $finish;
    end
    $display("SUMMARY reset unknown_outputs %0d checks %0d", unknown_outputs, checked_outputs);
    $finish;
  end

endmodule
