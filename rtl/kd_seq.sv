// Bring-up sequencer: the two-end protocol of fixed slots from A's start pattern, status words, clock-pause acknowledgement and the mode rule (DR-6, R-13, R-14).
module kd_seq (
  input  logic        clk_i,         // core clock
  input  logic        rst_ni,        // asynchronous reset, active low
  input  logic        role_a_i,      // 1: end A
  input  logic        start_i,       // start bit: codes written, go
  input  logic [23:0] t_listen_i,    // time-out for the far clock and for the start pattern, core cycles
  input  logic [23:0] t_cal_i,       // slot lengths (each the time-out of its step), core cycles
  input  logic [23:0] t_echo_i,
  input  logic [23:0] t_prbs_i,
  input  logic [23:0] t_mark_i,
  input  logic [23:0] t_stat_i,
  input  logic [23:0] t_ack_i,
  input  logic [15:0] guard_i,       // guard between slots, core cycles (never under 13: 200 UI)
  input  logic [15:0] pause_i,       // forwarded-clock pause that acknowledges a status word
  input  logic        present_i,     // far clock accepted (kd_clkdet)
  input  logic [15:0] rx_i,          // received word at the current rotation
  input  logic        rx_valid_i,    // rx_i holds received bits
  input  logic [15:0] prbs_i,        // own PRBS word
  input  logic        cal_done_i,    // offset calibration
  input  logic        cal_fail_i,
  input  logic        cal_drive_i,   // own driver held by the calibration
  input  logic        cal_level_i,
  input  logic        echo_done_i,   // echo search
  input  logic        echo_fail_i,
  input  logic        chk_lock_i,    // PRBS checker
  input  logic        chk_lol_i,
  input  logic [31:0] chk_err_i,
  input  logic [31:0] chk_words_i,
  output logic        load_o,        // codes follow their registers (before the start bit)
  output logic        fwd_clk_en_o,  // forwarded clock on
  output logic [15:0] tx_data_o,     // word to send, bit 0 first
  output logic        tx_idle_o,     // send mid-level
  output logic        cal_start_o,   // pulse: offset calibration
  output logic        cal_abort_o,
  output logic        echo_start_o,  // pulse: echo search
  output logic        echo_abort_o,
  output logic        chk_en_o,      // PRBS checker on
  output logic        chk_clr_o,     // clear its counters
  output logic        slip_o,        // pulse: gbx_rx one bit later
  output logic        slip_clr_o,    // pulse: gbx_rx back to rotation 0
  output logic [1:0]  mode_o,        // 0 idle, 1 bidirectional, 2 one-way transmit, 3 one-way receive
  output logic        done_o,        // bring-up finished (mode_o holds its result)
  output logic        timeout_o,     // a step timed out
  output logic [2:0]  timeout_step_o,// 1 far clock (A), 2 far clock (B), 3 start pattern, 4 offset cal, 5 echo search
  output logic        rx_ok_o,       // own receive direction good (calibrated, PRBS clean, marker found)
  output logic        prbs_ok_o,     // PRBS slot clean
  output logic        aligned_o,     // marker found, rotation held
  output logic        far_valid_o,   // a valid status word was read
  output logic [15:0] far_status_o,  // its information half
  output logic        ack_seen_o,    // the far end paused its clock: it read our status word
  output logic [15:0] slot_err_o,    // PRBS errors counted in the PRBS slot's window (saturating)
  output logic [4:0]  state_o        // step, for the status register
);

  // Slots, from each end's own origin (A: the start pattern sent, B: it
  // detected): guard, A offset cal, guard, B offset cal, guard, A echo
  // search, guard, B echo search, guard, PRBS both ways, guard, marker both
  // ways, guard, status word both ways, guard, acknowledgement, guard. B's
  // origin trails A's by its receive latency, under a guard.

  localparam logic [15:0] Marker = 16'h3a65;  // unlike any of its rotations and of its complement's
  localparam logic [7:0]  Sign   = 8'hb4;     // status word signature
  localparam logic [15:0] GuardMin = 16'd13;  // 200 UI of 62.5 ps in 1 ns core cycles (R-13)

  typedef enum logic [4:0] {
    Off, ClkA, ClkB, Guard0, Pat, WaitPat,
    G1, CalA, G2, CalB, G3, EchoA, G4, EchoB, G5, Prbs, G6, Mark, G7, Stat, G8, Ack, G9,
    Run, Fail
  } state_e;

  state_e      st_q;
  logic [23:0] t_q;       // cycles in this step
  logic        last;      // last cycle of this slot
  logic        mine;      // a slot of this end's own
  logic        cal_ok_q, echo_ok_q, prbs_ok_q;

  // ---- slot lengths
  // A slot ends where t_q + 1 reaches its length. The length is selected into len_q a
  // cycle after the slot starts, less 2 in two more cycles (lm2_q, the low 12 bits and
  // their borrow first), and near_q is t_q == len - 2 a cycle ahead of the end: the
  // end from t_q = 4 on. A slot of at most 4 cycles ends on its length's low 3 bits,
  // registered with whether the length is 8 or more. The listening time-out the same,
  // from t_listen_i directly. No compare or sum over 24 bits stays on the path into the
  // state (the 1 GHz core at the slow corner: the failure note 'Flow: the echo search's datapath is four core cycles deep at the slow corner');
  // the end is found by equality, so a length written below the time already spent
  // in its slot ends that slot only when t_q comes round (2^24 cycles): the lengths
  // are written before the start bit.
  logic [23:0] len_q;             // this slot's length (from t_q = 1)
  logic [11:0] lm_lo_q, lm_hi_q;  // len_q - 2: the low 12 bits, the high ones as they are,
  logic        lm_bo_q;           // and the low part's borrow
  logic [23:0] lm2_q;             // len_q - 2 (from t_q = 3)
  logic        near_q;            // t_q + 1 will reach the slot's length
  logic [2:0]  lo3;               // this slot's length's low 3 bits
  logic        big;               // and whether it is 8 or more
  logic [17:0] lo3_q;             // t_cal, t_echo, t_prbs, t_mark, t_stat, t_ack: low 3 bits,
  logic [5:0]  big_q;             // and 8 or more
  logic [11:0] ll_lo_q, ll_hi_q;  // t_listen_i - 2 in two steps
  logic        ll_bo_q;
  logic [23:0] listen_m2_q;
  logic        lnear_q;           // t_q + 1 will reach the listening time-out
  logic        lshort_q;          // t_listen_i at most 1
  logic        lend;              // the listening time-out's end: t_q + 1 >= t_listen_i
  logic [23:0] prbs_clr_q, prbs_end_q; // the PRBS slot's counting window
  logic [6:0]  pe_d_q [4];        // t_prbs - t_prbs / 4 in two steps: each 6-bit chunk's {borrow, difference},
  logic [6:0]  pe_m_q [4];        // and that less one; the borrows then pick chunk by chunk
  logic [23:0] pe_sum;            // (a 12-bit subtraction in a row is too slow at the slow corner)
  logic [23:0] pe_quarter;
  assign pe_quarter = {2'b0, t_prbs_i[23:2]};
  always_comb begin
    logic br;
    br = 1'b0;
    for (int k = 0; k < 4; k++) begin
      pe_sum[6*k +: 6] = br ? pe_m_q[k][5:0] : pe_d_q[k][5:0];
      br               = br ? pe_m_q[k][6]   : pe_d_q[k][6];
    end
  end
  // t_q + 1: the low byte adds, the high bits take thi_p_q (t_q's high bits plus one,
  // registered a cycle before) when the low byte carries. That is exact: t_q's low byte
  // is all ones only after an increment from 0xfe, a hold or no change of the high bits
  // (a clear leaves it 0), so the high bits were the same a cycle before. An increment
  // through 24 bits in a row is too slow at the slow corner.
  logic [15:0] thi_p_q;
  function automatic logic [23:0] inc24(input logic [23:0] x, input logic [15:0] hp);
    return {(&x[7:0]) ? hp : x[23:8], x[7:0] + 8'd1};
  endfunction

  always_comb begin
    case (st_q)
      CalA, CalB:   begin lo3 = lo3_q[2:0];   big = big_q[0]; end
      EchoA, EchoB: begin lo3 = lo3_q[5:3];   big = big_q[1]; end
      Prbs:         begin lo3 = lo3_q[8:6];   big = big_q[2]; end
      Mark:         begin lo3 = lo3_q[11:9];  big = big_q[3]; end
      Stat:         begin lo3 = lo3_q[14:12]; big = big_q[4]; end
      Ack:          begin lo3 = lo3_q[17:15]; big = big_q[5]; end
      default:      begin lo3 = 3'd0;         big = 1'b1;     end  // Pat 8, a guard at least GuardMin
    endcase
    // t_q < 4: the end where len <= t_q + 1
    last = (t_q[23:2] == '0) ? (!big && {1'b0, lo3} <= {1'b0, t_q[2:0]} + 4'd1) : near_q;
    lend = (t_q == '0) ? lshort_q : lnear_q;
    mine = ((st_q == CalA || st_q == EchoA) && role_a_i) || ((st_q == CalB || st_q == EchoB) && !role_a_i);
  end

  // the length registers are written before the start bit; a write reaches these a
  // cycle later, the PRBS window's end and the listening time-out's two
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      len_q       <= '0;
      thi_p_q     <= 16'd1;
      lm_lo_q     <= '0;
      lm_hi_q     <= '0;
      lm_bo_q     <= 1'b0;
      lm2_q       <= '0;
      near_q      <= 1'b0;
      lo3_q       <= '0;
      big_q       <= '0;
      ll_lo_q     <= '0;
      ll_hi_q     <= '0;
      ll_bo_q     <= 1'b0;
      listen_m2_q <= '0;
      lnear_q     <= 1'b0;
      lshort_q    <= 1'b0;
      prbs_clr_q  <= '0;
      prbs_end_q  <= '0;
      for (int k = 0; k < 4; k++) begin
        pe_d_q[k] <= '0;
        pe_m_q[k] <= '0;
      end
    end else begin
      thi_p_q <= t_q[23:8] + 16'd1;
      case (st_q)
        CalA, CalB:   len_q <= t_cal_i;
        EchoA, EchoB: len_q <= t_echo_i;
        Prbs:         len_q <= t_prbs_i;
        Mark:         len_q <= t_mark_i;
        Stat:         len_q <= t_stat_i;
        Ack:          len_q <= t_ack_i;
        Pat:          len_q <= 24'd8;
        default:      len_q <= {8'b0, (guard_i < GuardMin) ? GuardMin : guard_i};
      endcase
      {lm_bo_q, lm_lo_q} <= {1'b0, len_q[11:0]} - 13'd2;
      lm_hi_q     <= len_q[23:12];
      lm2_q       <= {lm_hi_q - {11'b0, lm_bo_q}, lm_lo_q};
      near_q      <= (t_q == lm2_q);
      lo3_q       <= {t_ack_i[2:0], t_stat_i[2:0], t_mark_i[2:0], t_prbs_i[2:0], t_echo_i[2:0], t_cal_i[2:0]};
      big_q       <= {|t_ack_i[23:3], |t_stat_i[23:3], |t_mark_i[23:3],
                      |t_prbs_i[23:3], |t_echo_i[23:3], |t_cal_i[23:3]};
      {ll_bo_q, ll_lo_q} <= {1'b0, t_listen_i[11:0]} - 13'd2;
      ll_hi_q     <= t_listen_i[23:12];
      listen_m2_q <= {ll_hi_q - {11'b0, ll_bo_q}, ll_lo_q};
      lnear_q     <= (t_q == listen_m2_q);
      lshort_q    <= (t_listen_i <= 24'd1);
      prbs_clr_q  <= t_prbs_i >> 2;
      for (int k = 0; k < 4; k++) begin
        pe_d_q[k] <= {1'b0, t_prbs_i[6*k +: 6]} - {1'b0, pe_quarter[6*k +: 6]};
        pe_m_q[k] <= {1'b0, t_prbs_i[6*k +: 6]} + {1'b1, ~pe_quarter[6*k +: 6]};
      end
      prbs_end_q  <= pe_sum;
    end
  end

  // ---- start pattern (64 ones, 64 zeros) detector, any word boundary
  logic [2:0] ones_q, zeros_q;
  logic       mix_q, pat_seen;
  logic       all1, all0;
  assign all1 = (rx_i == 16'hffff);
  assign all0 = (rx_i == 16'h0000);
  assign pat_seen = rx_valid_i && all0 && (zeros_q == 3'd2);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ones_q  <= '0;
      zeros_q <= '0;
      mix_q   <= 1'b0;
    end else if (!rx_valid_i || pat_seen) begin
      ones_q  <= '0;
      zeros_q <= '0;
      mix_q   <= 1'b0;
    end else if (all1) begin
      ones_q  <= (ones_q == 3'd7) ? ones_q : ones_q + 1'b1;
      zeros_q <= '0;
      mix_q   <= 1'b0;
    end else if (all0) begin
      if (ones_q >= 3'd3) zeros_q <= zeros_q + 1'b1;
    end else if (ones_q >= 3'd3 && zeros_q == '0 && !mix_q) begin
      mix_q <= 1'b1;  // the word where the ones end
    end else begin
      ones_q  <= '0;
      zeros_q <= '0;
      mix_q   <= 1'b0;
    end
  end

  // ---- status word: 16 information bits and their complement, each bit Manchester-coded
  logic [15:0] info;
  logic [31:0] w_tx;
  logic [63:0] man_tx;
  assign info = {Sign, 3'b000, timeout_o, !echo_ok_q, !cal_ok_q, rx_ok_o, role_a_i};
  assign w_tx = {~info, info};

  logic [1:0]  fr_q;      // 0 looking for the frame, 1 past it, 2 reading
  logic [1:0]  fw_q;      // words read
  logic [47:0] man_q;
  logic [63:0] man_rx;
  logic        man_ok;
  logic [31:0] w_rx;
  logic        listen;
  logic [31:0] pair_eq;
  assign man_rx = {rx_i, man_q};
  for (genvar j = 0; j < 32; j++) begin : gen_man
    assign man_tx[2*j]   = w_tx[j];
    assign man_tx[2*j+1] = ~w_tx[j];
    assign w_rx[j]       = man_rx[2*j];
    assign pair_eq[j]    = man_rx[2*j] ~^ man_rx[2*j+1];
  end
  assign man_ok = ~|pair_eq;
  assign listen = (st_q == G7 || st_q == Stat || st_q == G8);

  // ---- transmit word
  always_comb begin
    tx_data_o = '0;
    tx_idle_o = 1'b1;
    case (st_q)
      Pat: begin
        tx_data_o = (t_q < 24'd4) ? 16'hffff : 16'h0000;
        tx_idle_o = 1'b0;
      end
      CalA, CalB: if (mine && cal_drive_i) begin
        tx_data_o = {16{cal_level_i}};
        tx_idle_o = 1'b0;
      end
      EchoA, EchoB: if (mine) begin
        tx_data_o = prbs_i;
        tx_idle_o = 1'b0;
      end
      Prbs: begin
        tx_data_o = prbs_i;
        tx_idle_o = 1'b0;
      end
      Mark: begin
        tx_data_o = Marker;
        tx_idle_o = 1'b0;
      end
      // start pattern, the four status words, and one word of ones after them, so that the
      // driver's turn to mid-level never falls within the status word at any rotation
      Stat: if (t_q < 24'd13) begin
        tx_data_o = (t_q < 24'd4) ? 16'hffff : (t_q < 24'd8) ? 16'h0000 :
                    (t_q < 24'd12) ? man_tx[16*(t_q[1:0]) +: 16] : 16'hffff;
        tx_idle_o = 1'b0;
      end
      Run: if (mode_o == 2'd1 || mode_o == 2'd2) begin
        tx_data_o = prbs_i;
        tx_idle_o = 1'b0;
      end
      default: ;
    endcase
  end

  // ---- the marker: slip one bit at a time until it matches twice, then hold
  kd_align #(
    .Marker (Marker)
  ) i_align (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .clr_i      (slip_clr_o),
    .en_i       (st_q == Mark || st_q == G7),
    .rx_i       (rx_i),
    .rx_valid_i (rx_valid_i),
    .slip_o     (slip_o),
    .aligned_o  (aligned_o)
  );

  // ---- the steps
  logic       ack_arm_q, ack_lost_q, pause_q;
  logic [15:0] pc_q;      // pause cycles left: the low byte counts, the high byte takes its borrow a cycle later
  logic        pc_b_q;    // the low byte wrapped last cycle (it reads 0xff then, so pc_q is not yet 0)
  logic       rx_final;

  assign rx_final = far_valid_o && rx_ok_o;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_q           <= Off;
      t_q            <= '0;
      fwd_clk_en_o   <= 1'b0;
      cal_start_o    <= 1'b0;
      cal_abort_o    <= 1'b0;
      echo_start_o   <= 1'b0;
      echo_abort_o   <= 1'b0;
      chk_en_o       <= 1'b0;
      chk_clr_o      <= 1'b0;
      slip_clr_o     <= 1'b0;
      mode_o         <= 2'd0;
      done_o         <= 1'b0;
      timeout_o      <= 1'b0;
      timeout_step_o <= '0;
      cal_ok_q       <= 1'b0;
      echo_ok_q      <= 1'b0;
      prbs_ok_q      <= 1'b0;
      rx_ok_o        <= 1'b0;
      far_valid_o    <= 1'b0;
      far_status_o   <= '0;
      ack_seen_o     <= 1'b0;
      slot_err_o     <= '0;
      fr_q           <= '0;
      fw_q           <= '0;
      man_q          <= '0;
      ack_arm_q      <= 1'b0;
      ack_lost_q     <= 1'b0;
      pause_q        <= 1'b0;
      pc_q           <= '0;
      pc_b_q         <= 1'b0;
    end else begin
      cal_start_o  <= 1'b0;
      cal_abort_o  <= 1'b0;
      echo_start_o <= 1'b0;
      echo_abort_o <= 1'b0;
      chk_clr_o    <= 1'b0;
      slip_clr_o   <= 1'b0;
      t_q          <= inc24(t_q, thi_p_q);

      case (st_q)
        Off: begin
          t_q <= '0;
          if (start_i) begin
            slip_clr_o <= 1'b1;
            if (role_a_i) begin
              fwd_clk_en_o <= 1'b1;
              st_q         <= ClkA;
            end else begin
              st_q <= ClkB;
            end
          end
        end
        // A: own clock on, wait until B's clock proves that B listens
        ClkA: begin
          if (present_i) begin
            t_q  <= '0;
            st_q <= Guard0;
          end else if (lend) begin
            timeout_o      <= 1'b1;
            timeout_step_o <= 3'd1;
            st_q           <= Fail;
          end
        end
        // B: start own clock only once A's clock is accepted (second review, case 5)
        ClkB: begin
          if (present_i) begin
            fwd_clk_en_o <= 1'b1;
            t_q          <= '0;
            st_q         <= WaitPat;
          end else if (lend) begin
            timeout_o      <= 1'b1;
            timeout_step_o <= 3'd2;
            st_q           <= Fail;
          end
        end
        Guard0: if (last) begin
          t_q  <= '0;
          st_q <= Pat;
        end
        Pat: if (last) begin
          t_q  <= '0;
          st_q <= G1;
        end
        WaitPat: begin
          if (pat_seen) begin
            t_q  <= '0;
            st_q <= G1;
          end else if (lend) begin
            timeout_o      <= 1'b1;
            timeout_step_o <= 3'd3;
            st_q           <= Fail;
          end
        end
        Run, Fail: begin
          t_q    <= t_q;
          done_o <= 1'b1;
        end
        default: begin
          // ---- fixed slots
          if (t_q == '0) begin
            if (mine && (st_q == CalA || st_q == CalB))   cal_start_o  <= 1'b1;
            if (mine && (st_q == EchoA || st_q == EchoB)) echo_start_o <= 1'b1;
            if (st_q == Prbs) chk_en_o <= 1'b1;
            if (st_q == Ack && rx_final) begin
              pause_q      <= 1'b1;
              pc_q         <= pause_i;
              fwd_clk_en_o <= 1'b0;
            end
          end
          if (st_q == Prbs && t_q == prbs_clr_q) chk_clr_o <= 1'b1;
          if (st_q == Prbs && t_q == prbs_end_q) begin
            prbs_ok_q  <= chk_lock_i && !chk_lol_i && chk_err_i == '0 && chk_words_i != '0;
            slot_err_o <= (chk_err_i > 32'h0000_ffff) ? 16'hffff : chk_err_i[15:0];
          end
          // the far end's status word: frame, then four words of Manchester pairs
          if (listen && !far_valid_o) begin
            if (!rx_valid_i) begin
              fr_q <= 2'd0;
            end else begin
              case (fr_q)
                2'd0: if (pat_seen) fr_q <= 2'd1;
                2'd1: if (!all0) begin
                  man_q <= {rx_i, man_q[47:16]};
                  fw_q  <= 2'd1;
                  fr_q  <= 2'd2;
                end
                default: begin
                  man_q <= {rx_i, man_q[47:16]};
                  fw_q  <= fw_q + 1'b1;
                  if (fw_q == 2'd3) begin
                    fr_q <= 2'd0;
                    if (man_ok && w_rx[31:16] == ~w_rx[15:0] && w_rx[15:8] == Sign && w_rx[0] != role_a_i) begin
                      far_valid_o  <= 1'b1;
                      far_status_o <= w_rx[15:0];
                    end
                  end
                end
              endcase
            end
          end
          // the acknowledgement: the far clock going and coming back
          if (st_q == Ack || st_q == G9) begin
            if (present_i && !ack_lost_q)  ack_arm_q  <= 1'b1;
            if (!present_i && ack_arm_q)   ack_lost_q <= 1'b1;
            if (present_i && ack_lost_q)   ack_seen_o <= 1'b1;
          end
          if (last) begin
            t_q <= '0;
            case (st_q)
              CalA, CalB: if (mine) begin
                if (!cal_done_i) begin
                  cal_abort_o    <= 1'b1;
                  timeout_o      <= 1'b1;
                  timeout_step_o <= 3'd4;
                  cal_ok_q       <= 1'b0;
                end else begin
                  cal_ok_q <= !cal_fail_i;
                end
              end
              EchoA, EchoB: if (mine) begin
                if (!echo_done_i) begin
                  echo_abort_o   <= 1'b1;
                  timeout_o      <= 1'b1;
                  timeout_step_o <= 3'd5;
                  echo_ok_q      <= 1'b0;
                end else begin
                  echo_ok_q <= !echo_fail_i;
                end
              end
              Prbs: chk_en_o <= 1'b0;
              G7:   rx_ok_o  <= prbs_ok_q && aligned_o && cal_ok_q && echo_ok_q;
              default: ;
            endcase
            if (st_q == G9) begin
              st_q <= Run;
              if (ack_seen_o && rx_final) mode_o <= 2'd1;
              else if (ack_seen_o)        mode_o <= 2'd2;
              else if (rx_final)          mode_o <= 2'd3;
              else                        mode_o <= 2'd0;
              chk_en_o  <= rx_final;
              chk_clr_o <= 1'b1;
            end else begin
              st_q <= state_e'(st_q + 1'b1);
            end
          end
        end
      endcase

      // our own pause, which may outlast the last slot (pc_q counted by bytes)
      pc_b_q <= 1'b0;
      if (pause_q) begin
        if (pc_q == '0) begin
          pause_q      <= 1'b0;
          fwd_clk_en_o <= 1'b1;
        end else begin
          pc_q[7:0]  <= pc_q[7:0] - 1'b1;
          pc_q[15:8] <= pc_q[15:8] - {7'b0, pc_b_q};
          pc_b_q     <= pc_q[7:0] == '0;
        end
      end
    end
  end

  assign load_o    = (st_q == Off);
  assign prbs_ok_o = prbs_ok_q;
  assign state_o   = st_q;

  // pragma translate_off
  initial begin
    assert ($bits(state_e) == 5) else $fatal(1, "kd_seq: state encoding");
  end
  // pragma translate_on

endmodule
