// Registers, bring-up and data word of the transmitter slice. After reset and
// on every restart we trim the comparator, calibrate the pull-up, the pull-down
// and the level trim, and then enable data. Steps 2 to 4 search once with the
// comparator straight and once swapped and apply the rounded mean of the two
// codes, which cancels what the trim left of the comparator offset.

module tx_ctrl #(
  parameter int STEP_TIMEOUT = 4096,
  parameter int FIRST_SETTLE = 64,
  parameter int SETTLE = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  reg_addr,
  input  logic        reg_we,
  /* verilator lint_off UNUSEDSIGNAL */  // bit 7 is stored by no register
  input  logic [7:0]  reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0]  reg_rdata,
  input  logic [31:0] tx_data,
  output logic [31:0] d32,
  output logic        tx_en,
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

  // Register addresses
  localparam logic [4:0] ADDR_CTRL      = 5'h00;
  localparam logic [4:0] ADDR_PRE       = 5'h01;
  localparam logic [4:0] ADDR_POST      = 5'h02;
  localparam logic [4:0] ADDR_OVERRIDE  = 5'h03;
  localparam logic [4:0] ADDR_ZQ_PU_OVR = 5'h04;
  localparam logic [4:0] ADDR_ZQ_PD_OVR = 5'h05;
  localparam logic [4:0] ADDR_LEVEL_OVR = 5'h06;
  localparam logic [4:0] ADDR_TRIM_OVR  = 5'h07;
  localparam logic [4:0] ADDR_STATUS    = 5'h08;
  localparam logic [4:0] ADDR_TIMEOUT   = 5'h09;
  localparam logic [4:0] ADDR_ZQ_PU     = 5'h0A;
  localparam logic [4:0] ADDR_ZQ_PD     = 5'h0B;
  localparam logic [4:0] ADDR_LEVEL     = 5'h0C;
  localparam logic [4:0] ADDR_CMP_TRIM  = 5'h0D;
  localparam logic [4:0] ADDR_STATE     = 5'h0E;
  localparam logic [4:0] ADDR_PU_A      = 5'h10;
  localparam logic [4:0] ADDR_PU_B      = 5'h11;
  localparam logic [4:0] ADDR_PD_A      = 5'h12;
  localparam logic [4:0] ADDR_PD_B      = 5'h13;
  localparam logic [4:0] ADDR_LVL_A     = 5'h14;
  localparam logic [4:0] ADDR_LVL_B     = 5'h15;

  // Reset codes and agreement limits
  localparam logic [6:0] ZQ_RESET     = 7'd64;
  localparam logic [5:0] TRIM_RESET   = 6'd32;
  localparam logic [5:0] LEVEL_RESET  = 6'd0;
  localparam logic [6:0] ZQ_AGREE     = 7'd6;
  localparam logic [6:0] LEVEL_AGREE  = 7'd12;

  localparam int STEP_COUNT_BITS = $clog2(STEP_TIMEOUT);

  typedef enum logic [2:0] {
    STEP_START     = 3'd0,
    STEP_TRIM      = 3'd1,
    STEP_PULL_UP   = 3'd2,
    STEP_PULL_DOWN = 3'd3,
    STEP_LEVEL     = 3'd4,
    STEP_DATA      = 3'd5
  } step_t;

  // Register block
  logic       prbs_en;
  logic       prbs31;
  logic [2:0] pre_code;
  logic [5:0] post_code;
  logic [3:0] override;
  logic [6:0] zq_pu_ovr;
  logic [6:0] zq_pd_ovr;
  logic [5:0] level_ovr;
  logic [5:0] trim_ovr;
  logic       ctrl_write;
  logic       restart;

  assign ctrl_write = reg_we && reg_addr == ADDR_CTRL;
  assign restart    = ctrl_write && reg_wdata[0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prbs_en   <= 1'b1;
      prbs31    <= 1'b0;
      pre_code  <= 3'd0;
      post_code <= 6'd0;
      override  <= 4'd0;
      zq_pu_ovr <= ZQ_RESET;
      zq_pd_ovr <= ZQ_RESET;
      level_ovr <= LEVEL_RESET;
      trim_ovr  <= TRIM_RESET;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL:      {prbs31, prbs_en} <= reg_wdata[2:1];
        ADDR_PRE:       pre_code  <= reg_wdata[2:0];
        ADDR_POST:      post_code <= reg_wdata[5:0];
        ADDR_OVERRIDE:  override  <= reg_wdata[3:0];
        ADDR_ZQ_PU_OVR: zq_pu_ovr <= reg_wdata[6:0];
        ADDR_ZQ_PD_OVR: zq_pd_ovr <= reg_wdata[6:0];
        ADDR_LEVEL_OVR: level_ovr <= reg_wdata[5:0];
        ADDR_TRIM_OVR:  trim_ovr  <= reg_wdata[5:0];
        default: ;
      endcase
    end

  // Sequencer state
  step_t                      step;
  logic                       swapped;
  logic                       launch;
  logic [STEP_COUNT_BITS-1:0] step_cycles;
  logic                       step_expired;
  logic [3:0]                 failed;
  logic [3:0]                 timed_out;
  logic                       level_clamped;
  logic [5:0]                 found_trim;
  logic [6:0]                 found_pu;
  logic [6:0]                 found_pd;
  logic [5:0]                 found_level;
  logic [6:0]                 pu_a, pu_b, pd_a, pd_b;
  logic [5:0]                 level_a, level_b;
  logic                       outward_a;

  // Search engine
  logic       searching;
  logic [1:0] step_index;
  logic [6:0] first_bit;
  logic [6:0] lowest;
  logic [6:0] highest;
  logic       out_raises;
  logic [6:0] trial;
  logic       search_finished;
  logic [6:0] search_result;
  logic       search_outward;
  logic       search_no_decision;

  assign searching    = step >= STEP_TRIM && step <= STEP_LEVEL;
  assign step_index   = 2'(step - STEP_TRIM);
  assign step_expired = searching && step_cycles == STEP_COUNT_BITS'(STEP_TIMEOUT - 1);

  // Level codes are searched as offset binary (code + 32) so that one
  // unsigned engine serves every step. Its lowest code 1 is level -31.
  always_comb begin
    first_bit  = 7'd64;
    lowest     = 7'd0;
    highest    = 7'd127;
    out_raises = 1'b0;
    case (step)
      STEP_TRIM: begin
        first_bit = 7'd32;
        highest   = 7'd63;
      end
      STEP_PULL_UP:   out_raises = swapped;
      STEP_PULL_DOWN: out_raises = !swapped;
      STEP_LEVEL: begin
        first_bit  = 7'd32;
        lowest     = 7'd1;
        highest    = 7'd63;
        out_raises = swapped;
      end
      default: ;
    endcase
  end

  code_search #(
    .FIRST_SETTLE(FIRST_SETTLE),
    .SETTLE(SETTLE)
  ) search (
    .clk(clk),
    .rst_n(rst_n),
    .start(launch),
    .cancel(restart || step_expired),
    .first_bit(first_bit),
    .lowest(lowest),
    .highest(highest),
    .out_raises(out_raises),
    .trial(trial),
    .cmp_clk(cmp_clk),
    .cmp_out(cmp_out),
    .cmp_done(cmp_done),
    .finished(search_finished),
    .result(search_result),
    .outward(search_outward),
    .no_decision(search_no_decision)
  );

  // Straight and swapped results
  logic [6:0] first_result;
  logic [6:0] mean_code;
  logic [6:0] difference;
  logic       disagree;

  assign first_result = (step == STEP_PULL_UP)   ? pu_a :
                        (step == STEP_PULL_DOWN) ? pd_a : {1'b0, ~level_a[5], level_a[4:0]};

  assign mean_code  = 7'(({1'b0, first_result} + {1'b0, search_result} + 8'd1) >> 1);
  assign difference = (first_result > search_result) ? first_result - search_result
                                                     : search_result - first_result;
  assign disagree   = difference > ((step == STEP_LEVEL) ? LEVEL_AGREE : ZQ_AGREE);

  // Bring-up sequencer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step          <= STEP_START;
      swapped       <= 1'b0;
      launch        <= 1'b0;
      step_cycles   <= '0;
      tx_en         <= 1'b0;
      failed        <= 4'd0;
      timed_out     <= 4'd0;
      level_clamped <= 1'b0;
      found_trim    <= TRIM_RESET;
      found_pu      <= ZQ_RESET;
      found_pd      <= ZQ_RESET;
      found_level   <= LEVEL_RESET;
      pu_a          <= ZQ_RESET;
      pu_b          <= ZQ_RESET;
      pd_a          <= ZQ_RESET;
      pd_b          <= ZQ_RESET;
      level_a       <= LEVEL_RESET;
      level_b       <= LEVEL_RESET;
      outward_a     <= 1'b0;
    end else if (restart) begin
      step          <= STEP_START;
      swapped       <= 1'b0;
      launch        <= 1'b0;
      step_cycles   <= '0;
      tx_en         <= 1'b0;
      failed        <= 4'd0;
      timed_out     <= 4'd0;
      level_clamped <= 1'b0;
      found_trim    <= TRIM_RESET;
      found_pu      <= ZQ_RESET;
      found_pd      <= ZQ_RESET;
      found_level   <= LEVEL_RESET;
      pu_a          <= ZQ_RESET;
      pu_b          <= ZQ_RESET;
      pd_a          <= ZQ_RESET;
      pd_b          <= ZQ_RESET;
      level_a       <= LEVEL_RESET;
      level_b       <= LEVEL_RESET;
      outward_a     <= 1'b0;
    end else begin
      launch <= 1'b0;

      if (step == STEP_START) begin
        step        <= STEP_TRIM;
        swapped     <= 1'b0;
        launch      <= 1'b1;
        step_cycles <= '0;
      end else if (searching) begin
        step_cycles <= step_cycles + 1'b1;

        // A step that ends without a result keeps its reset code.
        if (step_expired || (search_finished && search_no_decision)) begin
          timed_out[step_index] <= 1'b1;
          step                  <= step_t'(step + 3'd1);
          swapped               <= 1'b0;
          launch                <= step != STEP_LEVEL;
          step_cycles           <= '0;
          tx_en                 <= step == STEP_LEVEL;
        end else if (search_finished && step == STEP_TRIM) begin
          found_trim  <= search_result[5:0];
          failed[0]   <= search_outward;
          step        <= STEP_PULL_UP;
          launch      <= 1'b1;
          step_cycles <= '0;
        end else if (search_finished && !swapped) begin
          case (step)
            STEP_PULL_UP:   pu_a    <= search_result;
            STEP_PULL_DOWN: pd_a    <= search_result;
            default:        level_a <= {~search_result[5], search_result[4:0]};
          endcase
          outward_a <= search_outward;
          swapped   <= 1'b1;
          launch    <= 1'b1;
        end else if (search_finished) begin
          case (step)
            STEP_PULL_UP: begin
              pu_b     <= search_result;
              found_pu <= mean_code;
            end
            STEP_PULL_DOWN: begin
              pd_b     <= search_result;
              found_pd <= mean_code;
            end
            default: begin
              level_b       <= {~search_result[5], search_result[4:0]};
              found_level   <= {~mean_code[5], mean_code[4:0]};
              level_clamped <= outward_a || search_outward;
            end
          endcase
          failed[step_index] <= disagree || outward_a || search_outward;
          step               <= step_t'(step + 3'd1);
          swapped            <= 1'b0;
          launch             <= step != STEP_LEVEL;
          step_cycles        <= '0;
          tx_en              <= step == STEP_LEVEL;
        end
      end
    end

  // Applied codes
  logic [6:0] applied_pu;
  logic [6:0] applied_pd;
  logic [5:0] applied_level;
  logic [5:0] applied_trim;
  logic [5:0] level_from_trial;

  // The engine loads its first trial on the edge that takes launch, so the
  // ports take it from first_bit then. Otherwise they would show the last
  // search's final trial for one cycle, and the legs would follow it.
  logic [6:0] port_trial;

  assign port_trial       = launch ? first_bit : trial;
  assign applied_pu       = override[0] ? zq_pu_ovr : found_pu;
  assign applied_pd       = override[1] ? zq_pd_ovr : found_pd;
  assign applied_trim     = override[3] ? trim_ovr  : found_trim;
  assign level_from_trial = {~port_trial[5], port_trial[4:0]};

  // Level -32 has no legs behind it, so an override of -32 is applied as -31.
  assign applied_level = !override[2]             ? found_level :
                         (level_ovr == 6'b100000) ? 6'b100001 : level_ovr;

  // Outputs to the slice
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pre      <= 3'd0;
      post     <= 6'd0;
      zq_pu    <= ZQ_RESET;
      zq_pd    <= ZQ_RESET;
      level    <= LEVEL_RESET;
      cmp_trim <= TRIM_RESET;
      mode     <= 2'b00;
      cmp_sel  <= 2'd0;
      cmp_swap <= 1'b0;
    end else begin
      pre      <= (pre_code == 3'd7) ? 3'd6 : pre_code;
      post     <= (post_code > 6'd47) ? 6'd47 : post_code;
      zq_pu    <= (step == STEP_PULL_UP)   ? port_trial : applied_pu;
      zq_pd    <= (step == STEP_PULL_DOWN) ? port_trial : applied_pd;
      level    <= (step == STEP_LEVEL)     ? level_from_trial : applied_level;
      cmp_trim <= (step == STEP_TRIM)      ? port_trial[5:0] : applied_trim;
      cmp_swap <= swapped;
      case (step)
        STEP_PULL_UP: begin
          mode    <= 2'b10;
          cmp_sel <= 2'd1;
        end
        STEP_PULL_DOWN: begin
          mode    <= 2'b11;
          cmp_sel <= 2'd1;
        end
        STEP_LEVEL: begin
          mode    <= 2'b01;
          cmp_sel <= 2'd2;
        end
        default: begin
          mode    <= 2'b00;
          cmp_sel <= 2'd0;
        end
      endcase
    end

  // Data word
  logic [31:0] prbs_word;
  logic        prbs_run;

  // A write to CTRL reseeds the generator, so a change of sequence always
  // starts from its first bit.
  assign prbs_run = tx_en && prbs_en && !ctrl_write;

  prbs_gen prbs (
    .clk(clk),
    .rst_n(rst_n),
    .enable(prbs_run),
    .prbs31(prbs31),
    .word(prbs_word)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      d32 <= 32'd0;
    else if (!tx_en)
      d32 <= 32'd0;
    else if (prbs_en)
      d32 <= prbs_word;
    else
      d32 <= tx_data;

  // Register read
  logic [7:0] read_value;

  always_comb
    case (reg_addr)
      ADDR_CTRL:      read_value = {5'd0, prbs31, prbs_en, 1'b0};
      ADDR_PRE:       read_value = {5'd0, pre_code};
      ADDR_POST:      read_value = {2'd0, post_code};
      ADDR_OVERRIDE:  read_value = {4'd0, override};
      ADDR_ZQ_PU_OVR: read_value = {1'b0, zq_pu_ovr};
      ADDR_ZQ_PD_OVR: read_value = {1'b0, zq_pd_ovr};
      ADDR_LEVEL_OVR: read_value = {2'd0, level_ovr};
      ADDR_TRIM_OVR:  read_value = {2'd0, trim_ovr};
      ADDR_STATUS:    read_value = {1'b0, step != STEP_DATA, level_clamped, failed, tx_en};
      ADDR_TIMEOUT:   read_value = {4'd0, timed_out};
      ADDR_ZQ_PU:     read_value = {1'b0, zq_pu};
      ADDR_ZQ_PD:     read_value = {1'b0, zq_pd};
      ADDR_LEVEL:     read_value = {2'd0, level};
      ADDR_CMP_TRIM:  read_value = {2'd0, cmp_trim};
      ADDR_STATE:     read_value = {4'd0, swapped, step};
      ADDR_PU_A:      read_value = {1'b0, pu_a};
      ADDR_PU_B:      read_value = {1'b0, pu_b};
      ADDR_PD_A:      read_value = {1'b0, pd_a};
      ADDR_PD_B:      read_value = {1'b0, pd_b};
      ADDR_LVL_A:     read_value = {2'd0, level_a};
      ADDR_LVL_B:     read_value = {2'd0, level_b};
      default:        read_value = 8'd0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= 8'd0;
    else
      reg_rdata <= read_value;

endmodule
