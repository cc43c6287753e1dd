// Two ends of the lane (A and B) for the cocotb bench: clocks, forwarded-clock gating and the transmitted words the model reads.
`timescale 1ps / 1ps
module tb_kd;

  // ---- clocks, set per case by plusargs (ps)
  integer ph_clk_a, ph_clk_b, ph_tx_a, ph_tx_b, wire_ab, wire_ba, late_tx_a, late_tx_b;
  integer dead_clk_a, dead_clk_b;
  reg clk_a = 1'b0, clk_b = 1'b0, ck2tx_a = 1'b0, ck2tx_b = 1'b0;
  reg ck2rx_a = 1'b0, ck2rx_b = 1'b0;
  reg rst_a_n = 1'b0, rst_b_n = 1'b0;

  initial begin
    if (!$value$plusargs("ph_clk_a=%d", ph_clk_a))   ph_clk_a = 0;
    if (!$value$plusargs("ph_clk_b=%d", ph_clk_b))   ph_clk_b = 0;
    if (!$value$plusargs("ph_tx_a=%d", ph_tx_a))     ph_tx_a = 0;
    if (!$value$plusargs("ph_tx_b=%d", ph_tx_b))     ph_tx_b = 0;
    if (!$value$plusargs("wire_ab=%d", wire_ab))     wire_ab = 137;
    if (!$value$plusargs("wire_ba=%d", wire_ba))     wire_ba = 137;
    if (!$value$plusargs("late_tx_a=%d", late_tx_a)) late_tx_a = 0;
    if (!$value$plusargs("late_tx_b=%d", late_tx_b)) late_tx_b = 0;
    if (!$value$plusargs("dead_clk_a=%d", dead_clk_a)) dead_clk_a = 0;
    if (!$value$plusargs("dead_clk_b=%d", dead_clk_b)) dead_clk_b = 0;
  end

  initial begin
    #1;
    #(ph_clk_a);
    forever #500 clk_a = ~clk_a;
  end
  initial begin
    #1;
    #(ph_clk_b);
    forever #500 clk_b = ~clk_b;
  end
  initial begin
    #1;
    #(ph_tx_a + late_tx_a);
    forever #250 ck2tx_a = ~ck2tx_a;
  end
  initial begin
    #1;
    #(ph_tx_b + late_tx_b);
    forever #250 ck2tx_b = ~ck2tx_b;
  end

  // ---- the ends
  reg  [7:0]  addr_a = 8'd0, addr_b = 8'd0;
  reg  [31:0] wdata_a = 32'd0, wdata_b = 32'd0;
  reg         we_a = 1'b0, we_b = 1'b0;
  wire [31:0] rdata_a, rdata_b;
  wire [7:0]  rx_word_a, rx_word_b;
  wire [7:0]  tx_word_a, tx_word_b;
  wire        tx_idle_a, tx_idle_b, fwd_a, fwd_b;
  wire [5:0]  ec_a, ec_b, tl0_a, th0_a, tl1_a, th1_a, tl0_b, th0_b, tl1_b, th1_b, dly_a, dly_b;
  wire [2:0]  ee_a, ee_b;
  wire [4:0]  h1_a, h2_a, h3_a, h4_a, h1_b, h2_b, h3_b, h4_b;
  wire [3:0]  g2_a, g3_a, g2_b, g3_b;
  wire        cal_a, cal_b;
  wire [1:0]  mode_a, mode_b;
  wire        done_a, done_b, cal_fail_a, cal_fail_b, echo_fail_a, echo_fail_b, timeout_a, timeout_b;

  kd_top i_a (
    .clk_i (clk_a), .rst_ni (rst_a_n),
    .reg_addr_i (addr_a), .reg_wdata_i (wdata_a), .reg_we_i (we_a), .reg_rdata_o (rdata_a),
    .role_a_i (1'b1),
    .ck2tx_i (ck2tx_a), .tx_word_o (tx_word_a), .tx_idle_o (tx_idle_a), .fwd_clk_en_o (fwd_a),
    .ck2rx_i (ck2rx_a), .rx_word_i (rx_word_a),
    .ec_o (ec_a), .ee_o (ee_a), .h1_o (h1_a), .h2_o (h2_a), .h3_o (h3_a), .h4_o (h4_a),
    .g2_o (g2_a), .g3_o (g3_a),
    .sa0_tl_o (tl0_a), .sa0_th_o (th0_a), .sa1_tl_o (tl1_a), .sa1_th_o (th1_a),
    .cal_o (cal_a), .dly_o (dly_a),
    .mode_o (mode_a), .done_o (done_a), .cal_fail_o (cal_fail_a), .echo_fail_o (echo_fail_a),
    .timeout_o (timeout_a)
  );

  kd_top i_b (
    .clk_i (clk_b), .rst_ni (rst_b_n),
    .reg_addr_i (addr_b), .reg_wdata_i (wdata_b), .reg_we_i (we_b), .reg_rdata_o (rdata_b),
    .role_a_i (1'b0),
    .ck2tx_i (ck2tx_b), .tx_word_o (tx_word_b), .tx_idle_o (tx_idle_b), .fwd_clk_en_o (fwd_b),
    .ck2rx_i (ck2rx_b), .rx_word_i (rx_word_b),
    .ec_o (ec_b), .ee_o (ee_b), .h1_o (h1_b), .h2_o (h2_b), .h3_o (h3_b), .h4_o (h4_b),
    .g2_o (g2_b), .g3_o (g3_b),
    .sa0_tl_o (tl0_b), .sa0_th_o (th0_b), .sa1_tl_o (tl1_b), .sa1_th_o (th1_b),
    .cal_o (cal_b), .dly_o (dly_b),
    .mode_o (mode_b), .done_o (done_b), .cal_fail_o (cal_fail_b), .echo_fail_o (echo_fail_b),
    .timeout_o (timeout_b)
  );

  // ---- forwarded clocks, each over its wire, gated as clk_tx gates them: the enable is taken on
  // ck2tx's fall, again on the rise after, and the wire stops or restarts a whole word clock at a
  // time from the next fall (here: from the rise after it, the clock held low)
  reg take_a = 1'b0, take_b = 1'b0, held_a = 1'b0, held_b = 1'b0, gate_a = 1'b0, gate_b = 1'b0;
  always @(negedge ck2tx_a) take_a <= fwd_a && (dead_clk_a == 0);
  always @(negedge ck2tx_b) take_b <= fwd_b && (dead_clk_b == 0);
  always @(posedge ck2tx_a) held_a <= take_a;
  always @(posedge ck2tx_b) held_b <= take_b;
  always @(negedge ck2tx_a) gate_a <= held_a;
  always @(negedge ck2tx_b) gate_b <= held_b;
  wire fclk_a = ck2tx_a & gate_a;
  wire fclk_b = ck2tx_b & gate_b;
  always @(fclk_a) ck2rx_b <= #(wire_ab) fclk_a;
  always @(fclk_b) ck2rx_a <= #(wire_ba) fclk_b;

  // ---- the words each end launched, newest in the low bits: {idle, word} x 8
  reg [71:0] txh_a = {8{9'h100}}, txh_b = {8{9'h100}};
  always @(posedge ck2tx_a) txh_a <= {txh_a[62:0], tx_idle_a, tx_word_a};
  always @(posedge ck2tx_b) txh_b <= {txh_b[62:0], tx_idle_b, tx_word_b};

  // ---- each end's codes in one vector for the model
  wire [61:0] codes_a = {cal_a, ec_a, ee_a, h1_a, h2_a, h3_a, h4_a, g2_a, g3_a, tl0_a, th0_a, tl1_a, th1_a};
  wire [61:0] codes_b = {cal_b, ec_b, ee_b, h1_b, h2_b, h3_b, h4_b, g2_b, g3_b, tl0_b, th0_b, tl1_b, th1_b};

  // ---- the model's words come eight at a time: Python writes rxc just after every eighth rx
  // edge (the rising edge of ckc), word k of it (oldest in the low byte) is at rx_word until
  // the edge k + 1 later; it reads then the codes and the eight newest words each end launched
  localparam int unsigned N = 8;
  reg  [8*N-1:0] rxc_a = '0, rxc_b = '0;
  reg  [2:0]     k_a = 3'd0, k_b = 3'd0;
  reg            ckc_a = 1'b0, ckc_b = 1'b0;
  always @(posedge ck2rx_a) begin
    k_a   <= k_a + 3'd1;
    ckc_a <= (k_a == 3'(N - 1));
  end
  always @(posedge ck2rx_b) begin
    k_b   <= k_b + 3'd1;
    ckc_b <= (k_b == 3'(N - 1));
  end
  assign rx_word_a = rxc_a[8*k_a +: 8];
  assign rx_word_b = rxc_b[8*k_b +: 8];

  wire [62+18*N-1:0] mdl_a = {codes_a, txh_b, txh_a};
  wire [62+18*N-1:0] mdl_b = {codes_b, txh_a, txh_b};

  // ---- counts of words that left before the start bit (second review, case 4)
  reg [31:0] early_a = 32'd0, early_b = 32'd0, early_fwd_a = 32'd0, early_fwd_b = 32'd0;
  reg start_seen_a = 1'b0, start_seen_b = 1'b0;
  always @(posedge clk_a) if (we_a && addr_a == 8'h00 && wdata_a[0]) start_seen_a <= 1'b1;
  always @(posedge clk_b) if (we_b && addr_b == 8'h00 && wdata_b[0]) start_seen_b <= 1'b1;
  always @(posedge ck2tx_a) if (!start_seen_a && (!tx_idle_a || tx_word_a != 8'd0)) early_a <= early_a + 1;
  always @(posedge ck2tx_b) if (!start_seen_b && (!tx_idle_b || tx_word_b != 8'd0)) early_b <= early_b + 1;
  always @(posedge ck2tx_a) if (!start_seen_a && fwd_a) early_fwd_a <= early_fwd_a + 1;
  always @(posedge ck2tx_b) if (!start_seen_b && fwd_b) early_fwd_b <= early_fwd_b + 1;

endmodule
