// Successive-approximation search of the trim DAC code at enable.

module cal_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       decision,  // 1 when out is above ref
    input  logic       extend,    // range mode asked for
    output logic [5:0] code,
    output logic       en_cmp,
    output logic       done,
    output logic       cancel_on  // mean cancellation switched on
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    SEARCH,
    HOLD
  } state_t;

  // RESET SYNCHRONISER
  // en clears both flops at once and is released through two clock edges.
  logic [1:0] enable_sync;
  logic       run;

  always_ff @(posedge clk or negedge en) begin
    if (!en) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], 1'b1};
  end

  assign run = enable_sync[1];

  // SEQUENCE
  state_t     state;
  logic [1:0] settle_count;
  logic [5:0] trial;

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      state        <= IDLE;
      settle_count <= 2'd0;
      trial        <= 6'b000000;
      code         <= 6'b100000;
      en_cmp       <= 1'b0;
      done         <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state        <= SETTLE;
          settle_count <= 2'd0;
          en_cmp       <= 1'b1;
        end

        SETTLE: begin
          settle_count <= settle_count + 2'd1;
          if (settle_count == 2'd3) begin
            state <= SEARCH;
            trial <= 6'b100000;
          end
        end

        // The decision at this edge belongs to the code set at the edge before.
        SEARCH: begin
          code  <= (decision ? code & ~trial : code) | (trial >> 1);
          trial <= trial >> 1;
          if (trial[0]) begin
            state  <= HOLD;
            en_cmp <= 1'b0;
            done   <= 1'b1;
          end
        end

        default: state <= HOLD;
      endcase
    end
  end

  // RANGE MODE
  // A plain AND rather than a flop, because the clock may stop after done: extend acts at once, and en falling
  // clears done, and with it cancel_on, through the synchroniser's asynchronous reset.
  assign cancel_on = extend & done;

endmodule
