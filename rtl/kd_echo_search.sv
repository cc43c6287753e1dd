// Echo search: finds the own-bit lag, brings ec to rest, finds each tap group's own-bit frame, sign-sign LMS on ec, ee, h1..h4, g2, g3 from the model's codes, ee's frame again at the LMS's codes, then a refinement on the peak residual.
module kd_echo_search #(
  parameter int unsigned HistWords = 18,  // own words kept
  parameter int unsigned LagMax    = 255  // longest own-bit-to-decision lag searched, bits
) (
  input  logic              clk_i,          // core clock
  input  logic              rst_ni,         // asynchronous reset, active low
  input  logic              load_i,         // codes follow their start values
  input  logic              start_i,        // pulse: search
  input  logic              abort_i,        // stop where it is (slot over)
  input  logic [7:0]        block_i,        // words (16 decisions each) a block; half of it at each range end of a frame
  input  logic [7:0]        dz_i,           // dead zone of a block's sum
  input  logic [7:0]        settle_i,       // core cycles after a code step before decisions count
  input  logic [7:0]        blocks_i,       // most blocks
  input  logic [7:0]        sat_i,          // blocks a code may push past its range end
  input  logic [7:0]        align_i,        // words a lag while finding the lag
  input  logic [7:0]        quiet_i,        // blocks in a row with no step that end the search
  input  logic [8:0]        lag_max_i,      // longest lag searched, bits (at most LagMax)
  input  logic              ec_up_i,        // a higher ec raises the replica's own-bit swing
  input  logic              ee_up_i,        // a higher ee slows the replica's edge
  input  logic [7:0]        pk_block_i,     // peak refinement: words a block
  input  logic [7:0]        pk_blocks_i,    // blocks (0: no refinement)
  input  logic [3:0]        pk_avg_i,       // the last 2^pk_avg blocks' codes are averaged (at most 6; 2^pk_avg <= pk_blocks)
  input  logic [3:0]        pk_dz_i,        // dead zone of a block's sum
  input  logic [5:0]        pk_d0_i,        // starting threshold, th trim codes
  input  logic [7:0]        pk_elo_i,       // fewer decisions beyond the threshold in a block: lower it a code
  input  logic [7:0]        pk_ehi_i,       // more: raise it a code
  input  logic [5:0]        ec0_i,          // start codes (the model's)
  input  logic [2:0]        ee0_i,
  input  logic signed [4:0] h1_0_i, h2_0_i, h3_0_i, h4_0_i,
  input  logic signed [3:0] g2_0_i, g3_0_i,
  input  logic [15:0]       own_i,          // word sent this cycle, bit 0 first
  input  logic [15:0]       rx_i,           // decisions, bit 0 oldest
  input  logic              rx_valid_i,     // rx_i holds decisions
  output logic [5:0]        ec_o,           // codes to the replica and the echo FIR
  output logic [2:0]        ee_o,
  output logic signed [4:0] h1_o, h2_o, h3_o, h4_o,
  output logic signed [3:0] g2_o, g3_o,
  output logic signed [6:0] thr0_o,         // added to sa0's th trim: the refinement's threshold (0 otherwise)
  output logic signed [6:0] thr1_o,         // added to sa1's th trim
  output logic              busy_o,         // searching
  output logic              done_o,         // finished (until the next start)
  output logic              fail_o,         // a code other than ee still held at a range end, its sum keeping its sign, where the LMS ends (the search ends there)
  output logic              ee_kept_o,      // ee went to a range end and was put back to its start code
  output logic [7:0]        fail_mask_o,    // codes held at a range end: ec, ee, h1..h4, g2, g3 (bit 0 ec)
  output logic [8:0]        lag_o,          // the lag found, bits
  output logic [7:0]        nblocks_o       // blocks run
);

  // Sum index: 0 ec, 1 ee, 2..5 h1..h4, 6 g2, 7 g3. Each code's regressor,
  // multiplied by the decision's sign 2q - 1 and summed over a block:
  //   ec  the own bit at the decision, 2d(n) - 1 (d(n) the bit the lag search
  //       aligns to: the one the line shows while ec is at a range end);
  //   ee  the own edge at the decision: d(n) - d(n-1), or d(n+1) - d(n) in
  //       frame 1 (the next bit's edge already under way at the decision);
  //   hk  2d(n-k) - 1, or 2d(n-k+1) - 1 in frame 1 (the taps' own data
  //       already switched to the next bit at the decision);
  //   gk  d(n-k) - d(n-k-1), or d(n-k+1) - d(n-k) in frame 1.
  // The search runs in four stages: the lag (ec at the range end away from its
  // start, the lag whose own bit decides the most decisions, judged together
  // with its neighbour); ec alone from
  // its start until its sum falls in the dead zone or turns; each group's frame
  // (ee, the data taps through h1, the edge taps through g2): its code at one
  // range end and then the other, half a block each, and the frame whose
  // regressor follows the code's change more (ee: in the sense its loop steps
  // against); then every code together. In frame 1 of the data taps h1's
  // regressor is ec's own: h1 keeps its code there and ec alone answers for the
  // own bit, except while ee rests at its slow range end: then h1 steps up a
  // code a block and ec's sum brings ec down, a slower replica edge than ee
  // reaches alone (the failure note 'Echo search: h1 along the valley at ee's slow end, attempt 3').
  // ee's frame is judged once more where the LMS ends, the same way (ee at
  // its high end, then its low end, half a block each): at the start codes
  // the other codes' residual hides most of ee's effect and the two frames'
  // sums differ by about their noise, at the LMS's codes by several times it
  // (the failure note 'Echo search: ee's frame judged at the start codes'). A changed frame runs the LMS again
  // for half its blocks; then the refinement.
  // The peak refinement (design review R-16) follows: a dead-zone sign-sign
  // LMS. Each slicer's th trim is moved d codes off its calibrated value, one
  // slicer's down (its threshold a step T above zero: a 1 says r > T), the
  // other's up (a 0 says r < -T), swapped every block; only the decisions
  // beyond +-T count, +1 above and -1 below, times the same regressors. The
  // codes then balance the worst own patterns instead of all of them. d
  // follows the count beyond the threshold (fewer than pk_elo: one code down,
  // more than pk_ehi: one up), so T rides just under the peak as it falls;
  // the last 2^pk_avg blocks' codes are averaged and rounded at the end.
  // Pipeline (the 1 GHz core at the slow corner, the failure note 'Flow: the echo search's datapath is four core cycles deep at the slow corner'):
  // the state machine, its counters and the lag in use sit at the front and send
  // each decision word that counts down the stages with what it needs (its kind,
  // sign, group, lag, window ends):
  //   S1 the own-bit history's words at the lag (the word-wide part of the shift)
  //      and the decisions that count;
  //   S2 the 21-bit window (the bit-wide part of the shift) and the bits each
  //      regressor counts;
  //   S3 the popcounts behind every regressor;
  //   S4 the regressors, in their frames;
  //   S5 the sums (and, for the lag search, a lag's sum at its window's end);
  //   S6 the sums' signs against the dead zone (the frame stage's choice; a lag's |sum|);
  //   S7 the step each code asks for and the codes after it (a lag pair's sum's low bits);
  //   S8 the lag pair's sum; S9 the lag search's best pair.
  // A block's end waits Drain cycles for its last word's steps before the codes
  // step (the lag search's end ADrain for its best pair); the codes, the settle
  // counts and the sums are the unpipelined search's, each block Drain + 1
  // cycles longer.

  localparam int unsigned HB     = HistWords * 16;
  localparam int unsigned Base   = (HistWords - 1) * 16;
  localparam logic [7:0]  Drain  = 8'd6;  // a block's last word at the front (cycle t) to its steps in want_q (t + 7)
  localparam logic [7:0]  ADrain = 8'd9;  // the last lag's word to the best pair's shift amount in shb_q (t + 10)
  // the sums' width: a block, a lag's window or a frame's two halves hold at most 255
  // words of +-16 (+-4080), a lag pair twice that
  localparam int unsigned SW     = 14;

  typedef enum logic [4:0] {Idle, ASettle, ACount, AWait, BSettle, BCount, BWait, Update,
                            FSettle, FCount, FWait, PStart, PSettle, PCount, PWait, PUpdate,
                            PEnd} state_e;

  // a word's kind: which sums it counts into
  typedef enum logic [1:0] {KLag, KLms, KFrame, KPeak} kind_e;

  // what travels with a word down the stages
  typedef struct packed {
    logic       v;       // a word that counts
    kind_e      kind;
    logic       first;   // the lag search: a lag's first word
    logic       last;    // and its last
    logic       sub;     // the frame stage: a low end's word (subtracts)
    logic [1:0] grp;     // the frame stage's group
    logic [8:0] lag;     // the lag search: the word's lag
  } tok_t;

  state_e             st_q;
  logic [HB-1:0]      hist_q;
  logic [8:0]         lag_q, lag_best_q;
  logic [8:0]         sha_q, shb_q;      // shift amounts Base - 4 - lag: the lag searched, the best lag
  logic [8:0]         sh;
  logic [15:0]        d [5];
  logic [15:0]        dn;                // the own bit one UI after d[0]
  logic signed [5:0]  lv [5];            // level regressors 2d(n-k) - 1, k = 0..4
  logic signed [5:0]  tr [5];            // edge regressors: tr[0] d(n+1) - d(n), tr[k] d(n-k+1) - d(n-k)
  logic signed [5:0]  s [8];
  logic signed [5:0]  fc [2];            // the frame stage's two candidates (frame 0, frame 1)
  logic signed [SW-1:0] acc_q [8];      // the sums, {ahi_q, alo_q}
  logic signed [SW-1:0] fs_q [2];        // the frame stage's sums
  logic signed [SW-1:0] best_q;
  logic [7:0]         cnt_q, nb_q, quiet_q;
  logic [7:0]         sat_q [8];
  logic               ec_only_q;         // the ec stage
  logic signed [1:0]  ec_last_q;         // ec's last step in the ec stage
  logic [2:0]         fstep_q;           // frame stage: group (ee, h, g) = fstep / 2, range end = fstep % 2 (0 high)
  logic [2:0]         frame_q;           // frames found: bit 0 ee, bit 1 data taps, bit 2 edge taps
  logic               late_q;            // ee's frame is being (or was) judged again at the LMS's codes
  logic               more_q;            // that changed it: the LMS runs again, half its blocks more
  logic [2:0]         ee_sv_q;           // codes put back after their group's frame
  logic signed [4:0]  h1_sv_q;
  logic signed [3:0]  g2_sv_q;
  logic               h1_hold;
  logic [15:0]        ma, mq;            // decisions that count, and their signs (1: +1)
  logic               pk_q;              // the refinement
  logic               par_q;             // sa1 takes the upper threshold (else sa0)
  logic [5:0]         d_q;               // the threshold, th trim codes
  logic [7:0]         pb_q;              // refinement blocks run
  logic signed [8:0]  pb_avg_q;          // the first refinement block whose codes are averaged
  logic [11:0]        ex_q;              // decisions beyond the threshold in this block
  logic signed [13:0] avg_q [8];         // the rounding term and the sum of the last blocks' codes

  // ---- own bits: newest word at the top; decision i, lag L, k UI later: hist[Base + i - L - k]
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) hist_q <= '0;
    else         hist_q <= {own_i, hist_q[HB-1:16]};
  end

  // ---- the words a lag, a block, a frame's half and a refinement block less one (0
  // for 0), registered from their registers (steady while a search runs): a count's
  // end is cnt_q >= these, no sum on the path into the state
  logic [7:0] align_m1_q, block_m1_q, half_m1_q, pk_block_m1_q;
  function automatic logic [7:0] m1(input logic [7:0] x);
    return (x == 8'd0) ? 8'd0 : x - 1'b1;
  endfunction
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      align_m1_q <= '0; block_m1_q <= '0; half_m1_q <= '0; pk_block_m1_q <= '0;
    end else begin
      align_m1_q    <= m1(align_i);
      block_m1_q    <= m1(block_i);
      half_m1_q     <= m1({1'b0, block_i[7:1]});
      pk_block_m1_q <= m1(pk_block_i);
    end
  end

  // ---- the front: the word that counts, and what travels with it
  logic flush;                           // a new search or an abort empties the stages
  tok_t t0;
  assign flush = abort_i || (st_q == Idle && start_i);
  always_comb begin
    t0.v     = rx_valid_i && !flush &&
               (st_q == ACount || st_q == BCount || st_q == FCount || st_q == PCount);
    case (st_q)
      ACount:  t0.kind = KLag;
      FCount:  t0.kind = KFrame;
      PCount:  t0.kind = KPeak;
      default: t0.kind = KLms;
    endcase
    t0.first = (cnt_q == 8'd0);
    t0.last  = (cnt_q >= align_m1_q);
    t0.sub   = fstep_q[0];
    t0.grp   = fstep_q[2:1];
    t0.lag   = lag_q;
  end

  // the lag search shifts by the lag searched, the rest by the best lag
  assign sh = (st_q == ACount) ? sha_q : shb_q;

  // the refinement counts the upper slicer's ones (+1) and the lower slicer's zeros (-1)
  always_comb begin
    if (!pk_q) ma = 16'hffff;
    else       ma = par_q ? ((rx_i & 16'haaaa) | (~rx_i & 16'h5555))
                          : ((rx_i & 16'h5555) | (~rx_i & 16'haaaa));
    mq = rx_i;
  end

  // ---- S1: the history's words at the lag (shift by whole words), the decisions
  logic [HB+35:0] hist_x;
  logic [35:0]    cw1_q;                 // 36 bits from word sh / 16
  logic [3:0]     fo1_q;                 // the bit shift left, sh % 16
  logic [15:0]    ma1_q, mq1_q;
  tok_t           t1_q;
  assign hist_x = {36'b0, hist_q};
  // The stages' data registers (S1 to S3) have no reset: only their tokens say what
  // counts, and the tokens are reset. The platform's one flip-flop with an asynchronous
  // reset comes in the weakest drive alone; these drive the shifter and the popcounts
  // (fo1_q each bit to some twenty muxes), and without a reset the repair can size them up.
  always_ff @(posedge clk_i) begin
    cw1_q <= 36'(hist_x >> {sh[8:4], 4'b0});
    fo1_q <= sh[3:0];
    ma1_q <= ma;
    mq1_q <= mq;
  end
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) t1_q <= '0;
    else         t1_q <= t0;
  end

  // ---- S2: the 21-bit window (shift by bits) and the bits each regressor counts. The
  // decisions that count (mask a) and their signs (q: 1 counts +1, 0 counts -1): the
  // LMS counts every decision with its own sign; the refinement only those beyond the
  // threshold.
  //   +/-1 regressor dk: over a, agreements with dk minus disagreements = na - 2 pl[k],
  //   pl[k] counting xl[k] = a & (q ^ dk);
  //   transition regressor da - db: over a's transitions xt = a & (da ^ db), decisions
  //   agreeing with da minus disagreeing = pt - 2 pu, pu counting xu = xt & (q ^ da).
  logic [20:0] win;
  logic [15:0] xl [5], xt [5], xu [5];
  logic [15:0] xl2_q [5], xt2_q [5], xu2_q [5], ma2_q;
  tok_t        t2_q;
  always_comb begin
    win = 21'(cw1_q >> fo1_q);
    for (int k = 0; k < 5; k++) d[k] = win[19-k -: 16];
    dn = win[20 -: 16];
    for (int k = 0; k < 5; k++) xl[k] = ma1_q & (mq1_q ^ d[k]);
    xt[0] = ma1_q & (dn ^ d[0]);
    xu[0] = xt[0] & (mq1_q ^ dn);
    for (int k = 1; k < 5; k++) begin
      xt[k] = ma1_q & (d[k-1] ^ d[k]);
      xu[k] = xt[k] & (mq1_q ^ d[k-1]);
    end
  end
  always_ff @(posedge clk_i) begin
    for (int k = 0; k < 5; k++) begin xl2_q[k] <= xl[k]; xt2_q[k] <= xt[k]; xu2_q[k] <= xu[k]; end
    ma2_q <= ma1_q;
  end
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      t2_q <= '0;
    end else begin
      t2_q   <= t1_q;
      t2_q.v <= t1_q.v && !flush;
    end
  end

  function automatic logic [4:0] popc(input logic [15:0] x);
    return 5'($countones(x));
  endfunction

  // ---- S3: the popcounts
  logic [4:0] na3_q;
  logic [4:0] pl3_q [5], pt3_q [5], pu3_q [5];
  tok_t       t3_q;
  always_ff @(posedge clk_i) begin
    na3_q <= popc(ma2_q);
    for (int k = 0; k < 5; k++) begin
      pl3_q[k] <= popc(xl2_q[k]);
      pt3_q[k] <= popc(xt2_q[k]);
      pu3_q[k] <= popc(xu2_q[k]);
    end
  end
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      t3_q <= '0;
    end else begin
      t3_q   <= t2_q;
      t3_q.v <= t2_q.v && !flush;
    end
  end

  assign h1_hold = frame_q[1];

  // ---- S4: the regressors in their frames (frame_q holds while words are under way:
  // it changes only where a frame's low half has drained)
  always_comb begin
    for (int k = 0; k < 5; k++) begin
      lv[k] = $signed({1'b0, na3_q}) - $signed({pl3_q[k], 1'b0});
      tr[k] = $signed({1'b0, pt3_q[k]}) - $signed({pu3_q[k], 1'b0});
    end
    s[0] = lv[0];
    s[1] = frame_q[0] ? tr[0] : tr[1];
    s[2] = frame_q[1] ? lv[0] : lv[1];
    s[3] = frame_q[1] ? lv[1] : lv[2];
    s[4] = frame_q[1] ? lv[2] : lv[3];
    s[5] = frame_q[1] ? lv[3] : lv[4];
    s[6] = frame_q[2] ? tr[2] : tr[3];
    s[7] = frame_q[2] ? tr[3] : tr[4];
    case (t3_q.grp)
      2'd0:    begin fc[0] = tr[1]; fc[1] = tr[0]; end   // ee
      2'd1:    begin fc[0] = lv[1]; fc[1] = lv[0]; end   // data taps (h1)
      default: begin fc[0] = tr[3]; fc[1] = tr[2]; end   // edge taps (g2)
    endcase
  end

  logic signed [5:0] s4_q [8];
  logic signed [5:0] fc4_q [2];
  logic [4:0]        na4_q;
  tok_t              t4_q;
  logic              lms4_q, lag4_q, frm4_q, pk4_q;  // the word's kind, decoded
  logic              fresh4_q;                       // a lag's first word (its sum starts afresh), decoded
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int c = 0; c < 8; c++) s4_q[c] <= '0;
      fc4_q[0] <= '0; fc4_q[1] <= '0; na4_q <= '0; t4_q <= '0;
      lms4_q <= 1'b0; lag4_q <= 1'b0; frm4_q <= 1'b0; pk4_q <= 1'b0; fresh4_q <= 1'b0;
    end else begin
      for (int c = 0; c < 8; c++) s4_q[c] <= s[c];
      fc4_q[0] <= (t3_q.sub) ? -fc[0] : fc[0];   // the high end's sums less the low end's
      fc4_q[1] <= (t3_q.sub) ? -fc[1] : fc[1];
      na4_q    <= na3_q;
      t4_q     <= t3_q;
      lms4_q   <= t3_q.v && !flush && (t3_q.kind == KLms || t3_q.kind == KPeak);
      lag4_q   <= t3_q.v && !flush && t3_q.kind == KLag;
      fresh4_q <= t3_q.v && !flush && t3_q.kind == KLag && t3_q.first;
      frm4_q   <= t3_q.v && !flush && t3_q.kind == KFrame;
      pk4_q    <= t3_q.v && !flush && t3_q.kind == KPeak;
    end
  end

  function automatic logic signed [SW-1:0] abs_s(input logic signed [SW-1:0] x);
    return (x < 0) ? -x : x;
  endfunction


  // ---- S5: the sums. The state machine clears them only where no word is under way
  // (a settle's end, after a drain), registered a cycle (a cleared sum takes its
  // first word at least four cycles later).
  // A sum adds a 6-bit regressor each word: its low 6 bits add, and its high bits
  // step by one at most (the carry less the regressor's sign), so each sum keeps its
  // high bits, one more and one less, in registers and the carry only picks among
  // them (a carry through all 14 bits is too slow at the slow corner).
  logic               clr_acc_q, clr_fs_q;
  logic [5:0]         alo_q [8];
  logic [SW-7:0]      ahi_q [8], ahp_q [8], ahm_q [8];
  logic [5:0]         alo_n [8];
  logic [SW-7:0]      ahi_n [8], ahp_n [8], ahm_n [8];
  logic signed [SW-1:0] a_sum;           // the lag sum with this word
  logic signed [SW-1:0] afin_q;          // a lag's sum at its window's end
  logic [8:0]         alag5_q;
  logic               av5_q;
  always_comb begin
    for (int c = 0; c < 8; c++) begin
      logic [5:0]    lo;
      logic [SW-7:0] hi, hp, hm;
      logic [6:0]    sum;
      logic          up, dn;
      lo = alo_q[c]; hi = ahi_q[c]; hp = ahp_q[c]; hm = ahm_q[c];
      sum = {1'b0, lo} + {1'b0, s4_q[c][5:0]};
      up  = sum[6] && !s4_q[c][5];
      dn  = !sum[6] && s4_q[c][5];
      alo_n[c] = sum[5:0];
      // (the one more and one less come from the registers alone, each picked last)
      ahi_n[c] = up ? hp : dn ? hm : hi;
      ahp_n[c] = up ? hp + 1'b1 : (dn ? hi : hp);
      ahm_n[c] = dn ? hm - 1'b1 : (up ? hi : hm);
      // the lag search's first word of a lag starts its sum afresh: the regressor
      // alone, sign-extended, with its one more and one less (picked last, so that
      // the choice is not in front of the add)
      if (c == 0 && fresh4_q) begin
        alo_n[c] = s4_q[c][5:0];
        ahi_n[c] = {(SW-6){s4_q[c][5]}};
        ahp_n[c] = s4_q[c][5] ? '0 : (SW-6)'(1);
        ahm_n[c] = s4_q[c][5] ? {{(SW-7){1'b1}}, 1'b0} : '1;
      end
    end
    for (int c = 0; c < 8; c++) acc_q[c] = {ahi_q[c], alo_q[c]};
  end
  assign a_sum = {ahi_n[0], alo_n[0]};
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int c = 0; c < 8; c++) begin
        alo_q[c] <= '0; ahi_q[c] <= '0; ahp_q[c] <= (SW-6)'(1); ahm_q[c] <= '1;
      end
      fs_q[0] <= '0;
      fs_q[1] <= '0;
      ex_q    <= '0;
      clr_acc_q <= 1'b0;
      clr_fs_q  <= 1'b0;
      afin_q  <= '0;
      alag5_q <= '0;
      av5_q   <= 1'b0;
    end else begin
      clr_acc_q <= (st_q == BSettle || st_q == PSettle) && cnt_q >= settle_i;
      clr_fs_q  <= st_q == FSettle && cnt_q >= settle_i && !fstep_q[0];
      if (clr_acc_q) begin
        for (int c = 0; c < 8; c++) begin
          alo_q[c] <= '0; ahi_q[c] <= '0; ahp_q[c] <= (SW-6)'(1); ahm_q[c] <= '1;
        end
        ex_q <= '0;
      end else if ((lms4_q || lag4_q) && !flush) begin
        for (int c = 0; c < 8; c++) begin
          if (lms4_q || c == 0) begin
            alo_q[c] <= alo_n[c]; ahi_q[c] <= ahi_n[c]; ahp_q[c] <= ahp_n[c]; ahm_q[c] <= ahm_n[c];
          end
        end
      end
      if (!clr_acc_q && pk4_q && !flush) ex_q <= ex_q + 12'(na4_q);
      if (clr_fs_q) begin
        fs_q[0] <= '0;
        fs_q[1] <= '0;
      end else if (frm4_q && !flush) begin
        fs_q[0] <= fs_q[0] + SW'(fc4_q[0]);
        fs_q[1] <= fs_q[1] + SW'(fc4_q[1]);
      end
      av5_q   <= lag4_q && t4_q.last && !flush;
      afin_q  <= a_sum;
      alag5_q <= t4_q.lag;
    end
  end

  // ---- S6: the sums' signs against the dead zone, the frame stage's choice, a lag's |sum|
  logic signed [1:0]  sgn_q [8];
  logic [7:0]         dzq, dz_q;
  logic               frame_new_q;
  logic signed [SW-1:0] lc_q;
  logic [8:0]         alag6_q;
  logic               av6_q;
  assign dzq = pk_q ? {4'b0, pk_dz_i} : dz_i;
  // The frame stage's choice at the end of a group's low half. The data and edge
  // taps take the frame whose regressor's sum the code moves more. ee takes the frame
  // whose sum its code moves more in the sense its loop steps against (the sum rises
  // with a slower edge): at the phases just after own edges ee moves the two frames'
  // sums by about as much and in opposite senses, and the frame of the larger swing
  // could be the one where its loop runs away to a range end
  // (the failure note 'Echo search: ee's frame chosen by the size of its swing, not its sense').
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int c = 0; c < 8; c++) sgn_q[c] <= '0;
      dz_q        <= '0;
      frame_new_q <= 1'b0;
      lc_q    <= '0;
      alag6_q <= '0;
      av6_q   <= 1'b0;
    end else begin
      // the dead zone is registered (pk_q changes only at the refinement's start); a sum
      // above dz: positive, and past 255 or its low byte above dz; below -dz: negative,
      // and its complement (-sum - 1) past 255 or its low byte at least dz
      dz_q <= dzq;
      for (int c = 0; c < 8; c++) begin
        logic [SW-1:0] n;
        n = ~acc_q[c];
        if (!acc_q[c][SW-1] && (|acc_q[c][SW-2:8] || acc_q[c][7:0] > dz_q)) sgn_q[c] <= 2'sd1;
        else if (acc_q[c][SW-1] && (|n[SW-2:8] || n[7:0] >= dz_q))         sgn_q[c] <= -2'sd1;
        else                                                               sgn_q[c] <= 2'sd0;
      end
      if (fstep_q[2:1] == 2'd0) frame_new_q <= ee_up_i ? (fs_q[1] > fs_q[0]) : (fs_q[1] < fs_q[0]);
      else                      frame_new_q <= abs_s(fs_q[1]) > abs_s(fs_q[0]);
      lc_q    <= abs_s(afin_q);
      alag6_q <= alag5_q;
      av6_q   <= av5_q && !flush;
    end
  end

  // ---- S7: the step each sum asks for, whether the code can take it, and the codes after it
  logic signed [1:0] want [8];
  logic              inrange [8];
  logic              push_hi [8], push_lo [8];
  logic              stepped;
  logic              ee_past;           // ee's sum asks past its range end
  logic              ee_relief;         // and the held h1 takes that step
  logic signed [7:0] nxt [8];
  always_comb begin
    for (int c = 0; c < 8; c++) want[c] = sgn_q[c];
    if (!ec_up_i) want[0] = -want[0];
    if (ee_up_i)  want[1] = -want[1];
    // the ec stage moves ec alone
    if (ec_only_q) for (int c = 1; c < 8; c++) want[c] = 2'sd0;
    push_hi[0] = (ec_o == 6'd63);  push_lo[0] = (ec_o == 6'd0);
    push_hi[1] = (ee_o == 3'd7);   push_lo[1] = (ee_o == 3'd0);
    // a held h1 moves only while ee rests at its slow range end and its sum does
    // not ask back: then h1 steps up and ec (its own sum) down, which slows the
    // replica's edge further (h1 has no own edge under way at the decision in
    // frame 1, the replica has; h1 one code up with ec about one down acts at
    // the own edges as ee one code slower)
    ee_past = ee_up_i ? (push_hi[1] && want[1] != -2'sd1) : (push_lo[1] && want[1] != 2'sd1);
    if (h1_hold)   want[2] = ee_past ? 2'sd1 : 2'sd0;
    push_hi[2] = (h1_o == 5'sd15); push_lo[2] = (h1_o == -5'sd15);
    push_hi[3] = (h2_o == 5'sd15); push_lo[3] = (h2_o == -5'sd15);
    push_hi[4] = (h3_o == 5'sd15); push_lo[4] = (h3_o == -5'sd15);
    push_hi[5] = (h4_o == 5'sd15); push_lo[5] = (h4_o == -5'sd15);
    push_hi[6] = (g2_o == 4'sd7);  push_lo[6] = (g2_o == -4'sd7);
    push_hi[7] = (g3_o == 4'sd7);  push_lo[7] = (g3_o == -4'sd7);
    stepped = 1'b0;
    for (int c = 0; c < 8; c++) begin
      inrange[c] = !((want[c] == 2'sd1 && push_hi[c]) || (want[c] == -2'sd1 && push_lo[c]));
      if (want[c] != 2'sd0 && inrange[c] && !(c == 1 && ee_kept_o)) stepped = 1'b1;
    end
    // ee held at its range end is relieved while h1 takes its step
    ee_relief = h1_hold && ee_past && inrange[2];
    // the codes after the steps (no range-end rule here: the caller's)
    nxt[0] = $signed({2'b0, ec_o});
    nxt[1] = $signed({5'b0, ee_o});
    nxt[2] = 8'(h1_o);
    nxt[3] = 8'(h2_o);
    nxt[4] = 8'(h3_o);
    nxt[5] = 8'(h4_o);
    nxt[6] = 8'(g2_o);
    nxt[7] = 8'(g3_o);
    for (int c = 0; c < 8; c++)
      if (want[c] != 0 && inrange[c]) nxt[c] = nxt[c] + 8'(want[c]);
  end

  // registered every cycle: the codes, ec_only_q, frame_q and ee_kept_o hold while a
  // block drains, so at Update these are the block's
  logic signed [1:0] want_q [8];
  logic              inr_q [8];
  logic signed [7:0] nxt_q [8];
  logic              stepped_q, ee_relief_q;
  // the lag pair (S7): where the decisions fall on own edges two neighbouring bits
  // share them, each deciding about half, and a lone lag's sum sinks to the size of
  // an unrelated lag's; the pair's sum does not. The pair's larger lag-sum names the lag.
  logic signed [SW-1:0] lc_prev_q;       // the lag before's |sum|
  logic signed [SW-1:0] pair_q;
  logic [7:0]         plo_q;             // the pair's sum: its low 7 bits and their carry,
  logic [SW-8:0]      pha_q, phb_q;      // and the two high parts (S8 adds them)
  logic [8:0]         plag_q, plag7_q;   // the pair's larger lag-sum's lag
  logic               pv_q, pv7_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int c = 0; c < 8; c++) begin want_q[c] <= '0; inr_q[c] <= 1'b1; nxt_q[c] <= '0; end
      stepped_q   <= 1'b0;
      ee_relief_q <= 1'b0;
      lc_prev_q   <= '0;
      pair_q      <= '0;
      plo_q       <= '0;
      pha_q       <= '0;
      phb_q       <= '0;
      plag_q      <= '0;
      plag7_q     <= '0;
      pv_q        <= 1'b0;
      pv7_q       <= 1'b0;
    end else begin
      for (int c = 0; c < 8; c++) begin
        want_q[c] <= want[c];
        inr_q[c]  <= inrange[c];
        nxt_q[c]  <= nxt[c];
      end
      stepped_q   <= stepped;
      ee_relief_q <= ee_relief;
      if (st_q == Idle && start_i) begin
        lc_prev_q <= '0;
        pv7_q     <= 1'b0;
        pv_q      <= 1'b0;
      end else begin
        pv7_q <= av6_q && !flush;
        if (av6_q) begin
          lc_prev_q <= lc_q;
          plo_q     <= {1'b0, lc_q[6:0]} + {1'b0, lc_prev_q[6:0]};
          pha_q     <= lc_q[SW-1:7];
          phb_q     <= lc_prev_q[SW-1:7];
          plag7_q   <= (lc_q >= lc_prev_q || alag6_q == '0) ? alag6_q : alag6_q - 1'b1;
        end
        // S8: the pair's sum
        pv_q <= pv7_q && !flush;
        if (pv7_q) begin
          pair_q <= {pha_q + phb_q + (SW-7)'(plo_q[7]), plo_q[6:0]};
          plag_q <= plag7_q;
        end
      end
    end
  end

  // ---- S9: the best pair, and the shift amount at its lag
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lag_best_q <= '0;
      best_q     <= '0;
      shb_q      <= 9'(Base - 4);
    end else begin
      if (st_q == Idle && start_i) begin
        lag_best_q <= '0;
        best_q     <= '0;
      end else if (pv_q && !abort_i && pair_q > best_q) begin
        best_q     <= pair_q;
        lag_best_q <= plag_q;
      end
      shb_q <= 9'(Base - 4) - lag_best_q;
    end
  end

  // The refinement's sums take a block's codes in its PUpdate when the block is one of the
  // last 2^navg: decided in PWait's last cycle and registered, so that the state's decode
  // and the compare are not in series with the enable of the 112 bits of the sums.
  logic avg_go_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) avg_go_q <= 1'b0;
    else         avg_go_q <= !abort_i && st_q == PWait && cnt_q >= Drain - 1'b1 &&
                             $signed({1'b0, pb_q}) >= pb_avg_q;
  end

  // the average of the last 2^pk_avg blocks' codes, rounded (avg_q starts at the rounding term)
  logic [2:0] navg;
  assign navg = (pk_avg_i > 4'd6) ? 3'd6 : pk_avg_i[2:0];

  // the refinement's threshold on each slicer's th trim: the upper slicer down d codes, the lower up;
  // registered, so that the state's decode and the sign are not in series with kd_top's trim sum
  // (the threshold reaches the trims a cycle after the state, within every settle)
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      thr0_o <= '0;
      thr1_o <= '0;
    end else if (st_q == PSettle || st_q == PCount || st_q == PWait || st_q == PUpdate) begin
      thr0_o <= par_q ?  $signed({1'b0, d_q}) : -$signed({1'b0, d_q});
      thr1_o <= par_q ? -$signed({1'b0, d_q}) :  $signed({1'b0, d_q});
    end else begin
      thr0_o <= '0;
      thr1_o <= '0;
    end
  end

  // ---- after a block: steps, the range-end rule, and what comes next
  // The range-end rule is judged where the LMS ends (its blocks run out or its codes
  // rest), not on the way: early in the LMS, with the other codes still far from
  // theirs, a code that starts at its range end can ask past it for a few blocks in
  // a row and then turn (g3 at ff, whose model code is its range end).
  // The counts' compares are registered every cycle: nb_q, quiet_q, sat_q and more_q
  // change only at a block's end or a frame's, many cycles before the next Update.
  logic       fail_now, lms_end, ec_settled;
  logic [8:0] blk_lim_q;                // blocks the LMS runs
  logic       blk_end_q, quiet_end_q;   // this block is the last, the last quiet one
  logic [7:0] sat_end_q;                // this block holds the code sat_i blocks at its range end
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      blk_lim_q   <= '0;
      blk_end_q   <= 1'b0;
      quiet_end_q <= 1'b0;
      sat_end_q   <= '0;
    end else begin
      blk_lim_q   <= {1'b0, blocks_i} + (more_q ? {2'b0, blocks_i[7:1]} : 9'd0);
      blk_end_q   <= ({1'b0, nb_q} + 9'd1 >= blk_lim_q);
      quiet_end_q <= ({1'b0, quiet_q} + 9'd1 >= {1'b0, quiet_i});
      for (int c = 0; c < 8; c++) sat_end_q[c] <= ({1'b0, sat_q[c]} + 9'd1 >= {1'b0, sat_i});
    end
  end
  always_comb begin
    fail_now = 1'b0;
    for (int c = 0; c < 8; c++)
      if (c != 1 && !(c == 2 && h1_hold) && want_q[c] != 0 && !inr_q[c] && sat_end_q[c])
        fail_now = 1'b1;
    lms_end    = blk_end_q || (!ec_only_q && !stepped_q && quiet_end_q);
    ec_settled = (want_q[0] == 2'sd0) || (ec_last_q != 2'sd0 && want_q[0] == -ec_last_q);
  end

  // ---- the state machine (front)
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_q       <= Idle;
      ec_o       <= 6'd32;
      ee_o       <= 3'd4;
      h1_o       <= '0;
      h2_o       <= '0;
      h3_o       <= '0;
      h4_o       <= '0;
      g2_o       <= '0;
      g3_o       <= '0;
      done_o     <= 1'b0;
      fail_o     <= 1'b0;
      ee_kept_o  <= 1'b0;
      fail_mask_o <= '0;
      lag_q      <= '0;
      sha_q      <= 9'(Base - 4);
      cnt_q      <= '0;
      nb_q       <= '0;
      quiet_q    <= '0;
      ec_only_q  <= 1'b0;
      ec_last_q  <= '0;
      fstep_q    <= '0;
      frame_q    <= '0;
      late_q     <= 1'b0;
      more_q     <= 1'b0;
      ee_sv_q    <= '0;
      h1_sv_q    <= '0;
      g2_sv_q    <= '0;
      pk_q       <= 1'b0;
      par_q      <= 1'b0;
      d_q        <= '0;
      pb_q       <= '0;
      pb_avg_q   <= '0;
      for (int c = 0; c < 8; c++) begin
        sat_q[c] <= '0;
        avg_q[c] <= '0;
      end
    end else if (abort_i) begin
      st_q <= Idle;
      pk_q <= 1'b0;
    end else begin
      case (st_q)
        Idle: begin
          if (load_i) begin
            ec_o <= ec0_i;
            ee_o <= ee0_i;
            h1_o <= h1_0_i;
            h2_o <= h2_0_i;
            h3_o <= h3_0_i;
            h4_o <= h4_0_i;
            g2_o <= g2_0_i;
            g3_o <= g3_0_i;
          end
          if (start_i) begin
            // the lag is found with ec at the range end away from its start:
            // then the own bit decides nearly every decision
            ec_o       <= ec0_i[5] ? 6'd0 : 6'd63;
            ee_o       <= ee0_i;
            h1_o       <= h1_0_i;
            h2_o       <= h2_0_i;
            h3_o       <= h3_0_i;
            h4_o       <= h4_0_i;
            g2_o       <= g2_0_i;
            g3_o       <= g3_0_i;
            done_o     <= 1'b0;
            fail_o     <= 1'b0;
            ee_kept_o  <= 1'b0;
            fail_mask_o <= '0;
            lag_q      <= '0;
            sha_q      <= 9'(Base - 4);
            nb_q       <= '0;
            quiet_q    <= '0;
            cnt_q      <= '0;
            ec_only_q  <= 1'b1;
            ec_last_q  <= '0;
            fstep_q    <= '0;
            frame_q    <= '0;
            late_q     <= 1'b0;
            more_q     <= 1'b0;
            pk_q       <= 1'b0;
            for (int c = 0; c < 8; c++) sat_q[c] <= '0;
            st_q <= ASettle;
          end
        end
        ASettle: begin
          cnt_q <= cnt_q + 1'b1;
          if (cnt_q >= settle_i) begin
            cnt_q <= '0;
            st_q  <= ACount;
          end
        end
        ACount: begin
          // each lag's words go down the stages with their lag; the pair compare follows
          if (rx_valid_i) begin
            cnt_q <= cnt_q + 1'b1;
            if (t0.last) begin
              cnt_q <= '0;
              if (lag_q >= lag_max_i || lag_q == 9'(LagMax)) begin
                ec_o <= ec0_i;
                st_q <= AWait;
              end else begin
                lag_q <= lag_q + 1'b1;
                sha_q <= sha_q - 1'b1;
              end
            end
          end
        end
        AWait: begin
          // the last lags' pairs drain into the best lag and its shift amount
          cnt_q <= cnt_q + 1'b1;
          if (cnt_q >= ADrain - 1'b1) begin
            cnt_q <= '0;
            st_q  <= BSettle;
          end
        end
        BSettle: begin
          cnt_q <= cnt_q + 1'b1;
          if (cnt_q >= settle_i) begin
            cnt_q <= '0;
            st_q  <= BCount;
          end
        end
        BCount: begin
          if (rx_valid_i) begin
            cnt_q <= cnt_q + 1'b1;
            if (cnt_q >= block_m1_q) begin
              cnt_q <= '0;
              st_q  <= BWait;
            end
          end
        end
        BWait: begin
          // the block's last words drain into the sums and the steps
          cnt_q <= cnt_q + 1'b1;
          if (cnt_q >= Drain - 1'b1) st_q <= Update;
        end
        Update: begin
          cnt_q <= '0;
          nb_q  <= nb_q + 1'b1;
          for (int c = 0; c < 8; c++) begin
            // a held h1 at its range end is no fault: it stops there and ee's own rule holds
            if (want_q[c] == 2'sd0 || inr_q[c] || (c == 1 && ee_relief_q) || (c == 2 && h1_hold))
              sat_q[c] <= '0;
            else if (sat_q[c] != 8'hff)
              sat_q[c] <= sat_q[c] + 1'b1;
          end
          ec_o <= 6'(nxt_q[0]);
          if (!ee_kept_o) ee_o <= 3'(nxt_q[1]);
          h1_o <= 5'(nxt_q[2]);
          h2_o <= 5'(nxt_q[3]);
          h3_o <= 5'(nxt_q[4]);
          h4_o <= 5'(nxt_q[5]);
          g2_o <= 4'(nxt_q[6]);
          g3_o <= 4'(nxt_q[7]);
          // a code held at its range end while its sum keeps its sign
          if (!ee_kept_o && want_q[1] != 0 && !inr_q[1] && !ee_relief_q && sat_end_q[1]) begin
            ee_kept_o <= 1'b1;
            ee_o      <= ee0_i;
          end
          for (int c = 0; c < 8; c++) begin
            if (want_q[c] != 0 && !inr_q[c] && !(c == 1 && ee_relief_q) && !(c == 2 && h1_hold)
                && sat_end_q[c] && (c == 1 || lms_end)) begin
              fail_mask_o[c] <= 1'b1;
              if (c != 1) fail_o <= 1'b1;
            end
          end
          quiet_q <= stepped_q ? 8'd0 : quiet_q + 1'b1;
          if (fail_now && lms_end) begin
            // a code still held at its range end where the LMS ends: final
            st_q   <= Idle;
            done_o <= 1'b1;
          end else if (lms_end) begin
            // the blocks ran out or the codes rest: ee's frame again at these
            // codes (once; not where the blocks ran out before ec came to rest),
            // then the peak refinement
            if (!late_q && !ec_only_q) begin
              late_q  <= 1'b1;
              ee_sv_q <= ee_o;
              ee_o    <= 3'd7;
              fstep_q <= '0;
              st_q    <= FSettle;
            end else begin
              st_q <= PStart;
            end
          end else if (ec_only_q && ec_settled) begin
            // ec has come to rest: the frames next, ee's first at its high end
            ec_only_q <= 1'b0;
            ee_sv_q   <= ee_o;
            h1_sv_q   <= h1_o;
            g2_sv_q   <= g2_o;
            ee_o      <= 3'd7;
            fstep_q   <= '0;
            quiet_q   <= '0;
            st_q      <= FSettle;
          end else begin
            if (ec_only_q) ec_last_q <= want_q[0];
            st_q <= BSettle;
          end
        end
        FSettle: begin
          cnt_q <= cnt_q + 1'b1;
          if (cnt_q >= settle_i) begin
            cnt_q <= '0;
            st_q  <= FCount;
          end
        end
        FCount: begin
          if (rx_valid_i) begin
            cnt_q <= cnt_q + 1'b1;
            if (cnt_q >= half_m1_q) begin
              cnt_q <= '0;
              if (!fstep_q[0]) begin
                // the same group at its low end
                fstep_q <= fstep_q + 1'b1;
                st_q    <= FSettle;
                case (fstep_q[2:1])
                  2'd0:    ee_o <= 3'd0;
                  2'd1:    h1_o <= -5'sd15;
                  default: g2_o <= -4'sd7;
                endcase
              end else begin
                st_q <= FWait;
              end
            end
          end
        end
        FWait: begin
          // the low half's last words drain into the sums and the choice
          cnt_q <= cnt_q + 1'b1;
          if (cnt_q >= Drain - 1'b1) begin
            cnt_q   <= '0;
            fstep_q <= fstep_q + 1'b1;
            st_q    <= FSettle;
            // frame 1 when its regressor follows the code more (ee: in the loop's own sense)
            frame_q[fstep_q[2:1]] <= frame_new_q;
            case (fstep_q[2:1])
              2'd0: begin
                ee_o <= ee_sv_q;
                if (!late_q) begin
                  h1_o <= 5'sd15;
                end else if (frame_new_q != frame_q[0]) begin
                  // the frame changed: the LMS again in it
                  more_q  <= 1'b1;
                  quiet_q <= '0;
                  st_q    <= BSettle;
                end else begin
                  st_q <= PStart;
                end
              end
              2'd1: begin
                h1_o <= h1_sv_q;
                g2_o <= 4'sd7;
              end
              default: begin
                g2_o <= g2_sv_q;
                st_q <= BSettle;
              end
            endcase
          end
        end
        PStart: begin
          // the peak refinement, if any
          cnt_q <= '0;
          if (pk_blocks_i == 8'd0) begin
            st_q   <= Idle;
            done_o <= 1'b1;
          end else begin
            pk_q     <= 1'b1;
            par_q    <= 1'b0;
            d_q      <= pk_d0_i;
            pb_q     <= '0;
            pb_avg_q <= $signed({1'b0, pk_blocks_i}) - $signed(9'd1 << navg);
            for (int c = 0; c < 8; c++)
              avg_q[c] <= (navg != 3'd0) ? (14'sd1 <<< (navg - 3'd1)) : 14'sd0;
            st_q     <= PSettle;
          end
        end
        PSettle: begin
          cnt_q <= cnt_q + 1'b1;
          if (cnt_q >= settle_i) begin
            cnt_q <= '0;
            st_q  <= PCount;
          end
        end
        PCount: begin
          if (rx_valid_i) begin
            cnt_q <= cnt_q + 1'b1;
            if (cnt_q >= pk_block_m1_q) begin
              cnt_q <= '0;
              st_q  <= PWait;
            end
          end
        end
        PWait: begin
          cnt_q <= cnt_q + 1'b1;
          if (cnt_q >= Drain - 1'b1) st_q <= PUpdate;
        end
        PUpdate: begin
          // ee moves here even where the LMS put it back (its range ends hold it; no rule fails)
          cnt_q <= '0;
          ec_o  <= 6'(nxt_q[0]);
          ee_o  <= 3'(nxt_q[1]);
          h1_o  <= 5'(nxt_q[2]);
          h2_o  <= 5'(nxt_q[3]);
          h3_o  <= 5'(nxt_q[4]);
          h4_o  <= 5'(nxt_q[5]);
          g2_o  <= 4'(nxt_q[6]);
          g3_o  <= 4'(nxt_q[7]);
          // the threshold rides just under the peak
          if (ex_q < {4'b0, pk_elo_i} && d_q != 6'd0)      d_q <= d_q - 1'b1;
          else if (ex_q > {4'b0, pk_ehi_i} && d_q != 6'd63) d_q <= d_q + 1'b1;
          // the last 2^navg blocks' codes are summed (avg_go_q, below)
          pb_q  <= pb_q + 1'b1;
          par_q <= ~par_q;
          if (pb_q + 1'b1 >= pk_blocks_i) st_q <= PEnd;
          else                            st_q <= PSettle;
        end
        PEnd: begin
          // the end: the codes' average, rounded
          ec_o   <= 6'(avg_q[0] >>> navg);
          ee_o   <= 3'(avg_q[1] >>> navg);
          h1_o   <= 5'(avg_q[2] >>> navg);
          h2_o   <= 5'(avg_q[3] >>> navg);
          h3_o   <= 5'(avg_q[4] >>> navg);
          h4_o   <= 5'(avg_q[5] >>> navg);
          g2_o   <= 4'(avg_q[6] >>> navg);
          g3_o   <= 4'(avg_q[7] >>> navg);
          pk_q   <= 1'b0;
          st_q   <= Idle;
          done_o <= 1'b1;
        end
        default: st_q <= Idle;
      endcase
      // a block of the refinement's last 2^navg, in its PUpdate
      if (avg_go_q)
        for (int c = 0; c < 8; c++) avg_q[c] <= avg_q[c] + 14'(nxt_q[c]);
    end
  end

  assign busy_o    = (st_q != Idle);
  assign lag_o     = lag_best_q;
  assign nblocks_o = nb_q;

  // pragma translate_off
  initial begin
    assert (Base >= LagMax + 4) else $fatal(1, "kd_echo_search: HistWords too small for LagMax");
  end
  // pragma translate_on

endmodule
