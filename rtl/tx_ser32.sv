// 32-bit word at 500 MHz to eight bits at 2 GHz, bit 0 first

module tx_ser32 (
  input  logic        ck500,
  input  logic        ck2g,
  input  logic        rst_n,
  input  logic [31:0] d32,
  output logic [7:0]  d8
);

  logic       word_toggle;
  logic [1:0] reset_sync;
  logic       fast_rst_n;
  logic       toggle_fall;
  logic       toggle_rise;
  logic       toggle_last;
  logic       load;
  logic [23:0] remainder;

  // Word marker
  always_ff @(posedge ck500 or negedge rst_n)
    if (!rst_n)
      word_toggle <= 1'b0;
    else
      word_toggle <= ~word_toggle;

  // Reset release in the CK2G domain
  always_ff @(posedge ck2g or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign fast_rst_n = reset_sync[1];

  // d32 and the marker change just after CK500 rises, which is also a CK2G
  // rising edge, so neither is taken on that edge, where it would race the skew
  // between the two clocks. The marker is sampled on CK2G falling, at least
  // 250 ps from either launch edge, and the word is loaded on the CK2G rising
  // edge halfway through its CK500 cycle, 1 ns from either launch edge.
  always_ff @(negedge ck2g or negedge fast_rst_n)
    if (!fast_rst_n)
      toggle_fall <= 1'b0;
    else
      toggle_fall <= word_toggle;

  always_ff @(posedge ck2g or negedge fast_rst_n)
    if (!fast_rst_n) begin
      toggle_rise <= 1'b0;
      toggle_last <= 1'b0;
    end else begin
      toggle_rise <= toggle_fall;
      toggle_last <= toggle_rise;
    end

  assign load = toggle_rise ^ toggle_last;

  // Byte shifter
  always_ff @(posedge ck2g or negedge fast_rst_n)
    if (!fast_rst_n) begin
      d8        <= 8'h00;
      remainder <= 24'h000000;
    end else if (load) begin
      d8        <= d32[7:0];
      remainder <= d32[31:8];
    end else begin
      d8        <= remainder[7:0];
      remainder <= {8'h00, remainder[23:8]};
    end

endmodule
