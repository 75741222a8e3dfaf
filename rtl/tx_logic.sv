// tx_ctrl and tx_ser32 as one block for the flow, with d32 kept inside

module tx_logic (
  input  logic        ck500,
  input  logic        ck2g,
  input  logic        rst_n,
  input  logic [4:0]  reg_addr,
  input  logic        reg_we,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
  input  logic [31:0] tx_data,
  output logic        tx_en,
  output logic [7:0]  d8,
  output logic [2:0]  pre,
  output logic [5:0]  post,
  output logic [6:0]  zq_pu,
  output logic [6:0]  zq_pd,
  output logic [5:0]  level,
  output logic [1:0]  mode,
  output logic        cmp_clk,
  output logic [1:0]  cmp_sel,
  output logic        cmp_swap,
  output logic [5:0]  cmp_trim,
  input  logic        cmp_out,
  input  logic        cmp_done
);

  logic [31:0] d32;

  tx_ctrl ctrl (
    .clk(ck500),
    .rst_n,
    .reg_addr,
    .reg_we,
    .reg_wdata,
    .reg_rdata,
    .tx_data,
    .d32,
    .tx_en,
    .pre,
    .post,
    .zq_pu,
    .zq_pd,
    .level,
    .mode,
    .cmp_clk,
    .cmp_sel,
    .cmp_swap,
    .cmp_trim,
    .cmp_out,
    .cmp_done
  );

  tx_ser32 ser (
    .ck500,
    .ck2g,
    .rst_n,
    .d32,
    .d8
  );

endmodule
