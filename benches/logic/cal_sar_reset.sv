// Reset test of cal_sar: no output bit may be unknown or floating once en low has been clocked.

`timescale 1ns / 1ps

module cal_sar_reset;

  localparam real HALF_PERIOD_NS = 25.0;  // 20 MHz
  localparam int SEARCH_EDGES = 13;
  localparam int HELD_EDGES = 4;
  localparam logic [5:0] CROSSING_CODE = 6'd22;  // out above ref from code 23 up

  // Every flop starts unknown, and so does the comparator's latch until its first evaluation. extend is held
  // high, so that cancel_on shows done's state as well.
  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       decision = 1'bx;
  logic       extend = 1'b1;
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

  always #(HALF_PERIOD_NS) clk = ~clk;

  // COMPARATOR
  always @(negedge clk) begin
    #2;
    if (en_cmp === 1'b1) decision = code > CROSSING_CODE;
  end

  // CHECK POINTS
  int unknown = 0;
  int points = 0;

  task automatic check(input string when);
    logic [8:0] outputs;
    int found;
    outputs = {code, en_cmp, done, cancel_on};
    found = 0;
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if ($isunknown(outputs[bit_index])) found++;
    points++;
    unknown += found;
    if (found != 0)
      $display("UNKNOWN at %.1f ns, %s: code %b, en_cmp %b, done %b, cancel_on %b", $realtime, when, code, en_cmp, done,
               cancel_on);
  endtask

  // SEQUENCE
  // Outputs are sampled 1 ns after each rising edge. en starts low with no falling edge, so the reset only
  // takes effect on a clock edge, and two edges pass with en low before the first check.
  initial begin
    repeat (2) @(posedge clk);
    #1;
    check("after reset");
    @(posedge clk);
    #1;
    check("after reset");

    #10;
    en = 1'b1;
    for (int edge_count = 1; edge_count <= SEARCH_EDGES + HELD_EDGES; edge_count++) begin
      @(posedge clk);
      #1;
      check($sformatf("edge %0d after en", edge_count));
    end

    #10;
    en = 1'b0;
    #1;
    check("just after en fell");
    repeat (2) @(posedge clk);
    #1;
    check("with en low again");

    $display("points = %0d", points);
    $display("unknown = %0d", unknown);
    $finish;
  end

endmodule
