// Single blocks for the cocotb module cases: gearboxes and word alignment, PRBS generator and checker, echo search.
`timescale 1ps / 1ps
module tb_mod;

  integer ph_tx, rot;
  reg clk = 1'b0, ck2 = 1'b0, ck2rx = 1'b0, rst_n = 1'b0;
  initial begin
    if (!$value$plusargs("ph_tx=%d", ph_tx)) ph_tx = 0;
    #1;
    fork
      forever #500 clk = ~clk;
      begin
        #(ph_tx);
        forever #250 ck2 = ~ck2;
      end
    join
  end
  always @(ck2) ck2rx <= #(137) ck2;

  // ---- gearboxes: a core word source into gbx_tx, its words delayed by rot bits into gbx_rx
  reg  [15:0] src = 16'd0;        // the test's word, or a count while src_count is set
  reg         src_count = 1'b0;
  always @(posedge clk) if (src_count) src <= src + 16'd1;
  reg  [4:0]  rot_q = 5'd0;       // bit delay 0..16, set by the test
  reg         slip_clr = 1'b0, align_clr = 1'b0, align_en = 1'b0;
  wire [7:0]  tx_word;
  wire        tx_idle;
  reg  [31:0] line = 32'd0;       // serial bits, newest word in the high byte
  wire [7:0]  rx_word = line[24 - rot_q +: 8];
  wire [15:0] rx_data;
  wire        rx_valid, slip, aligned;
  wire [3:0]  rotation;
  always @(posedge ck2) line <= {tx_word, line[31:8]};

  kd_gbx_tx i_gtx (
    .clk_i (clk), .rst_ni (rst_n), .data_i (src), .idle_i (1'b0),
    .ck2tx_i (ck2), .tx_word_o (tx_word), .tx_idle_o (tx_idle)
  );
  kd_gbx_rx i_grx (
    .ck2rx_i (ck2rx), .rx_word_i (rx_word), .clk_i (clk), .rst_ni (rst_n), .en_i (1'b1),
    .slip_i (slip), .slip_clr_i (slip_clr), .data_o (rx_data), .valid_o (rx_valid), .slip_o (rotation)
  );
  kd_align i_align (
    .clk_i (clk), .rst_ni (rst_n), .clr_i (align_clr), .en_i (align_en),
    .rx_i (rx_data), .rx_valid_i (rx_valid), .slip_o (slip), .aligned_o (aligned)
  );

  // ---- PRBS: generator into the checker, or a stream the test chooses
  reg         gen_load = 1'b0, gen_inv = 1'b0, gen_inject = 1'b0;
  reg  [6:0]  gen_seed = 7'd1;
  reg         chk_en = 1'b0, chk_inv = 1'b0, chk_clr = 1'b0;
  reg  [1:0]  chk_src = 2'd0;     // 0 generator, 1 all zero, 2 all one, 3 the test's word
  reg  [15:0] chk_word = 16'd0;
  wire [15:0] gen_data;
  wire [31:0] chk_err, chk_words;
  wire        chk_lock, chk_lol;
  kd_prbs7_gen i_gen (
    .clk_i (clk), .rst_ni (rst_n), .load_i (gen_load), .seed_i (gen_seed), .invert_i (gen_inv),
    .inject_i (gen_inject), .data_o (gen_data)
  );
  kd_prbs7_chk i_chk (
    .clk_i (clk), .rst_ni (rst_n), .en_i (chk_en),
    .data_i (chk_src == 2'd0 ? gen_data : chk_src == 2'd1 ? 16'h0000 : chk_src == 2'd2 ? 16'hffff : chk_word),
    .valid_i (1'b1), .invert_i (chk_inv), .clr_i (chk_clr),
    .err_o (chk_err), .words_o (chk_words), .lock_o (chk_lock), .lol_o (chk_lol)
  );

  // ---- echo search: own words from a second generator, decisions from the model (the test)
  reg         e_start = 1'b0, e_load = 1'b1, e_ec_up = 1'b1, e_ee_up = 1'b1;
  reg  [7:0]  e_block = 8'd16, e_dz = 8'd12, e_settle = 8'd16, e_blocks = 8'd24, e_sat = 8'd4;
  reg  [7:0]  e_align = 8'd2, e_quiet = 8'd6;
  reg  [8:0]  e_lags = 9'd127;
  reg  [7:0]  e_pk_block = 8'd16, e_pk_blocks = 8'd0, e_pk_elo = 8'd2, e_pk_ehi = 8'd12;
  reg  [3:0]  e_pk_avg = 4'd4, e_pk_dz = 4'd4;
  reg  [5:0]  e_pk_d0 = 6'd6;
  reg  [5:0]  e_ec0 = 6'd32;
  reg  [2:0]  e_ee0 = 3'd4;
  reg  signed [4:0] e_h1 = 0, e_h2 = 0, e_h3 = 0, e_h4 = 0;
  reg  signed [3:0] e_g2 = 0, e_g3 = 0;
  reg  [15:0] e_rx = 16'd0;
  wire [15:0] e_own;
  wire [5:0]  ec;
  wire [2:0]  ee;
  wire signed [4:0] h1, h2, h3, h4;
  wire signed [3:0] g2, g3;
  wire signed [6:0] thr0, thr1;
  wire        e_busy, e_done, e_fail, e_kept;
  wire [7:0]  e_mask;
  wire [8:0]  e_lag;
  wire [7:0]  e_nb;
  kd_prbs7_gen i_own (
    .clk_i (clk), .rst_ni (rst_n), .load_i (1'b0), .seed_i (7'h35), .invert_i (1'b0),
    .inject_i (1'b0), .data_o (e_own)
  );
  kd_echo_search i_echo (
    .clk_i (clk), .rst_ni (rst_n), .load_i (e_load), .start_i (e_start), .abort_i (1'b0),
    .block_i (e_block), .dz_i (e_dz), .settle_i (e_settle), .blocks_i (e_blocks), .sat_i (e_sat),
    .align_i (e_align), .quiet_i (e_quiet), .lag_max_i (e_lags), .ec_up_i (e_ec_up), .ee_up_i (e_ee_up),
    .pk_block_i (e_pk_block), .pk_blocks_i (e_pk_blocks), .pk_avg_i (e_pk_avg), .pk_dz_i (e_pk_dz),
    .pk_d0_i (e_pk_d0), .pk_elo_i (e_pk_elo), .pk_ehi_i (e_pk_ehi),
    .ec0_i (e_ec0), .ee0_i (e_ee0), .h1_0_i (e_h1), .h2_0_i (e_h2), .h3_0_i (e_h3), .h4_0_i (e_h4),
    .g2_0_i (e_g2), .g3_0_i (e_g3), .own_i (e_own), .rx_i (e_rx), .rx_valid_i (1'b1),
    .ec_o (ec), .ee_o (ee), .h1_o (h1), .h2_o (h2), .h3_o (h3), .h4_o (h4), .g2_o (g2), .g3_o (g3),
    .thr0_o (thr0), .thr1_o (thr1),
    .busy_o (e_busy), .done_o (e_done), .fail_o (e_fail), .ee_kept_o (e_kept), .fail_mask_o (e_mask),
    .lag_o (e_lag),
    .nblocks_o (e_nb)
  );
  // everything the model needs at once: {th trim shifts, codes (taps in two's complement), own word}
  wire [66:0] e_mdl = {thr0, thr1, ec, ee, h1, h2, h3, h4, g2, g3, e_own};

endmodule
