// Register block: start bit, starting codes, slot lengths and time-outs, training sizes (the echo search's peak refinement too), status and counters.
module kd_regs (
  input  logic        clk_i,          // core clock
  input  logic        rst_ni,         // asynchronous reset, active low
  input  logic [7:0]  addr_i,         // word address
  input  logic [31:0] wdata_i,        // write data
  input  logic        we_i,           // write strobe
  output logic [31:0] rdata_o,        // read data, registered: the word at the address two clock edges before
  // control
  output logic        start_o,        // start bit
  output logic        clr_o,          // pulse: clear the PRBS counters
  output logic        inject_o,       // pulse: flip one transmitted PRBS bit
  // starting codes, as on the wires (taps sign-magnitude)
  output logic [5:0]  ec_o,
  output logic [2:0]  ee_o,
  output logic [5:0]  dly_o,
  output logic [4:0]  h1_o, h2_o, h3_o, h4_o,
  output logic [3:0]  g2_o, g3_o,
  output logic [5:0]  sa0_tl_o, sa0_th_o, sa1_tl_o, sa1_th_o,
  // training and protocol settings
  output logic [6:0]  seed_o,         // PRBS seed
  output logic [7:0]  cal_n_o,        // decisions a majority
  output logic [3:0]  cal_passes_o,   // passes over both trims
  output logic [7:0]  cal_settle_o,   // cycles after a change
  output logic [7:0]  echo_block_o,   // words a block
  output logic [7:0]  echo_dz_o,      // dead zone
  output logic [7:0]  echo_settle_o,  // cycles after a step
  output logic [7:0]  echo_blocks_o,  // most blocks
  output logic [7:0]  echo_sat_o,     // blocks pushing past a range end
  output logic [7:0]  echo_align_o,   // words a lag
  output logic [7:0]  echo_quiet_o,   // quiet blocks that end the search
  output logic        echo_ec_up_o,   // a higher ec raises the own-bit swing
  output logic        echo_ee_up_o,   // a higher ee slows the edge
  output logic [8:0]  echo_lags_o,    // longest own-bit-to-decision lag searched, bits
  output logic [7:0]  pk_block_o,     // peak refinement: words a block
  output logic [7:0]  pk_blocks_o,    // blocks (0: none)
  output logic [3:0]  pk_avg_o,       // the last 2^n blocks' codes averaged
  output logic [3:0]  pk_dz_o,        // dead zone
  output logic [5:0]  pk_d0_o,        // starting threshold, th trim codes
  output logic [7:0]  pk_elo_o,       // decisions beyond the threshold a block: fewer lowers it
  output logic [7:0]  pk_ehi_o,       // more raises it
  output logic [23:0] t_listen_o,     // time-outs and slot lengths, core cycles
  output logic [23:0] t_cal_o,
  output logic [23:0] t_echo_o,
  output logic [23:0] t_prbs_o,
  output logic [23:0] t_mark_o,
  output logic [23:0] t_stat_o,
  output logic [23:0] t_ack_o,
  output logic [15:0] guard_o,
  output logic [15:0] pause_o,
  // status in
  input  logic [31:0] status_i,       // STATUS register
  input  logic [15:0] far_status_i,   // the far end's status word
  input  logic [31:0] prbs_err_i,     // PRBS bit errors
  input  logic [31:0] prbs_words_i,   // PRBS words checked
  input  logic [31:0] echo_info_i,    // lag and blocks of the echo search
  input  logic [15:0] slot_err_i,     // PRBS errors in the PRBS slot's window
  input  logic [31:0] live_a_i,       // codes driven now, same layouts as the starting codes
  input  logic [31:0] live_h_i,
  input  logic [31:0] live_g_i,
  input  logic [31:0] live_t_i
);

  // Starting codes at reset: the model's codes at tt (model.fit.starting_codes,
  // model.clock.delay_code and model.slicer.calibrate on the blocks bench's tt
  // figures, tests/cases/model/figures_tt.json.gz); software writes the corner's.
  localparam logic [5:0] EcReset  = 6'd40;
  localparam logic [2:0] EeReset  = 3'd2;
  localparam logic [5:0] DlyReset = 6'd47;
  localparam logic [4:0] H1Reset  = 5'b1_0011;  // -3
  localparam logic [4:0] H2Reset  = 5'b1_1000;  // -8
  localparam logic [4:0] H3Reset  = 5'b0_0110;  // +6
  localparam logic [4:0] H4Reset  = 5'b1_0100;  // -4
  localparam logic [3:0] G2Reset  = 4'b0_010;   // +2
  localparam logic [3:0] G3Reset  = 4'b0_011;   // +3
  localparam logic [5:0] Tl0Reset = 6'd28;      // sa0 low trim
  localparam logic [5:0] Th0Reset = 6'd31;      // sa0 high trim
  localparam logic [5:0] Tl1Reset = 6'd25;      // sa1 low trim
  localparam logic [5:0] Th1Reset = 6'd35;      // sa1 high trim
  localparam logic [31:0] Id       = 32'h4b44_0001;

  // The bus is registered at the port: the address's 300 ps in leave too little of the
  // 1 ns cycle for the 32-word write decode or read mux behind it at the slow corner.
  // A write lands a cycle after its strobe, a read's word leaves two edges after its address.
  logic [7:0]  addr_q;
  logic [31:0] wdata_q;
  logic        we_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      addr_q  <= '0;
      wdata_q <= '0;
      we_q    <= 1'b0;
    end else begin
      addr_q  <= addr_i;
      wdata_q <= wdata_i;
      we_q    <= we_i;
    end
  end

  logic [31:0] r_ctrl, r_a, r_h, r_g, r_t, r_seed, r_cal, r_echo, r_echo2;
  logic [31:0] r_tl, r_tc, r_te, r_tp, r_tm, r_ts, r_ta, r_gp, r_lags, r_pk, r_pk2;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      r_ctrl   <= '0;
      clr_o    <= 1'b0;
      inject_o <= 1'b0;
      r_a      <= {10'b0, DlyReset, 5'b0, EeReset, 2'b0, EcReset};
      r_h      <= {3'b0, H4Reset, 3'b0, H3Reset, 3'b0, H2Reset, 3'b0, H1Reset};
      r_g      <= {20'b0, G3Reset, 4'b0, G2Reset};
      r_t      <= {2'b0, Th1Reset, 2'b0, Tl1Reset, 2'b0, Th0Reset, 2'b0, Tl0Reset};
      r_seed   <= 32'h0000_0001;
      r_cal    <= {8'd0, 8'd32, 4'd0, 4'd2, 8'd64};
      r_echo   <= {8'd64, 8'd32, 8'd24, 8'd16};
      r_echo2  <= {6'd0, 1'b1, 1'b1, 8'd8, 8'd4, 8'd4};
      r_tl     <= 32'd131072;
      r_tc     <= 32'd4096;
      r_te     <= 32'd16384;
      r_tp     <= 32'd1024;
      r_tm     <= 32'd512;
      r_ts     <= 32'd512;
      r_ta     <= 32'd1024;
      r_gp     <= {16'd256, 16'd32};
      r_lags   <= 32'd255;
      r_pk     <= {2'b0, 6'd8, 4'd4, 4'd5, 8'd64, 8'd32};
      r_pk2    <= {16'd0, 8'd24, 8'd4};
    end else begin
      clr_o    <= 1'b0;
      inject_o <= 1'b0;
      if (we_q) begin
        case (addr_q)
          8'h00: begin
            r_ctrl   <= {31'b0, wdata_q[0]};
            clr_o    <= wdata_q[1];
            inject_o <= wdata_q[2];
          end
          8'h08: r_a     <= wdata_q & 32'h003f_073f;
          8'h09: r_h     <= wdata_q & 32'h1f1f_1f1f;
          8'h0a: r_g     <= wdata_q & 32'h0000_0f0f;
          8'h0b: r_t     <= wdata_q & 32'h3f3f_3f3f;
          8'h10: r_seed  <= wdata_q & 32'h0000_007f;
          8'h11: r_cal   <= wdata_q & 32'h00ff_0fff;
          8'h12: r_echo  <= wdata_q;
          8'h13: r_echo2 <= wdata_q & 32'h03ff_ffff;
          8'h14: r_tl    <= wdata_q & 32'h00ff_ffff;
          8'h15: r_tc    <= wdata_q & 32'h00ff_ffff;
          8'h16: r_te    <= wdata_q & 32'h00ff_ffff;
          8'h17: r_tp    <= wdata_q & 32'h00ff_ffff;
          8'h18: r_tm    <= wdata_q & 32'h00ff_ffff;
          8'h19: r_ts    <= wdata_q & 32'h00ff_ffff;
          8'h1a: r_ta    <= wdata_q & 32'h00ff_ffff;
          8'h1b: r_gp    <= wdata_q;
          8'h1c: r_lags  <= wdata_q & 32'h0000_01ff;
          8'h1d: r_pk    <= wdata_q & 32'h3fff_ffff;
          8'h1e: r_pk2   <= wdata_q & 32'h0000_ffff;
          default: ;
        endcase
      end
    end
  end

  // The read data leaves from a register too (the data's 300 ps out leave too little
  // of the cycle for the read mux before them).
  logic [31:0] rdata;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) rdata_o <= '0;
    else         rdata_o <= rdata;
  end

  always_comb begin
    case (addr_q)
      8'h00:   rdata = r_ctrl;
      8'h01:   rdata = status_i;
      8'h02:   rdata = {16'b0, far_status_i};
      8'h03:   rdata = prbs_err_i;
      8'h04:   rdata = prbs_words_i;
      8'h05:   rdata = echo_info_i;
      8'h06:   rdata = Id;
      8'h07:   rdata = {16'b0, slot_err_i};
      8'h08:   rdata = r_a;
      8'h09:   rdata = r_h;
      8'h0a:   rdata = r_g;
      8'h0b:   rdata = r_t;
      8'h0c:   rdata = live_a_i;
      8'h0d:   rdata = live_h_i;
      8'h0e:   rdata = live_g_i;
      8'h0f:   rdata = live_t_i;
      8'h10:   rdata = r_seed;
      8'h11:   rdata = r_cal;
      8'h12:   rdata = r_echo;
      8'h13:   rdata = r_echo2;
      8'h14:   rdata = r_tl;
      8'h15:   rdata = r_tc;
      8'h16:   rdata = r_te;
      8'h17:   rdata = r_tp;
      8'h18:   rdata = r_tm;
      8'h19:   rdata = r_ts;
      8'h1a:   rdata = r_ta;
      8'h1b:   rdata = r_gp;
      8'h1c:   rdata = r_lags;
      8'h1d:   rdata = r_pk;
      8'h1e:   rdata = r_pk2;
      default: rdata = '0;
    endcase
  end

  assign start_o       = r_ctrl[0];
  assign ec_o          = r_a[5:0];
  assign ee_o          = r_a[10:8];
  assign dly_o         = r_a[21:16];
  assign h1_o          = r_h[4:0];
  assign h2_o          = r_h[12:8];
  assign h3_o          = r_h[20:16];
  assign h4_o          = r_h[28:24];
  assign g2_o          = r_g[3:0];
  assign g3_o          = r_g[11:8];
  assign sa0_tl_o      = r_t[5:0];
  assign sa0_th_o      = r_t[13:8];
  assign sa1_tl_o      = r_t[21:16];
  assign sa1_th_o      = r_t[29:24];
  assign seed_o        = r_seed[6:0];
  assign cal_n_o       = r_cal[7:0];
  assign cal_passes_o  = r_cal[11:8];
  assign cal_settle_o  = r_cal[23:16];
  assign echo_block_o  = r_echo[7:0];
  assign echo_dz_o     = r_echo[15:8];
  assign echo_settle_o = r_echo[23:16];
  assign echo_blocks_o = r_echo[31:24];
  assign echo_sat_o    = r_echo2[7:0];
  assign echo_align_o  = r_echo2[15:8];
  assign echo_quiet_o  = r_echo2[23:16];
  assign echo_ec_up_o  = r_echo2[24];
  assign echo_ee_up_o  = r_echo2[25];
  assign t_listen_o    = r_tl[23:0];
  assign t_cal_o       = r_tc[23:0];
  assign t_echo_o      = r_te[23:0];
  assign t_prbs_o      = r_tp[23:0];
  assign t_mark_o      = r_tm[23:0];
  assign t_stat_o      = r_ts[23:0];
  assign t_ack_o       = r_ta[23:0];
  assign guard_o       = r_gp[15:0];
  assign pause_o       = r_gp[31:16];
  assign echo_lags_o   = r_lags[8:0];
  assign pk_block_o    = r_pk[7:0];
  assign pk_blocks_o   = r_pk[15:8];
  assign pk_avg_o      = r_pk[19:16];
  assign pk_dz_o       = r_pk[23:20];
  assign pk_d0_o       = r_pk[29:24];
  assign pk_elo_o      = r_pk2[7:0];
  assign pk_ehi_o      = r_pk2[15:8];

endmodule
