// One end of the lane's logic: gearboxes, PRBS, register block, far-clock detector, offset calibration, echo search and the bring-up sequencer.
module kd_top (
  input  logic        clk_i,         // core clock, 1 GHz
  input  logic        rst_ni,        // asynchronous reset, active low
  input  logic [7:0]  reg_addr_i,    // register word address
  input  logic [31:0] reg_wdata_i,   // register write data
  input  logic        reg_we_i,      // register write strobe
  output logic [31:0] reg_rdata_o,   // register read data
  input  logic        role_a_i,      // 1: end A
  input  logic        ck2tx_i,       // serialiser word clock, 2 GHz
  output logic [7:0]  tx_word_o,     // serialiser word, d0 first, launched on ck2tx_i's rising edge
  output logic        tx_idle_o,     // driver at mid-level
  output logic        fwd_clk_en_o,  // forwarded clock on
  input  logic        ck2rx_i,       // deserialiser word clock from the far clock, 2 GHz
  input  logic [7:0]  rx_word_i,     // deserialiser word, d0 oldest (even bits sa0, odd sa1)
  output logic [5:0]  ec_o,          // replica amplitude
  output logic [2:0]  ee_o,          // replica edge
  output logic [4:0]  h1_o,          // echo FIR data taps, sign-magnitude
  output logic [4:0]  h2_o,
  output logic [4:0]  h3_o,
  output logic [4:0]  h4_o,
  output logic [3:0]  g2_o,          // echo FIR edge taps, sign-magnitude
  output logic [3:0]  g3_o,
  output logic [5:0]  sa0_tl_o,      // slicer trims
  output logic [5:0]  sa0_th_o,
  output logic [5:0]  sa1_tl_o,
  output logic [5:0]  sa1_th_o,
  output logic        cal_o,         // slicer inputs shorted
  output logic [5:0]  dly_o,         // clock-path delay code
  output logic [1:0]  mode_o,        // 0 idle, 1 bidirectional, 2 one-way transmit, 3 one-way receive
  output logic        done_o,        // bring-up finished
  output logic        cal_fail_o,    // offset calibration found no flip within range
  output logic        echo_fail_o,   // echo search held a code at a range end
  output logic        timeout_o      // a bring-up step timed out
);

  function automatic logic signed [4:0] sm5_to_s(input logic [4:0] x);
    return x[4] ? -$signed({1'b0, x[3:0]}) : $signed({1'b0, x[3:0]});
  endfunction
  function automatic logic signed [3:0] sm4_to_s(input logic [3:0] x);
    return x[3] ? -$signed({1'b0, x[2:0]}) : $signed({1'b0, x[2:0]});
  endfunction
  function automatic logic [4:0] s_to_sm5(input logic signed [4:0] x);
    return x < 0 ? {1'b1, 4'(-x)} : {1'b0, 4'(x)};
  endfunction
  function automatic logic [3:0] s_to_sm4(input logic signed [3:0] x);
    return x < 0 ? {1'b1, 3'(-x)} : {1'b0, 3'(x)};
  endfunction

  logic rst_n;

  kd_rst_sync i_rst (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .rst_no (rst_n)
  );

  // The role strap, registered at the port: its 300 ps in leave too little of the cycle
  // for the sequencer's and the PRBS generator's logic behind it at the slow corner. A
  // strap is steady long before the reset is released; the register takes it on every
  // edge, in reset too, so it has no reset of its own.
  logic role_a;
  always_ff @(posedge clk_i) role_a <= role_a_i;

  // ---- registers
  logic        start, clr, inject;
  logic [5:0]  r_ec, r_dly, r_tl0, r_th0, r_tl1, r_th1;
  logic [2:0]  r_ee;
  logic [4:0]  r_h1, r_h2, r_h3, r_h4;
  logic [3:0]  r_g2, r_g3;
  logic [6:0]  seed;
  logic [7:0]  cal_n, cal_settle, e_block, e_dz, e_settle, e_blocks, e_sat, e_align, e_quiet;
  logic [3:0]  cal_passes;
  logic        e_ec_up, e_ee_up;
  logic [8:0]  e_lags;
  logic [7:0]  pk_block, pk_blocks, pk_elo, pk_ehi;
  logic [3:0]  pk_avg, pk_dz;
  logic [5:0]  pk_d0;
  logic [5:0]  c_th0, c_th1;                 // th trims as calibrated
  logic signed [6:0] thr0, thr1;             // the echo search's threshold on them
  logic [23:0] t_listen, t_cal, t_echo, t_prbs, t_mark, t_stat, t_ack;
  logic [15:0] guard, pause;
  logic [31:0] status, echo_info, live_a, live_h, live_g, live_t;

  // ---- sequencer and its partners
  logic        load, tx_idle, cal_start, cal_abort, echo_start, echo_abort;
  logic        chk_en, chk_clr, slip, slip_clr;
  logic [15:0] tx_data, prbs;
  logic [2:0]  to_step;
  logic        rx_ok, prbs_ok, aligned, far_valid, ack_seen;
  logic [15:0] far_status;
  logic [15:0] slot_err;
  logic [4:0]  state;
  logic        present;
  logic [15:0] rx_data;
  logic        rx_valid;
  logic [3:0]  rot;
  logic        cal_busy, cal_done, cal_drive, cal_level;
  logic [1:0]  cal_fail;
  logic        echo_busy, echo_done, ee_kept;
  logic [7:0]  fail_mask;
  logic [8:0]  lag;
  logic [7:0]  nblocks;
  logic signed [4:0] e_h1, e_h2, e_h3, e_h4;
  logic signed [3:0] e_g2, e_g3;
  logic        chk_lock, chk_lol;
  logic [31:0] chk_err, chk_words;

  kd_regs i_regs (
    .clk_i         (clk_i),
    .rst_ni        (rst_n),
    .addr_i        (reg_addr_i),
    .wdata_i       (reg_wdata_i),
    .we_i          (reg_we_i),
    .rdata_o       (reg_rdata_o),
    .start_o       (start),
    .clr_o         (clr),
    .inject_o      (inject),
    .ec_o          (r_ec),
    .ee_o          (r_ee),
    .dly_o         (r_dly),
    .h1_o          (r_h1),
    .h2_o          (r_h2),
    .h3_o          (r_h3),
    .h4_o          (r_h4),
    .g2_o          (r_g2),
    .g3_o          (r_g3),
    .sa0_tl_o      (r_tl0),
    .sa0_th_o      (r_th0),
    .sa1_tl_o      (r_tl1),
    .sa1_th_o      (r_th1),
    .seed_o        (seed),
    .cal_n_o       (cal_n),
    .cal_passes_o  (cal_passes),
    .cal_settle_o  (cal_settle),
    .echo_block_o  (e_block),
    .echo_dz_o     (e_dz),
    .echo_settle_o (e_settle),
    .echo_blocks_o (e_blocks),
    .echo_sat_o    (e_sat),
    .echo_align_o  (e_align),
    .echo_quiet_o  (e_quiet),
    .echo_ec_up_o  (e_ec_up),
    .echo_ee_up_o  (e_ee_up),
    .echo_lags_o   (e_lags),
    .pk_block_o    (pk_block),
    .pk_blocks_o   (pk_blocks),
    .pk_avg_o      (pk_avg),
    .pk_dz_o       (pk_dz),
    .pk_d0_o       (pk_d0),
    .pk_elo_o      (pk_elo),
    .pk_ehi_o      (pk_ehi),
    .t_listen_o    (t_listen),
    .t_cal_o       (t_cal),
    .t_echo_o      (t_echo),
    .t_prbs_o      (t_prbs),
    .t_mark_o      (t_mark),
    .t_stat_o      (t_stat),
    .t_ack_o       (t_ack),
    .guard_o       (guard),
    .pause_o       (pause),
    .status_i      (status),
    .far_status_i  (far_status),
    .prbs_err_i    (chk_err),
    .prbs_words_i  (chk_words),
    .echo_info_i   (echo_info),
    .slot_err_i    (slot_err),
    .live_a_i      (live_a),
    .live_h_i      (live_h),
    .live_g_i      (live_g),
    .live_t_i      (live_t)
  );

  kd_seq i_seq (
    .clk_i          (clk_i),
    .rst_ni         (rst_n),
    .role_a_i       (role_a),
    .start_i        (start),
    .t_listen_i     (t_listen),
    .t_cal_i        (t_cal),
    .t_echo_i       (t_echo),
    .t_prbs_i       (t_prbs),
    .t_mark_i       (t_mark),
    .t_stat_i       (t_stat),
    .t_ack_i        (t_ack),
    .guard_i        (guard),
    .pause_i        (pause),
    .present_i      (present),
    .rx_i           (rx_data),
    .rx_valid_i     (rx_valid),
    .prbs_i         (prbs),
    .cal_done_i     (cal_done),
    .cal_fail_i     (|cal_fail),
    .cal_drive_i    (cal_drive),
    .cal_level_i    (cal_level),
    .echo_done_i    (echo_done),
    .echo_fail_i    (echo_fail_o),
    .chk_lock_i     (chk_lock),
    .chk_lol_i      (chk_lol),
    .chk_err_i      (chk_err),
    .chk_words_i    (chk_words),
    .load_o         (load),
    .fwd_clk_en_o   (fwd_clk_en_o),
    .tx_data_o      (tx_data),
    .tx_idle_o      (tx_idle),
    .cal_start_o    (cal_start),
    .cal_abort_o    (cal_abort),
    .echo_start_o   (echo_start),
    .echo_abort_o   (echo_abort),
    .chk_en_o       (chk_en),
    .chk_clr_o      (chk_clr),
    .slip_o         (slip),
    .slip_clr_o     (slip_clr),
    .mode_o         (mode_o),
    .done_o         (done_o),
    .timeout_o      (timeout_o),
    .timeout_step_o (to_step),
    .rx_ok_o        (rx_ok),
    .prbs_ok_o      (prbs_ok),
    .aligned_o      (aligned),
    .far_valid_o    (far_valid),
    .far_status_o   (far_status),
    .ack_seen_o     (ack_seen),
    .slot_err_o     (slot_err),
    .state_o        (state)
  );

  // ---- transmit
  kd_prbs7_gen i_gen (
    .clk_i    (clk_i),
    .rst_ni   (rst_n),
    .load_i   (slip_clr),
    .seed_i   (seed),
    .invert_i (!role_a),
    .inject_i (inject),
    .data_o   (prbs)
  );

  kd_gbx_tx i_gbx_tx (
    .clk_i     (clk_i),
    .rst_ni    (rst_n),
    .data_i    (tx_data),
    .idle_i    (tx_idle),
    .ck2tx_i   (ck2tx_i),
    .tx_word_o (tx_word_o),
    .tx_idle_o (tx_idle_o)
  );

  // ---- receive
  kd_clkdet i_clkdet (
    .clk_i     (clk_i),
    .rst_ni    (rst_n),
    .ck2rx_i   (ck2rx_i),
    .present_o (present)
  );

  kd_gbx_rx i_gbx_rx (
    .ck2rx_i    (ck2rx_i),
    .rx_word_i  (rx_word_i),
    .clk_i      (clk_i),
    .rst_ni     (rst_n),
    .en_i       (present),
    .slip_i     (slip),
    .slip_clr_i (slip_clr),
    .data_o     (rx_data),
    .valid_o    (rx_valid),
    .slip_o     (rot)
  );

  kd_prbs7_chk i_chk (
    .clk_i    (clk_i),
    .rst_ni   (rst_n),
    .en_i     (chk_en),
    .data_i   (rx_data),
    .valid_i  (rx_valid),
    .invert_i (role_a),
    .clr_i    (chk_clr || clr),
    .err_o    (chk_err),
    .words_o  (chk_words),
    .lock_o   (chk_lock),
    .lol_o    (chk_lol)
  );

  // ---- training
  kd_offset_cal i_cal (
    .clk_i      (clk_i),
    .rst_ni     (rst_n),
    .load_i     (load),
    .start_i    (cal_start),
    .abort_i    (cal_abort),
    .n_i        (cal_n),
    .passes_i   (cal_passes),
    .settle_i   (cal_settle),
    .tl0_i      (r_tl0),
    .th0_i      (r_th0),
    .tl1_i      (r_tl1),
    .th1_i      (r_th1),
    .rx_i       (rx_data),
    .rx_valid_i (rx_valid),
    .tl0_o      (sa0_tl_o),
    .th0_o      (c_th0),
    .tl1_o      (sa1_tl_o),
    .th1_o      (c_th1),
    .cal_o      (cal_o),
    .drive_o    (cal_drive),
    .level_o    (cal_level),
    .busy_o     (cal_busy),
    .done_o     (cal_done),
    .fail_o     (cal_fail)
  );

  kd_echo_search i_echo (
    .clk_i      (clk_i),
    .rst_ni     (rst_n),
    .load_i     (load),
    .start_i    (echo_start),
    .abort_i    (echo_abort),
    .block_i    (e_block),
    .dz_i       (e_dz),
    .settle_i   (e_settle),
    .blocks_i   (e_blocks),
    .sat_i      (e_sat),
    .align_i    (e_align),
    .quiet_i    (e_quiet),
    .lag_max_i  (e_lags),
    .ec_up_i    (e_ec_up),
    .ee_up_i    (e_ee_up),
    .pk_block_i (pk_block),
    .pk_blocks_i (pk_blocks),
    .pk_avg_i   (pk_avg),
    .pk_dz_i    (pk_dz),
    .pk_d0_i    (pk_d0),
    .pk_elo_i   (pk_elo),
    .pk_ehi_i   (pk_ehi),
    .ec0_i      (r_ec),
    .ee0_i      (r_ee),
    .h1_0_i     (sm5_to_s(r_h1)),
    .h2_0_i     (sm5_to_s(r_h2)),
    .h3_0_i     (sm5_to_s(r_h3)),
    .h4_0_i     (sm5_to_s(r_h4)),
    .g2_0_i     (sm4_to_s(r_g2)),
    .g3_0_i     (sm4_to_s(r_g3)),
    .own_i      (tx_data),
    .rx_i       (rx_data),
    .rx_valid_i (rx_valid),
    .ec_o       (ec_o),
    .ee_o       (ee_o),
    .h1_o       (e_h1),
    .h2_o       (e_h2),
    .h3_o       (e_h3),
    .h4_o       (e_h4),
    .g2_o       (e_g2),
    .g3_o       (e_g3),
    .thr0_o     (thr0),
    .thr1_o     (thr1),
    .busy_o     (echo_busy),
    .done_o     (echo_done),
    .fail_o     (echo_fail_o),
    .ee_kept_o  (ee_kept),
    .fail_mask_o (fail_mask),
    .lag_o      (lag),
    .nblocks_o  (nblocks)
  );

  // ---- codes to the analog side: the th trims carry the echo search's threshold while it refines
  function automatic logic [5:0] trim_add(input logic [5:0] t, input logic signed [6:0] d);
    logic signed [7:0] x;
    x = $signed({2'b0, t}) + 8'(d);
    return (x < 0) ? 6'd0 : (x > 8'sd63) ? 6'd63 : 6'(x);
  endfunction
  // registered: the sum and its clamp behind the refinement's threshold leave too little
  // of the port's 70 % at the slow corner (the codes reach the slicers a cycle later,
  // within every settle)
  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      sa0_th_o <= 6'd32;
      sa1_th_o <= 6'd32;
    end else begin
      sa0_th_o <= trim_add(c_th0, thr0);
      sa1_th_o <= trim_add(c_th1, thr1);
    end
  end
  assign h1_o       = s_to_sm5(e_h1);
  assign h2_o       = s_to_sm5(e_h2);
  assign h3_o       = s_to_sm5(e_h3);
  assign h4_o       = s_to_sm5(e_h4);
  assign g2_o       = s_to_sm4(e_g2);
  assign g3_o       = s_to_sm4(e_g3);
  assign dly_o      = r_dly;
  assign cal_fail_o = |cal_fail;

  // ---- status
  assign status = {2'b0, rot, state, cal_fail, ee_kept, role_a, prbs_ok, rx_ok, ack_seen,
                   far_valid, aligned, chk_lol, chk_lock, present, to_step, timeout_o,
                   echo_fail_o, cal_fail_o, done_o, mode_o};
  assign echo_info = {fail_mask, nblocks, 7'b0, lag};
  assign live_a    = {7'b0, cal_o, 2'b0, dly_o, 5'b0, ee_o, 2'b0, ec_o};
  assign live_h    = {3'b0, h4_o, 3'b0, h3_o, 3'b0, h2_o, 3'b0, h1_o};
  assign live_g    = {20'b0, g3_o, 4'b0, g2_o};
  assign live_t    = {2'b0, sa1_th_o, 2'b0, sa1_tl_o, 2'b0, sa0_th_o, 2'b0, sa0_tl_o};

endmodule
