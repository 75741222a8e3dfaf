// Reset test: no output of tx_ctrl or tx_ser32 may be X or Z after reset
`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        ck2g = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  reg_addr = '0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_wdata = '0;
  logic [31:0] tx_data = '0;
  logic        cmp_out = 1'b0;
  logic        cmp_done = 1'b0;

  logic [7:0]  reg_rdata;
  logic [31:0] d32;
  logic        tx_en;
  logic [2:0]  pre;
  logic [5:0]  post;
  logic [6:0]  zq_pu;
  logic [6:0]  zq_pd;
  logic [5:0]  level;
  logic [1:0]  mode;
  logic        cmp_clk;
  logic [1:0]  cmp_sel;
  logic        cmp_swap;
  logic [5:0]  cmp_trim;
  logic [7:0]  d8;

  tx_ctrl ctrl (.*);
  tx_ser32 ser (.ck500(clk), .ck2g(ck2g), .rst_n(rst_n), .d32(d32), .d8(d8));

  // CK500 and CK2G rise together
  always #1 clk = ~clk;
  always #0.25 ck2g = ~ck2g;

  localparam int OUTPUTS = 14;
  string names[OUTPUTS] = '{"reg_rdata", "d32", "tx_en", "pre", "post", "zq_pu", "zq_pd", "level",
                            "mode", "cmp_clk", "cmp_sel", "cmp_swap", "cmp_trim", "d8"};
  bit unknown[OUTPUTS];
  int checks = 0;

  function automatic bit [OUTPUTS-1:0] unknowns();
    unknowns = '0;
    unknowns[0]  = $isunknown(reg_rdata);
    unknowns[1]  = $isunknown(d32);
    unknowns[2]  = $isunknown(tx_en);
    unknowns[3]  = $isunknown(pre);
    unknowns[4]  = $isunknown(post);
    unknowns[5]  = $isunknown(zq_pu);
    unknowns[6]  = $isunknown(zq_pd);
    unknowns[7]  = $isunknown(level);
    unknowns[8]  = $isunknown(mode);
    unknowns[9]  = $isunknown(cmp_clk);
    unknowns[10] = $isunknown(cmp_sel);
    unknowns[11] = $isunknown(cmp_swap);
    unknowns[12] = $isunknown(cmp_trim);
    unknowns[13] = $isunknown(d8);
  endfunction

  // Only outputs whose reset value is defined are checked while rst_n is low:
  // tx_en, the FFE codes and the calibration codes.
  localparam bit [OUTPUTS-1:0] DEFINED_IN_RESET = 14'b01_0000_1111_1100;

  task automatic check(input string phase, input bit [OUTPUTS-1:0] mask);
    bit [OUTPUTS-1:0] found;
    found = unknowns() & mask;
    checks++;
    for (int k = 0; k < OUTPUTS; k++)
      if (found[k]) begin
        unknown[k] = 1'b1;
        $display("unknown %s: %s", phase, names[k]);
      end
  endtask

  initial begin
    int count;

    // Asynchronous assert between clock edges, then a check before the next edge
    #3.4 rst_n = 1'b0;
    #0.3 check("at reset assert", DEFINED_IN_RESET);
    repeat (4) @(posedge clk);
    #0.5 check("in reset", DEFINED_IN_RESET);

    // Release after a falling edge, as the reset synchroniser would
    @(negedge clk) rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #0.5 check("after release", '1);
    repeat (200) @(posedge clk);
    #0.5 check("during bring-up", '1);

    // A second reset in the middle of bring-up
    #0.7 rst_n = 1'b0;
    #0.2 check("at second reset", DEFINED_IN_RESET);
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #0.5 check("after second release", '1);

    count = 0;
    for (int k = 0; k < OUTPUTS; k++)
      count += unknown[k];
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
