// Self-checking testbench of the wake-up sequencer inside the checker model.
`timescale 1ns / 1ps

// SEQUENCER_INSTANCE, the name of the model's sequencer, is defined on the command line.
`define CORE dut.`SEQUENCER_INSTANCE

module sequencer_tb;

  localparam real PERIOD = 40.0;        // 25 MHz
  localparam int SYNC_EDGES = 2;
  localparam int SETTLE_CYCLES = 23;
  localparam int READY_EDGES = SYNC_EDGES + SETTLE_CYCLES;
  localparam real DECISION_NS = 250.0;  // the specification's step limit bounds the model's own delay
  localparam real VREF = 1.65;
  localparam real FAR = 0.3;            // six times the window's half-width at vd = 0
  localparam int PRINTED = 40;

  real v1 = VREF, v2 = VREF, vref = VREF;
  logic en = 1'b1, clk = 1'b0, rst_n = 1'b1;
  logic alarm_hi, alarm_lo, ready;
  logic running = 1'b1;

  checker_model dut (
    .v1, .v2, .vref, .en, .clk, .rst_n,
    .alarm_hi, .alarm_lo, .ready
  );

  wire pd_b = `CORE.pd_b;
  wire hi = `CORE.hi;
  wire lo = `CORE.lo;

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
    return $sformatf("en %b rst_n %b pd_b %b ready %b alarm_hi %b alarm_lo %b",
                     en, rst_n, pd_b, ready, alarm_hi, alarm_lo);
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

  // Levels a quarter of a cycle after every clock edge
  always @(clk) begin
    #(PERIOD / 8);
    if (judged && $realtime > PERIOD) begin
      check(pd_b === (edges >= SYNC_EDGES) && ready === (edges >= READY_EDGES),
            $sformatf("%0d edges after release: %s", edges, state()));
    end
  end

  // Every rise of pd_b and ready, however short
  always @(posedge pd_b) begin
    #0.001;
    if (judged && pd_b === 1'b1)
      check(edges == SYNC_EDGES, $sformatf("pd_b rose %0d edges after release", edges));
  end

  always @(posedge ready) begin
    #0.001;
    if (judged && ready === 1'b1)
      check(edges == READY_EDGES, $sformatf("ready rose %0d edges after release", edges));
  end

  // Falls only on a clear
  always @(negedge pd_b or negedge ready) begin
    #0.001;
    if ($realtime > PERIOD && !clear)
      check(1'b0, $sformatf("pd_b or ready fell with en and rst_n high: %s", state()));
  end

  // The clear acts at once, with or without a clock
  always @(posedge clear) begin
    #0.1;
    if (clear && $realtime > PERIOD)
      check(pd_b === 1'b0 && ready === 1'b0 && alarm_hi === 1'b0 && alarm_lo === 1'b0,
            $sformatf("outputs not cleared 0.1 ns after the clear: %s", state()));
  end

  // Gating and unknowns, on every change
  wire leak = (alarm_hi === 1'b1 || alarm_lo === 1'b1) && ready !== 1'b1;
  wire unknown = (^{pd_b, ready, alarm_hi, alarm_lo}) === 1'bx;

  always @(posedge leak) begin
    #0.001;
    if (leak) check(1'b0, $sformatf("alarm with ready low: %s", state()));
  end

  always @(posedge unknown) begin
    #0.001;
    if (unknown && $realtime > 1.0) check(1'b0, $sformatf("unknown output: %s", state()));
  end

  always @(hi or lo or ready) begin
    #0.001;
    if ($realtime > 1.0) check(alarm_hi === (hi & ready) && alarm_lo === (lo & ready),
          $sformatf("alarms do not pass the decisions straight through: hi %b lo %b, %s", hi, lo, state()));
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

  // en high for a whole number of cycles, raised at a given time after a rising edge
  task automatic enable_for(input int cycles, input real phase, input real vc);
    string what;
    what = $sformatf("en high %0d cycles from %0.0f ns after an edge", cycles, phase);
    set_vc(vc, 0.0);
    @(posedge clk);
    #(phase);
    en = 1'b1;
    if (cycles == 0) begin
      #((PERIOD - phase) / 2.0);
      expect_levels(1'b0, 1'b0, what);
    end else begin
      #(cycles * PERIOD - 1.0);
      expect_levels(cycles >= SYNC_EDGES, cycles >= READY_EDGES, what);
      if (cycles >= READY_EDGES + 8)
        check(alarm_hi === (vc > 0.0) && alarm_lo === (vc < 0.0),
              $sformatf("%s: alarms %b%b with vc %0.2f V", what, alarm_hi, alarm_lo, vc));
      #1;
    end
    en = 1'b0;
    #0.1;
    expect_levels(1'b0, 1'b0, {what, ", after en fell"});
    idle(3);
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
