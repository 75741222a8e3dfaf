// PRBS7 and PRBS31 generator, 32 bits a cycle

module prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        prbs31,   // 0 = PRBS7 (x^7+x^6+1), 1 = PRBS31 (x^31+x^28+1)
  output logic [31:0] word      // bit 0 first in time
);

  // Fibonacci form, b[n] = b[n-7] ^ b[n-6] or b[n-31] ^ b[n-28], with the
  // newest bit of history in its top bit. PRBS7 keeps its last seven bits in
  // history[30:24].
  function automatic logic [31:0] next7(input logic [6:0] last);
    logic [38:0] stream;
    stream = {32'b0, last};
    for (int i = 0; i < 32; i++)
      stream[7 + i] = stream[i] ^ stream[i + 1];
    next7 = stream[38:7];
  endfunction

  function automatic logic [31:0] next31(input logic [30:0] last);
    logic [62:0] stream;
    stream = {32'b0, last};
    for (int i = 0; i < 32; i++)
      stream[31 + i] = stream[i] ^ stream[i + 3];
    next31 = stream[62:31];
  endfunction

  logic [30:0] history;

  assign word = prbs31 ? next31(history) : next7(history[30:24]);

  // The seed is all ones. The register holds its seed while disabled, so the
  // first word after enable rises starts at the first bit of the sequence.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      history <= '1;
    else if (!enable)
      history <= '1;
    else if (prbs31)
      history <= word[31:1];
    else
      history <= {word[31:25], 24'hffffff};

endmodule
