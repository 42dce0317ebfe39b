// Self-checking bench of cal_sar against a behavioural model of the offset loop.

`timescale 1ns / 1ps

module cal_sar_bench;

  // LOOP MODEL
  localparam real FEEDBACK_OHM = 5.0e3;
  localparam real DAC_LSB_AMP = 190.5e-9;
  localparam real SOURCE_AMP = 7.0e-6;
  localparam real OPAMP_OFFSET_V = 25.0e-3;  // either sign
  localparam real COMPARATOR_OFFSET_V = 7.0e-3;  // either sign
  localparam real DARK_MAX_AMP = 2.0e-6;

  // SEQUENCE
  localparam real HALF_PERIOD_NS = 25.0;  // 20 MHz
  localparam int PERIOD_TENTHS = 500;
  localparam int COMPARATOR_ON_EDGE = 3;
  localparam int DONE_EDGE = 13;
  localparam int HELD_EDGES = 8;
  localparam logic [5:0] RESET_CODE = 6'b100000;

  // RUN
  localparam int CASES = 400;
  localparam int ABORT_EVERY = 10;  // en falls during the search in one case in ten
  localparam int STOP_EVERY = 4;  // the clock stops after done in about one case in four
  localparam int REPORTED = 20;
  localparam int unsigned SEED = 32'd20261221;

  logic       clk;
  logic       en = 1'b0;
  logic       decision = 1'b0;
  logic       extend = 1'b0;
  logic [5:0] code;
  logic       en_cmp;
  logic       done;
  logic       cancel_on;

  cal_sar sar (
      .clk      (clk),
      .en       (en),
      .decision (decision),
      .extend   (extend),
      .code     (code),
      .en_cmp   (en_cmp),
      .done     (done),
      .cancel_on(cancel_on)
  );

  // CLOCK
  // The calibration clock may stop after done, so the bench can hold clk low between its edges.
  logic clock_phase = 1'b0;
  logic clock_stopped = 1'b0;

  always #(HALF_PERIOD_NS) clock_phase = ~clock_phase;
  assign clk = clock_phase & !clock_stopped;

  // RANDOM NUMBERS
  // A xorshift of our own keeps every case the same in any simulator. The cases and the ignored decisions
  // draw from separate streams, so no two processes share one. The range mode draws from a third, so that
  // the offsets, dark currents and phases of en stay those of the cases before it.
  int unsigned case_state = SEED;
  int unsigned decision_state = ~SEED;
  int unsigned range_state = {SEED[15:0], SEED[31:16]};

  function automatic int unsigned xorshift(int unsigned value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  function automatic int unsigned next_random();
    case_state = xorshift(case_state);
    return case_state;
  endfunction

  function automatic real uniform(real low, real high);
    return low + (high - low) * real'(next_random() >> 8) / 16777216.0;
  endfunction

  function automatic int unsigned next_range();
    range_state = xorshift(range_state);
    return range_state;
  endfunction

  function automatic logic one_in(int every);
    return next_range() % every == 0;
  endfunction

  // from low to high - 1
  function automatic int range_pick(int low, int high);
    return low + int'(next_range() % (high - low));
  endfunction

  // CASE
  real opamp_offset;
  real comparator_offset;
  real dark;
  int  enable_tenths;  // en after a rising edge, in 0.1 ns
  int  case_index;

  // out - ref at the comparator, its own offset included
  function automatic real seen(logic [5:0] trial_code);
    return FEEDBACK_OHM * (dark + real'(trial_code) * DAC_LSB_AMP - SOURCE_AMP) + opamp_offset + comparator_offset;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic logic [5:0] best_code();
    logic [5:0] best = 6'd0;
    for (int trial = 1; trial < 64; trial++) if (magnitude(seen(6'(trial))) < magnitude(seen(best))) best = 6'(trial);
    return best;
  endfunction

  // An exact binary search ends on the largest code the comparator sees at or below zero.
  function automatic logic [5:0] search_code();
    logic [5:0] found = 6'd0;
    for (int trial = 1; trial < 64; trial++) if (seen(6'(trial)) <= 0.0) found = 6'(trial);
    return found;
  endfunction

  // COMPARATOR
  // The comparator evaluates in the low half of the clock and holds its decision for the next rising edge.
  // While en_cmp is low its latch is not clocked, and the bench drives a random decision, which the logic
  // must ignore.
  always @(negedge clk) begin
    #2;
    decision_state = xorshift(decision_state);
    if (en_cmp) decision = seen(code) > 0.0;
    else decision = decision_state[31];
  end

  // CHECKS
  int failures = 0;
  int checks = 0;
  logic [63:0] codes_seen = 64'd0;

  // RANGE MODE COVERAGE
  int extend_before = 0;  // extend changed with en low
  int extend_during = 0;  // extend changed in the search, before done
  int extend_after = 0;  // extend changed after done, the clock running
  int extend_stopped = 0;  // extend changed after done, the clock stopped
  int rose_with_done = 0;  // cancel_on rose on the done edge
  int fell_with_enable = 0;  // en fell with cancel_on high

  task automatic expect_true(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= REPORTED)
        $display("FAIL case %0d at %.1f ns: %s (op-amp %.2f mV, comparator %.2f mV, dark %.3f uA, en %.2f ns after an edge)",
                 case_index, $realtime, what, opamp_offset * 1e3, comparator_offset * 1e3, dark * 1e6, enable_tenths / 10.0);
    end
  endtask

  task automatic expect_idle(input string when);
    expect_true(code == RESET_CODE, $sformatf("code %b, not 100000, %s", code, when));
    expect_true(!done, $sformatf("done high %s", when));
    expect_true(!en_cmp, $sformatf("en_cmp high %s", when));
    expect_true(!cancel_on, $sformatf("cancel_on high %s", when));
  endtask

  // Steps of a fixed delay keep every delay known at compile time, so no simulator need allow for #0.
  task automatic wait_tenths(int tenths);
    repeat (tenths) #0.1;
  endtask

  // en falls at a random point of the cycle, at least 5 ns from an edge, and is checked 1 ns later.
  // cancel_on must fall at once, with no clock edge, so it is checked 0.1 ns after en too.
  task automatic drop_enable();
    wait_tenths(int'(uniform(40.0, 440.0)));
    if (cancel_on) fell_with_enable++;
    en = 1'b0;
    #0.1;
    expect_true(!cancel_on, "cancel_on high 0.1 ns after en fell");
    #0.9;
    expect_idle("just after en fell");
  endtask

  // extend changes asynchronously, the given time after a check point, and cancel_on must follow at once.
  task automatic toggle_extend(input int tenths, input logic done_expected, input string when);
    wait_tenths(tenths);
    extend = ~extend;
    #0.1;
    expect_true(cancel_on == (extend && done_expected),
                $sformatf("cancel_on %b 0.1 ns after extend went %b %s", cancel_on, extend, when));
  endtask

  // CASES
  // Every check samples the outputs 1 ns after a rising edge, or 0.1 ns after en or extend changes. en rises
  // between two rising edges, at least 0.1 ns from either, so the first edge after it is the synchroniser's
  // first, and done must be low after edges 1 to 12 and high after edge 13. An en inside a flop's aperture can
  // take one edge more in silicon, which no RTL simulation shows. cancel_on is extend and done: extend changes
  // with en low, in the search, after done with the clock running or stopped, and at random when en falls.
  // With the clock running each change lies 2 to 41 ns after a check point, so no change meets a clock edge.
  initial begin
    logic [5:0] final_code;
    logic [5:0] best;
    logic [5:0] expected;
    int abort_edge;
    logic extend_early;
    int extend_edge;
    logic stop_clock;

    repeat (3) @(posedge clk);

    for (case_index = 0; case_index < CASES; case_index++) begin

      // The first eight cases are the corners of the offsets and the dark current.
      if (case_index < 8) begin
        opamp_offset = case_index[0] ? OPAMP_OFFSET_V : -OPAMP_OFFSET_V;
        comparator_offset = case_index[1] ? COMPARATOR_OFFSET_V : -COMPARATOR_OFFSET_V;
        dark = case_index[2] ? DARK_MAX_AMP : 0.0;
      end else begin
        opamp_offset = uniform(-OPAMP_OFFSET_V, OPAMP_OFFSET_V);
        comparator_offset = uniform(-COMPARATOR_OFFSET_V, COMPARATOR_OFFSET_V);
        dark = uniform(0.0, DARK_MAX_AMP);
      end
      case (case_index % 8)
        0: enable_tenths = 1;
        1: enable_tenths = PERIOD_TENTHS - 1;
        default: enable_tenths = 1 + int'(next_random() % (PERIOD_TENTHS - 1));
      endcase
      abort_edge = (case_index % ABORT_EVERY == ABORT_EVERY - 1) ? 1 + int'(next_random() % (DONE_EDGE - 1)) : 0;
      best = best_code();
      expected = search_code();
      extend_early = one_in(2);
      extend_edge = one_in(2) ? 1 + range_pick(0, DONE_EDGE - 1) : 0;
      stop_clock = one_in(STOP_EVERY);

      // EN LOW
      repeat (2 + next_random() % 3) begin
        @(posedge clk);
        #1;
        expect_idle("while en is low");
        if (extend_early) begin
          toggle_extend(range_pick(10, 400), 1'b0, "with en low");
          extend_before++;
          extend_early = 1'b0;
        end
      end
      @(posedge clk);
      wait_tenths(enable_tenths);
      en = 1'b1;

      // SEARCH
      for (int edge_count = 1; edge_count <= DONE_EDGE; edge_count++) begin
        @(posedge clk);
        #1;
        expect_true(done == (edge_count == DONE_EDGE), $sformatf("done %b at edge %0d after en", done, edge_count));
        expect_true(en_cmp == (edge_count >= COMPARATOR_ON_EDGE && edge_count < DONE_EDGE),
                    $sformatf("en_cmp %b at edge %0d after en", en_cmp, edge_count));
        expect_true(cancel_on == (extend && edge_count == DONE_EDGE),
                    $sformatf("cancel_on %b with extend %b at edge %0d after en", cancel_on, extend, edge_count));
        if (edge_count == DONE_EDGE && cancel_on) rose_with_done++;
        if (edge_count == abort_edge) break;
        if (edge_count == extend_edge) begin
          toggle_extend(range_pick(10, 400), 1'b0, $sformatf("after edge %0d", edge_count));
          extend_during++;
        end
      end
      if (abort_edge != 0) begin
        drop_enable();
        continue;
      end

      final_code = code;
      codes_seen[final_code] = 1'b1;
      expect_true((final_code > best ? final_code - best : best - final_code) <= 6'd1,
                  $sformatf("code %0d, best %0d", final_code, best));
      expect_true(final_code == expected, $sformatf("code %0d, not %0d of an exact search", final_code, expected));

      // HOLD
      // extend may change in any cycle after done but the last, whose end belongs to en.
      for (int edge_count = 0; edge_count <= HELD_EDGES; edge_count++) begin
        if (edge_count > 0) begin
          @(posedge clk);
          #1;
          expect_true(code == final_code, $sformatf("code %0d, not held at %0d, edge %0d after done", code, final_code, edge_count));
          expect_true(done, $sformatf("done low, edge %0d after done", edge_count));
          expect_true(!en_cmp, $sformatf("en_cmp high, edge %0d after done", edge_count));
          expect_true(cancel_on == extend,
                      $sformatf("cancel_on %b with extend %b, edge %0d after done", cancel_on, extend, edge_count));
        end
        if (edge_count < HELD_EDGES && one_in(3)) begin
          toggle_extend(range_pick(10, 400), 1'b1, $sformatf("%0d edges after done", edge_count));
          extend_after++;
        end
      end

      // CLOCK STOPPED
      // clk stops low after its falling edge; extend still acts, and en falls with no edge.
      if (stop_clock) begin
        @(negedge clk);
        clock_stopped = 1'b1;
        repeat (1 + range_pick(0, 3)) begin
          toggle_extend(range_pick(100, 1000), 1'b1, "with the clock stopped");
          extend_stopped++;
        end
        expect_true(done && code == final_code, "done or code lost with the clock stopped");
      end
      drop_enable();
      if (stop_clock) begin
        @(negedge clock_phase);
        #1;
        clock_stopped = 1'b0;
      end
    end

    expect_true(extend_before > 0 && extend_during > 0 && extend_after > 0 && extend_stopped > 0,
                "extend never changed in one of the phases");
    expect_true(rose_with_done > 0 && fell_with_enable > 0, "cancel_on never rose with done or fell with en");
    $display("extend changed %0d times with en low, %0d in the search, %0d after done and %0d with the clock stopped",
             extend_before, extend_during, extend_after, extend_stopped);
    $display("cancel_on rose with done in %0d cases and fell with en in %0d", rose_with_done, fell_with_enable);
    $display("final codes seen: %0d of 64", $countones(codes_seen));
    $display("cases = %0d", CASES);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
