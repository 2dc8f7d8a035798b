// Self-checking testbench of the wake-up sequencer inside the checker model.
`timescale 1ns / 1ps

// SEQUENCER_INSTANCE, the name of the model's sequencer, is defined on the command line.
`define CORE dut.`SEQUENCER_INSTANCE

module sequencer_tb;

  localparam real PERIOD = 40.0;        // 25 MHz
  localparam int SYNC_EDGES = 2;
  localparam int SETTLE_CYCLES = 23;
  localparam int READY_EDGES = SYNC_EDGES + SETTLE_CYCLES;
  localparam int DOWN_CYCLES = 8;
  localparam int UP_CYCLES = 6;
  localparam int RECOVER_CYCLES = 10;
  localparam int DOWN_EDGES = READY_EDGES;                 // test_down rises where ready would
  localparam int UP_EDGES = DOWN_EDGES + DOWN_CYCLES;
  localparam int RECOVER_EDGES = UP_EDGES + UP_CYCLES;
  localparam int TESTED_EDGES = RECOVER_EDGES + RECOVER_CYCLES;
  localparam int NEVER = 1000000;
  localparam real DECISION_NS = 250.0;  // the specification's step limit bounds the model's own delay
  localparam real VREF = 1.65;
  localparam real FAR = 0.3;            // six times the window's half-width at vd = 0
  localparam real OUT_OF_RANGE = 1.2;   // V of vd, beyond the range trip
  localparam int PRINTED = 40;

  real v1 = VREF, v2 = VREF, vref = VREF;
  logic en = 1'b1, clk = 1'b0, rst_n = 1'b1, test = 1'b0;
  logic alarm_hi, alarm_lo, ready, test_fail;
  logic running = 1'b1;

  checker_model dut (
    .v1, .v2, .vref, .en, .clk, .rst_n, .test,
    .alarm_hi, .alarm_lo, .ready, .test_fail
  );

  wire pd_b = `CORE.pd_b;
  wire hi = `CORE.hi;
  wire lo = `CORE.lo;
  wire range = `CORE.range;
  wire test_up = `CORE.test_up;
  wire test_down = `CORE.test_down;

  // CHECK COUNTS
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= PRINTED)
        $display("FAIL at %0.3f ns: %s", $realtime, what);
      else if (failures == PRINTED + 1)
        $display("FAIL lines after the first %0d are counted and not printed", PRINTED);
    end
  endtask

  function automatic string state();
    return $sformatf("en %b rst_n %b test %b pd_b %b ready %b alarm_hi %b alarm_lo %b test_up %b test_down %b test_fail %b",
                     en, rst_n, test, pd_b, ready, alarm_hi, alarm_lo, test_up, test_down, test_fail);
  endfunction

  // CLOCK
  // The clock can be held at either level and resumes on its own 20 ns grid.
  always #(PERIOD / 2) if (running) clk = ~clk;

  task automatic stop_clock(input logic level);
    if (clk !== level) @(clk);
    #1 running = 1'b0;
  endtask

  task automatic start_clock();
    running = 1'b1;
  endtask

  // INPUTS
  task automatic set_vc(input real vc, input real vd);
    v1 = VREF + vc + vd / 2.0;
    v2 = VREF + vc - vd / 2.0;
  endtask

  // A step off the clock: 13 ns after a rising edge
  task automatic off_edge();
    @(posedge clk);
    #13;
  endtask

  task automatic edges_then_off_edge(input int count);
    repeat (count) @(posedge clk);
    #13;
  endtask

  // SCOREBOARD
  // Rising edges seen since the last release of en and rst_n, held at zero while either is low.
  // While a release is made on a clock edge the race is judged by its own case, not here.
  int edges = 0;
  bit judged = 1'b1;
  wire clear = !(en === 1'b1 && rst_n === 1'b1);

  always @(posedge clk) if (!clear && edges < 100000) edges++;
  always @(posedge clear) edges = 0;

  // Edges after release at which each output rises, set by each case for the wakes that follow
  int ready_at = READY_EDGES;
  int up_from = NEVER, down_from = NEVER, recover_from = NEVER, fail_at = NEVER;

  task automatic expect_plain();
    ready_at = READY_EDGES;
    up_from = NEVER;
    down_from = NEVER;
    recover_from = NEVER;
    fail_at = NEVER;
  endtask

  task automatic expect_test();
    ready_at = TESTED_EDGES;
    down_from = DOWN_EDGES;
    up_from = UP_EDGES;
    recover_from = RECOVER_EDGES;
    fail_at = NEVER;
  endtask

  // A push is checked in the first cycle of the phase after it, so test_fail rises one edge
  // into that phase.
  task automatic expect_fail_down();
    ready_at = NEVER;
    down_from = DOWN_EDGES;
    up_from = UP_EDGES;
    recover_from = NEVER;
    fail_at = UP_EDGES + 1;
  endtask

  task automatic expect_fail_up();
    ready_at = NEVER;
    down_from = DOWN_EDGES;
    up_from = UP_EDGES;
    recover_from = NEVER;
    fail_at = RECOVER_EDGES + 1;
  endtask

  function automatic bit down_expected();
    return edges >= down_from && edges < UP_EDGES;
  endfunction

  function automatic bit up_expected();
    return edges >= up_from && edges < RECOVER_EDGES && edges < fail_at;
  endfunction

  // Levels a quarter of a cycle after every clock edge
  always @(clk) begin
    #(PERIOD / 8);
    if (judged && $realtime > PERIOD) begin
      check(pd_b === (edges >= SYNC_EDGES) && ready === (edges >= ready_at)
            && test_up === up_expected() && test_down === down_expected()
            && test_fail === (edges >= fail_at),
            $sformatf("%0d edges after release: %s", edges, state()));
    end
  end

  // Every rise, however short
  always @(posedge pd_b) begin
    #0.001;
    if (judged && pd_b === 1'b1)
      check(edges == SYNC_EDGES, $sformatf("pd_b rose %0d edges after release", edges));
  end

  always @(posedge ready) begin
    #0.001;
    if (judged && ready === 1'b1)
      check(edges == ready_at, $sformatf("ready rose %0d edges after release", edges));
  end

  always @(posedge test_up) begin
    #0.001;
    if (judged && test_up === 1'b1)
      check(edges == up_from, $sformatf("test_up rose %0d edges after release", edges));
  end

  always @(posedge test_down) begin
    #0.001;
    if (judged && test_down === 1'b1)
      check(edges == down_from, $sformatf("test_down rose %0d edges after release", edges));
  end

  always @(posedge test_fail) begin
    #0.001;
    if (judged && test_fail === 1'b1)
      check(edges == fail_at, $sformatf("test_fail rose %0d edges after release", edges));
  end

  // Falls only on a clear
  always @(negedge pd_b or negedge ready or negedge test_fail) begin
    #0.001;
    if ($realtime > PERIOD && !clear)
      check(1'b0, $sformatf("pd_b, ready or test_fail fell with en and rst_n high: %s", state()));
  end

  // The phase controls never overlap, and are low outside power-up
  always @(test_up or test_down or pd_b) begin
    #0.001;
    if ($realtime > PERIOD)
      check(!(test_up === 1'b1 && test_down === 1'b1)
            && !((test_up === 1'b1 || test_down === 1'b1) && pd_b !== 1'b1),
            $sformatf("phase controls: %s", state()));
  end

  // The clear acts at once, with or without a clock
  always @(posedge clear) begin
    #0.1;
    if (clear && $realtime > PERIOD)
      check(pd_b === 1'b0 && ready === 1'b0 && alarm_hi === 1'b0 && alarm_lo === 1'b0
            && test_up === 1'b0 && test_down === 1'b0 && test_fail === 1'b0,
            $sformatf("outputs not cleared 0.1 ns after the clear: %s", state()));
  end

  // Gating and unknowns, on every change
  wire leak = (alarm_hi === 1'b1 || alarm_lo === 1'b1) && ready !== 1'b1;
  wire unknown = (^{pd_b, ready, alarm_hi, alarm_lo, test_up, test_down, test_fail}) === 1'bx;

  always @(posedge leak) begin
    #0.001;
    if (leak) check(1'b0, $sformatf("alarm with ready low: %s", state()));
  end

  always @(posedge unknown) begin
    #0.001;
    if (unknown && $realtime > 1.0) check(1'b0, $sformatf("unknown output: %s", state()));
  end

  always @(hi or lo or range or ready) begin
    #0.001;
    if ($realtime > 1.0) check(alarm_hi === ((hi | range) & ready) && alarm_lo === ((lo | range) & ready),
          $sformatf("alarms do not pass the decisions straight through: hi %b lo %b range %b, %s",
                    hi, lo, range, state()));
  end

  // ALARM FOLLOWING
  real longest_wait = 0.0;

  // Waits up to the decision delay for the alarms to reach a pair of levels, then holds them.
  task automatic expect_alarms(input logic want_hi, input logic want_lo, input string what);
    real waited = 0.0;
    while (!(alarm_hi === want_hi && alarm_lo === want_lo) && waited < DECISION_NS) begin
      #1;
      waited += 1.0;
    end
    check(alarm_hi === want_hi && alarm_lo === want_lo,
          $sformatf("%s: alarms %b%b after %0.0f ns, not %b%b", what, alarm_hi, alarm_lo, waited, want_hi, want_lo));
    if (waited > longest_wait) longest_wait = waited;
    repeat (20) begin
      #5;
      if (!(alarm_hi === want_hi && alarm_lo === want_lo)) begin
        check(1'b0, $sformatf("%s: alarms left %b%b: %s", what, want_hi, want_lo, state()));
        break;
      end
    end
  endtask

  task automatic follow_window(input string how);
    set_vc(0.0, 0.0);
    expect_alarms(1'b0, 1'b0, {how, ", vc at zero"});
    set_vc(FAR, 0.0);
    expect_alarms(1'b1, 1'b0, {how, ", vc far above"});
    set_vc(0.0, 0.0);
    expect_alarms(1'b0, 1'b0, {how, ", back inside from above"});
    set_vc(-FAR, 0.0);
    expect_alarms(1'b0, 1'b1, {how, ", vc far below"});
    set_vc(0.0, 0.0);
    expect_alarms(1'b0, 1'b0, {how, ", back inside from below"});

    // The window at 400 mV difference is 100 mV wide each side. The difference moves first, so
    // that the window has widened before vc leaves zero.
    set_vc(0.0, 0.4);
    expect_alarms(1'b0, 1'b0, {how, ", vd 0.4 V"});
    set_vc(0.05, 0.4);
    expect_alarms(1'b0, 1'b0, {how, ", vc 50 mV above at vd 0.4 V"});
    set_vc(0.25, 0.4);
    expect_alarms(1'b1, 1'b0, {how, ", vc 250 mV above at vd 0.4 V"});
    set_vc(0.0, -0.4);
    expect_alarms(1'b0, 1'b0, {how, ", vd -0.4 V"});
    set_vc(-0.05, -0.4);
    expect_alarms(1'b0, 1'b0, {how, ", vc 50 mV below at vd -0.4 V"});
    set_vc(-0.25, -0.4);
    expect_alarms(1'b0, 1'b1, {how, ", vc 250 mV below at vd -0.4 V"});
    set_vc(0.0, 0.0);
    expect_alarms(1'b0, 1'b0, {how, ", back to zero"});

    // Code 11: beyond the range trip the window is wide, so range alone raises both alarms.
    set_vc(0.0, 0.4);
    expect_alarms(1'b0, 1'b0, {how, ", vd 0.4 V before code 11"});
    set_vc(0.0, OUT_OF_RANGE);
    expect_alarms(1'b1, 1'b1, {how, ", vd 1.2 V"});
    set_vc(0.0, 0.4);
    expect_alarms(1'b0, 1'b0, {how, ", vd back to 0.4 V"});
    set_vc(0.0, -OUT_OF_RANGE);
    expect_alarms(1'b1, 1'b1, {how, ", vd -1.2 V"});
    set_vc(0.0, -0.4);
    expect_alarms(1'b0, 1'b0, {how, ", vd back to -0.4 V"});
    set_vc(0.0, 0.0);
    expect_alarms(1'b0, 1'b0, {how, ", back to zero after code 11"});
  endtask

  // FORCED DECISIONS
  // The bench holds the model's hi, lo or range at a wrong level from the rise of a phase
  // control until the next clear, so that the phase's check fails.
  localparam int HI_LOW_IN_UP = 1;
  localparam int LO_HIGH_IN_UP = 2;
  localparam int RANGE_IN_UP = 3;
  localparam int LO_LOW_IN_DOWN = 4;
  localparam int HI_HIGH_IN_DOWN = 5;
  localparam int RANGE_IN_DOWN = 6;

  int fault = 0;

  always @(posedge test_up)
    case (fault)
      HI_LOW_IN_UP:  force dut.hi = 1'b0;
      LO_HIGH_IN_UP: force dut.lo = 1'b1;
      RANGE_IN_UP:   force dut.range = 1'b1;
      default: ;
    endcase

  always @(posedge test_down)
    case (fault)
      LO_LOW_IN_DOWN:  force dut.lo = 1'b0;
      HI_HIGH_IN_DOWN: force dut.hi = 1'b1;
      RANGE_IN_DOWN:   force dut.range = 1'b1;
      default: ;
    endcase

  always @(posedge clear) begin
    release dut.hi;
    release dut.lo;
    release dut.range;
  end

  function automatic string fault_name(input int code);
    case (code)
      HI_LOW_IN_UP:    return "hi low in the up phase";
      LO_HIGH_IN_UP:   return "lo high in the up phase";
      RANGE_IN_UP:     return "range high in the up phase";
      LO_LOW_IN_DOWN:  return "lo low in the down phase";
      HI_HIGH_IN_DOWN: return "hi high in the down phase";
      RANGE_IN_DOWN:   return "range high in the down phase";
      default:         return "no fault";
    endcase
  endfunction

  // WAKE KINDS
  localparam int PLAIN = 0;     // test low
  localparam int TESTED = 1;    // test high, the self-test passes
  localparam int SKIPPED = 2;   // test high with a decision standing at the end of the count
  localparam int FAIL_UP = 3;
  localparam int FAIL_DOWN = 4;

  task automatic expect_kind(input int kind);
    case (kind)
      TESTED:    expect_test();
      FAIL_UP:   expect_fail_up();
      FAIL_DOWN: expect_fail_down();
      default:   expect_plain();
    endcase
  endtask

  // CASES
  task automatic idle(input int cycles);
    en = 1'b0;
    repeat (cycles) @(posedge clk);
    #13;
  endtask

  task automatic expect_levels(input logic want_pd_b, input logic want_ready, input string what);
    check(pd_b === want_pd_b && ready === want_ready,
          $sformatf("%s: pd_b %b ready %b, not %b %b", what, pd_b, ready, want_pd_b, want_ready));
  endtask

  // en high for a whole number of cycles, raised at a given time after a rising edge, with
  // test held high through it unless the wake is plain
  task automatic wake_for(input int cycles, input real phase, input real vc, input real vd,
                          input int kind, input int fault_code);
    string what;
    bit out_of_range;
    what = $sformatf("en high %0d cycles from %0.0f ns after an edge, test %0d, %s",
                     cycles, phase, kind != PLAIN, fault_name(fault_code));
    out_of_range = vd > 1.0 || vd < -1.0;
    expect_kind(kind);
    fault = fault_code;
    test = kind != PLAIN;
    set_vc(vc, vd);
    @(posedge clk);
    #(phase);
    en = 1'b1;
    if (cycles == 0) begin
      #((PERIOD - phase) / 2.0);
      expect_levels(1'b0, 1'b0, what);
    end else begin
      #(cycles * PERIOD - 1.0);
      expect_levels(cycles >= SYNC_EDGES, cycles >= ready_at, what);
      check(test_fail === (cycles >= fail_at), $sformatf("%s: test_fail %b", what, test_fail));
      if (cycles >= ready_at + 8)
        check(alarm_hi === (vc > 0.0 || out_of_range) && alarm_lo === (vc < 0.0 || out_of_range),
              $sformatf("%s: alarms %b%b with vc %0.2f V, vd %0.2f V", what, alarm_hi, alarm_lo, vc, vd));
      #1;
    end
    en = 1'b0;
    #0.1;
    expect_levels(1'b0, 1'b0, {what, ", after en fell"});
    check(test_fail === 1'b0, {what, ": test_fail after en fell"});
    idle(3);
    test = 1'b0;
    fault = 0;
    expect_plain();
  endtask

  task automatic enable_for(input int cycles, input real phase, input real vc);
    wake_for(cycles, phase, vc, 0.0, PLAIN, 0);
  endtask

  // rst_n pulled low after a number of edges of a wake of the given kind, then released off
  // the clock; the wake must start again from the top.
  task automatic reset_during(input int cycles, input int kind, input int fault_code);
    string what;
    what = $sformatf("rst_n low after %0d edges, test %0d, %s", cycles, kind != PLAIN,
                     fault_name(fault_code));
    expect_kind(kind);
    fault = fault_code;
    test = kind != PLAIN;
    set_vc(0.0, 0.0);
    off_edge();
    en = 1'b1;
    edges_then_off_edge(cycles);
    rst_n = 1'b0;
    #0.1;
    expect_levels(1'b0, 1'b0, what);
    check(test_up === 1'b0 && test_down === 1'b0 && test_fail === 1'b0, {what, ": test outputs"});
    edges_then_off_edge(2);
    rst_n = 1'b1;
    edges_then_off_edge(TESTED_EDGES + 4);
    expect_levels(1'b1, kind == PLAIN || kind == TESTED, {what, ", whole wake after the release"});
    check(test_fail === (kind == FAIL_UP || kind == FAIL_DOWN), {what, ": test_fail after the release"});
    idle(3);
    test = 1'b0;
    fault = 0;
    expect_plain();
  endtask

  // A release on a clock edge races it: pd_b then comes one or two edges later, and ready
  // exactly the settling count after pd_b.
  task automatic release_on_edge(input bit by_reset);
    int pd_b_edge = -1, ready_edge = -1;
    string what;
    what = by_reset ? "rst_n released on a clock edge" : "en raised on a clock edge";
    judged = 1'b0;
    if (by_reset) begin
      en = 1'b1;
      rst_n = 1'b0;
    end else begin
      rst_n = 1'b1;
      en = 1'b0;
    end
    off_edge();
    @(posedge clk);
    if (by_reset) rst_n = 1'b1;
    else          en = 1'b1;
    for (int edge_count = 1; edge_count <= READY_EDGES + 4; edge_count++) begin
      @(posedge clk);
      #5;
      check((^{pd_b, ready}) !== 1'bx, {what, ": unknown pd_b or ready"});
      if (pd_b === 1'b1 && pd_b_edge < 0) pd_b_edge = edge_count;
      if (ready === 1'b1 && ready_edge < 0) ready_edge = edge_count;
    end
    check(pd_b_edge == 1 || pd_b_edge == 2, $sformatf("%s: pd_b at edge %0d", what, pd_b_edge));
    check(ready_edge - pd_b_edge == SETTLE_CYCLES,
          $sformatf("%s: ready %0d edges after pd_b", what, ready_edge - pd_b_edge));
    idle(3);
    rst_n = 1'b1;
    judged = 1'b1;
  endtask

  logic held_pd_b, held_ready;

  task automatic hold_stopped(input real duration, input string what);
    held_pd_b = pd_b;
    held_ready = ready;
    repeat (int'(duration / 10.0)) begin
      #10;
      if (pd_b !== held_pd_b || ready !== held_ready) begin
        check(1'b0, $sformatf("%s: moved with the clock stopped: %s", what, state()));
        break;
      end
    end
    check(pd_b === held_pd_b && ready === held_ready, {what, ": held with the clock stopped"});
  endtask

  int lengths_around_ready[] = '{READY_EDGES - 1, READY_EDGES, READY_EDGES + 1, TESTED_EDGES + 4};
  int lengths_around_up_check[] = '{UP_EDGES + 2, RECOVER_EDGES, RECOVER_EDGES + 1,
                                    RECOVER_EDGES + 2, TESTED_EDGES + 4};
  int lengths_around_down_check[] = '{DOWN_EDGES + 2, UP_EDGES, UP_EDGES + 1, UP_EDGES + 2,
                                      TESTED_EDGES + 4};
  int reset_points[] = '{1, 10, DOWN_EDGES + 3, UP_EDGES + 2, RECOVER_EDGES + 3,
                         TESTED_EDGES + 5};

  // Both start high, so that the clear at 1 ns is a real edge.
  initial begin
    set_vc(FAR, 0.0);
    #1;
    rst_n = 1'b0;
    en = 1'b0;
    #112 rst_n = 1'b1;
    idle(3);

    // ENABLE LENGTHS
    for (int cycles = 0; cycles <= 45; cycles++) begin
      enable_for(cycles, 13.0, (cycles % 2) ? -FAR : FAR);
      enable_for(cycles, 39.0, (cycles % 2) ? FAR : -FAR);
    end
    enable_for(50, 13.0, FAR);
    enable_for(60, 39.0, -FAR);
    enable_for(80, 13.0, -FAR);
    enable_for(120, 39.0, FAR);

    // SELF-TEST LENGTHS
    // en falls in every cycle of a passing self-test and after it.
    for (int cycles = 0; cycles <= TESTED_EDGES + 6; cycles++)
      wake_for(cycles, (cycles % 2) ? 13.0 : 39.0, 0.0, 0.0, TESTED, 0);
    wake_for(80, 13.0, 0.0, 0.4, TESTED, 0);
    wake_for(80, 39.0, 0.0, -0.4, TESTED, 0);

    // A decision standing at the end of the count skips the test.
    foreach (lengths_around_ready[index]) begin
      wake_for(lengths_around_ready[index], 13.0, FAR, 0.0, SKIPPED, 0);
      wake_for(lengths_around_ready[index], 39.0, -FAR, 0.0, SKIPPED, 0);
      wake_for(lengths_around_ready[index], 13.0, 0.0, OUT_OF_RANGE, SKIPPED, 0);
      wake_for(lengths_around_ready[index], 39.0, 0.0, -OUT_OF_RANGE, SKIPPED, 0);
    end

    // Failed phases, with en falling before, at and after the failure
    for (int code = HI_LOW_IN_UP; code <= RANGE_IN_UP; code++)
      foreach (lengths_around_up_check[index])
        wake_for(lengths_around_up_check[index], (index % 2) ? 13.0 : 39.0, 0.0, 0.0, FAIL_UP, code);
    for (int code = LO_LOW_IN_DOWN; code <= RANGE_IN_DOWN; code++)
      foreach (lengths_around_down_check[index])
        wake_for(lengths_around_down_check[index], (index % 2) ? 13.0 : 39.0, 0.0, 0.0, FAIL_DOWN, code);

    // RESET IN EACH STATE
    // Settling, up, down, recovery and ready of a passing test, and a failed test
    foreach (reset_points[index]) begin
      reset_during(reset_points[index], TESTED, 0);
      reset_during(reset_points[index], PLAIN, 0);
    end
    reset_during(RECOVER_EDGES + 3, FAIL_UP, HI_LOW_IN_UP);
    reset_during(UP_EDGES + 3, FAIL_DOWN, LO_LOW_IN_DOWN);
    reset_during(DOWN_EDGES + 3, FAIL_UP, RANGE_IN_UP);

    // EN FALLING AROUND READY
    set_vc(FAR, 0.0);
    off_edge();
    en = 1'b1;
    edges_then_off_edge(READY_EDGES - 1);
    #26;
    en = 1'b0;
    #0.1 expect_levels(1'b0, 1'b0, "en fell 1 ns before the ready edge");
    edges_then_off_edge(2);
    expect_levels(1'b0, 1'b0, "after en fell 1 ns before the ready edge");

    en = 1'b1;
    repeat (READY_EDGES) @(posedge clk);
    en = 1'b0;
    #0.1 expect_levels(1'b0, 1'b0, "en fell on the ready edge");
    edges_then_off_edge(2);
    expect_levels(1'b0, 1'b0, "after en fell on the ready edge");

    en = 1'b1;
    repeat (READY_EDGES) @(posedge clk);
    #0.001 en = 1'b0;
    #0.1 expect_levels(1'b0, 1'b0, "en fell 1 ps after the ready edge");
    edges_then_off_edge(2);

    en = 1'b1;
    repeat (READY_EDGES) @(posedge clk);
    #20 expect_levels(1'b1, 1'b1, "half a cycle after the ready edge");
    en = 1'b0;
    #0.1 expect_levels(1'b0, 1'b0, "en fell half a cycle after ready");
    edges_then_off_edge(3);

    // STOPPED CLOCK
    stop_clock(1'b0);
    en = 1'b1;
    hold_stopped(2000.0, "en raised with the clock stopped low");
    expect_levels(1'b0, 1'b0, "en raised with the clock stopped low");
    start_clock();
    edges_then_off_edge(READY_EDGES + 4);
    expect_levels(1'b1, 1'b1, "clock resumed after en");
    idle(3);

    en = 1'b1;
    edges_then_off_edge(1);
    stop_clock(1'b1);
    hold_stopped(1500.0, "stopped high between the synchroniser flops");
    expect_levels(1'b0, 1'b0, "stopped high between the synchroniser flops");
    start_clock();
    edges_then_off_edge(READY_EDGES + 2);
    expect_levels(1'b1, 1'b1, "clock resumed in the synchroniser");
    idle(3);

    en = 1'b1;
    edges_then_off_edge(12);
    stop_clock(1'b1);
    hold_stopped(3000.0, "stopped high mid-count");
    expect_levels(1'b1, 1'b0, "stopped high mid-count");
    start_clock();
    edges_then_off_edge(READY_EDGES - 12 - 1);
    expect_levels(1'b1, 1'b0, "one edge short of ready after a stop");
    edges_then_off_edge(1);
    expect_levels(1'b1, 1'b1, "ready after a stop mid-count");
    idle(3);

    en = 1'b1;
    edges_then_off_edge(READY_EDGES - 1);
    stop_clock(1'b0);
    hold_stopped(2000.0, "stopped low one edge short of ready");
    expect_levels(1'b1, 1'b0, "stopped low one edge short of ready");
    en = 1'b0;
    #0.1 expect_levels(1'b0, 1'b0, "en fell with the clock stopped");
    #100 en = 1'b1;
    hold_stopped(1000.0, "en raised again with the clock stopped");
    start_clock();
    edges_then_off_edge(READY_EDGES + 4);
    expect_levels(1'b1, 1'b1, "restart after en fell with the clock stopped");

    // Straight through with no clock
    stop_clock(1'b1);
    follow_window("clock stopped high after ready");
    start_clock();
    follow_window("clock running after ready");
    idle(3);

    // RESET DURING OPERATION
    set_vc(FAR, 0.0);
    en = 1'b1;
    edges_then_off_edge(20);
    rst_n = 1'b0;
    #0.1 expect_levels(1'b0, 1'b0, "rst_n asserted mid-count");
    edges_then_off_edge(5);
    expect_levels(1'b0, 1'b0, "rst_n held with en high and the clock running");
    rst_n = 1'b1;
    edges_then_off_edge(READY_EDGES + 8);
    expect_levels(1'b1, 1'b1, "restart after rst_n mid-count");
    check(alarm_hi === 1'b1, "alarm_hi back after the restart");

    rst_n = 1'b0;
    #0.1 expect_levels(1'b0, 1'b0, "rst_n asserted after ready");
    check(alarm_hi === 1'b0, "alarm_hi cleared with ready");
    #27 rst_n = 1'b1;
    edges_then_off_edge(1);
    rst_n = 1'b0;
    #0.1 expect_levels(1'b0, 1'b0, "rst_n asserted in the synchroniser");
    #3 rst_n = 1'b1;
    edges_then_off_edge(3);
    rst_n = 1'b0;
    #3 rst_n = 1'b1;
    expect_levels(1'b0, 1'b0, "after a 3 ns rst_n pulse");
    edges_then_off_edge(READY_EDGES + 2);
    expect_levels(1'b1, 1'b1, "restart after a 3 ns rst_n pulse");

    en = 1'b0;
    rst_n = 1'b0;
    off_edge();
    en = 1'b1;
    edges_then_off_edge(READY_EDGES + 2);
    expect_levels(1'b0, 1'b0, "en raised during rst_n");
    rst_n = 1'b1;
    edges_then_off_edge(READY_EDGES);
    expect_levels(1'b1, 1'b1, "released rst_n after en");

    rst_n = 1'b0;
    stop_clock(1'b0);
    hold_stopped(500.0, "rst_n asserted with the clock stopped");
    expect_levels(1'b0, 1'b0, "rst_n asserted with the clock stopped");
    rst_n = 1'b1;
    hold_stopped(500.0, "rst_n released with the clock stopped");
    start_clock();
    edges_then_off_edge(READY_EDGES + 2);
    expect_levels(1'b1, 1'b1, "restart after rst_n with the clock stopped");
    idle(3);

    // RELEASES ON A CLOCK EDGE
    release_on_edge(1'b1);
    release_on_edge(1'b0);

    $display("NOTE the alarms followed vc within %0.0f ns after ready", longest_wait);
    $display("SUMMARY sequencer failures %0d checks %0d", failures, checks);
    $finish;
  end

endmodule
