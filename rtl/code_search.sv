// Successive-approximation search of one code against the comparator. We use
// it rather than a tracking counter because a 7-bit code takes 7 decisions
// instead of up to 64 from mid-range, and a wrong decision near the threshold
// still costs only about one code. Each decision is the majority of five
// strobes, and a strobe with no decision in 16 cycles ends the search.

module code_search #(
  parameter int FIRST_SETTLE = 64,
  parameter int SETTLE = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cancel,
  input  logic [6:0] first_bit,    // 64 for 7-bit codes, 32 for 6-bit codes
  input  logic [6:0] lowest,
  input  logic [6:0] highest,
  input  logic       out_raises,   // 1 when cmp_out = 1 asks for a higher code
  output logic [6:0] trial,
  output logic       cmp_clk,
  input  logic       cmp_out,
  input  logic       cmp_done,
  output logic       finished,
  output logic [6:0] result,
  output logic       outward,      // result on a limit, decision pointing past it
  output logic       no_decision
);

  localparam int STROBES = 5;
  localparam int DECISION_WINDOW = 16;
  localparam int SYNC_DELAY = 2;
  localparam int SETTLE_BITS = $clog2((FIRST_SETTLE > SETTLE ? FIRST_SETTLE : SETTLE) + 1);

  typedef enum logic [1:0] {IDLE, SETTLING, STROBING, DECIDING} state_t;

  state_t     state;
  logic [1:0] out_sync;
  logic [1:0] done_sync;
  logic [6:0] code;
  logic [6:0] bit_mask;
  logic       verifying;
  logic [SETTLE_BITS-1:0] settle_count;
  logic [4:0] wait_count;
  logic [2:0] strobe_count;
  logic [2:0] votes;
  logic       raise;
  logic [6:0] sar_code;
  logic [6:0] sar_mask;
  logic [6:0] sar_result;

  // Comparator synchronisers. cmp_out is taken on the edge that first shows
  // cmp_done high, so the comparator must settle cmp_out no later than cmp_done.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      out_sync  <= 2'b00;
      done_sync <= 2'b00;
    end else begin
      out_sync  <= {out_sync[0], cmp_out};
      done_sync <= {done_sync[0], cmp_done};
    end

  // Majority and next code
  assign raise      = votes > 3'(STROBES / 2);
  assign sar_code   = raise ? trial : code;
  assign sar_mask   = bit_mask >> 1;
  assign sar_result = (sar_code < lowest) ? lowest : sar_code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      trial        <= 7'd0;
      code         <= 7'd0;
      bit_mask     <= 7'd0;
      verifying    <= 1'b0;
      settle_count <= '0;
      wait_count   <= 5'd0;
      strobe_count <= 3'd0;
      votes        <= 3'd0;
      cmp_clk      <= 1'b0;
      finished     <= 1'b0;
      result       <= 7'd0;
      outward      <= 1'b0;
      no_decision  <= 1'b0;
    end else begin
      finished <= 1'b0;
      cmp_clk  <= 1'b0;

      if (cancel) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              code         <= 7'd0;
              bit_mask     <= first_bit;
              trial        <= first_bit;
              verifying    <= 1'b0;
              settle_count <= SETTLE_BITS'(FIRST_SETTLE - 1);
              outward      <= 1'b0;
              no_decision  <= 1'b0;
              state        <= SETTLING;
            end

          SETTLING:
            if (settle_count != '0) begin
              settle_count <= settle_count - 1'b1;
            end else begin
              cmp_clk      <= 1'b1;
              wait_count   <= 5'd0;
              strobe_count <= 3'd0;
              votes        <= 3'd0;
              state        <= STROBING;
            end

          // The synchronised cmp_done reflects the pin two edges back, so the
          // samples taken on the 16 edges after the strobe are seen while
          // wait_count runs from 2 to 17. cmp_out goes through the same delay.
          STROBING: begin
            wait_count <= wait_count + 5'd1;
            if (wait_count >= 5'(SYNC_DELAY) && done_sync[1]) begin
              votes        <= votes + {2'b00, out_sync[1] ~^ out_raises};
              strobe_count <= strobe_count + 3'd1;
              if (strobe_count == 3'(STROBES - 1)) begin
                state <= DECIDING;
              end else begin
                cmp_clk    <= 1'b1;
                wait_count <= 5'd0;
              end
            end else if (wait_count == 5'(DECISION_WINDOW + SYNC_DELAY - 1)) begin
              no_decision <= 1'b1;
              finished    <= 1'b1;
              state       <= IDLE;
            end
          end

          // A search that ends on a range limit decides once more at that limit,
          // which tells a clipped code from one that only sits at the end.
          DECIDING:
            if (verifying) begin
              outward  <= (trial == highest && raise) || (trial == lowest && !raise);
              finished <= 1'b1;
              state    <= IDLE;
            end else if (sar_mask != 7'd0) begin
              code         <= sar_code;
              bit_mask     <= sar_mask;
              trial        <= sar_code | sar_mask;
              settle_count <= SETTLE_BITS'(SETTLE - 1);
              state        <= SETTLING;
            end else if (sar_result == lowest || sar_result == highest) begin
              result       <= sar_result;
              trial        <= sar_result;
              verifying    <= 1'b1;
              settle_count <= SETTLE_BITS'(SETTLE - 1);
              state        <= SETTLING;
            end else begin
              result   <= sar_result;
              finished <= 1'b1;
              state    <= IDLE;
            end

          default:
            state <= IDLE;
        endcase
      end
    end

endmodule
