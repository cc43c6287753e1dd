// PRBS7 checker: counts bits that break the recurrence at the expected polarity, and every bit of a run over 7 (DR-7).
module kd_prbs7_chk (
  input  logic        clk_i,     // core clock
  input  logic        rst_ni,    // asynchronous reset, active low
  input  logic        en_i,      // checking on
  input  logic [15:0] data_i,    // received word, bit 0 oldest
  input  logic        valid_i,   // data_i holds received bits
  input  logic        invert_i,  // the far end sends the inverted sequence
  input  logic        clr_i,     // clear the counters and the sticky loss of lock
  output logic [31:0] err_o,     // bit errors, saturating
  output logic [31:0] words_o,   // words checked, saturating
  output logic        lock_o,    // three clean words in a row, no long run since
  output logic        lol_o      // a run over 7 or two bad words in a row since clr_i (sticky)
);

  // A self-synchronising check alone passes a stuck wire (all zeros obey the
  // recurrence at true polarity, all ones at inverted) and one's own echo at
  // one's own polarity; the run rule and the polarity by role catch those.
  // e: the last seven bits received, oldest first, then this word.

  // Three stages: the first checks the word against the recurrence and the run
  // rule and registers its bad bits; the second counts them; the third keeps the
  // counters, the lock and the loss of lock. The history (h_q, hok_q) stays in the
  // first so that every word is checked against the bits just before it; clr_i goes
  // down with the words, so the lock and the loss of lock are the single-stage
  // checker's two core cycles later. The counters count in bytes, each carry
  // registered into the next byte (a carry through 32 bits is too slow at the slow
  // corner: doc/failures/flow-echo-search-depth.md); err_o and words_o take the bytes
  // whenever no carry is under way (at most 16 errors a word, so a carry comes at most
  // every 16 words and is through in 3 cycles: they trail the bytes by at most 3
  // cycles) and read all ones once the count has passed 32 bits (they saturate).

  logic [6:0]  h_q;
  logic        hok_q;     // the history holds bits of the same unbroken stream
  logic [22:0] e;
  logic [15:0] pred, run8, err_bits;
  logic        run_err;
  logic [1:0]  good_q, bad_q;
  logic        go;
  logic        inv_q;     // invert_i registered (a strap, steady long before checking starts)
  // stage 1's result
  logic [15:0] eb_q;
  logic        go_q, hok_d_q, run_err_q, clr_q;
  // stage 2's
  logic [4:0]  n_err_q;
  logic        go2_q, hok2_q, run_err2_q, clr2_q;
  // the counters' bytes, their carries under way, and their saturation
  logic [7:0]  eb0_q, eb1_q, eb2_q, eb3_q, wb0_q, wb1_q, wb2_q, wb3_q;
  logic [2:0]  ec_q, wc_q;
  logic        esat_q, wsat_q;
  logic [8:0]  e0_sum;

  assign e = {data_i, h_q};
  for (genvar i = 0; i < 16; i++) begin : gen_bit
    assign pred[i] = e[i+1] ^ e[i] ^ inv_q;
    assign run8[i] = (&e[i+7:i]) | ~(|e[i+7:i]);
  end
  assign err_bits = hok_q ? ((data_i ^ pred) | run8) : 16'h0000;
  assign run_err  = hok_q && (|run8);
  assign go       = en_i && valid_i;

  // stage 1: the history and the word's check
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      h_q       <= '0;
      hok_q     <= 1'b0;
      inv_q     <= 1'b0;
      eb_q      <= '0;
      go_q      <= 1'b0;
      hok_d_q   <= 1'b0;
      run_err_q <= 1'b0;
      clr_q     <= 1'b0;
    end else begin
      inv_q <= invert_i;
      if (go) begin
        h_q   <= e[22:16];
        hok_q <= 1'b1;
      end else begin
        // a gap in the received words: start the history again
        hok_q <= 1'b0;
      end
      eb_q      <= err_bits;
      go_q      <= go;
      hok_d_q   <= hok_q;
      run_err_q <= run_err;
      clr_q     <= clr_i;
    end
  end

  // stage 2: the word's bad bits counted
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      n_err_q    <= '0;
      go2_q      <= 1'b0;
      hok2_q     <= 1'b0;
      run_err2_q <= 1'b0;
      clr2_q     <= 1'b0;
    end else begin
      n_err_q    <= 5'($countones(eb_q));
      go2_q      <= go_q;
      hok2_q     <= hok_d_q;
      run_err2_q <= run_err_q;
      clr2_q     <= clr_q;
    end
  end

  // stage 3: the lock, and the counters
  assign e0_sum = {1'b0, eb0_q} + 9'(n_err_q);
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      good_q  <= '0;
      bad_q   <= '0;
      lock_o  <= 1'b0;
      lol_o   <= 1'b0;
      {eb3_q, eb2_q, eb1_q, eb0_q} <= '0;
      {wb3_q, wb2_q, wb1_q, wb0_q} <= '0;
      ec_q    <= '0;
      wc_q    <= '0;
      esat_q  <= 1'b0;
      wsat_q  <= 1'b0;
      err_o   <= '0;
      words_o <= '0;
    end else begin
      if (go2_q) begin
        if (hok2_q) begin
          if (n_err_q == '0) begin
            bad_q  <= '0;
            good_q <= (good_q == 2'd3) ? good_q : good_q + 1'b1;
            if (good_q == 2'd2) lock_o <= 1'b1;
          end else begin
            good_q <= '0;
            bad_q  <= (bad_q == 2'd3) ? bad_q : bad_q + 1'b1;
            if (run_err2_q || bad_q != 2'd0) lock_o <= 1'b0;
            if (run_err2_q || (bad_q != 2'd0 && lock_o)) lol_o <= 1'b1;
          end
        end
      end else begin
        good_q <= '0;
        bad_q  <= '0;
        lock_o <= 1'b0;
      end
      if (clr2_q) begin
        {eb3_q, eb2_q, eb1_q, eb0_q} <= '0;
        {wb3_q, wb2_q, wb1_q, wb0_q} <= '0;
        ec_q    <= '0;
        wc_q    <= '0;
        esat_q  <= 1'b0;
        wsat_q  <= 1'b0;
        err_o   <= '0;
        words_o <= '0;
        lol_o   <= 1'b0;
      end else begin
        // the bytes: the low byte counts, each carry goes on a byte a cycle
        ec_q[0] <= go2_q && hok2_q && e0_sum[8];
        if (go2_q && hok2_q) eb0_q <= e0_sum[7:0];
        ec_q[1] <= ec_q[0] && eb1_q == 8'hff;
        ec_q[2] <= ec_q[1] && eb2_q == 8'hff;
        if (ec_q[0]) eb1_q <= eb1_q + 1'b1;
        if (ec_q[1]) eb2_q <= eb2_q + 1'b1;
        if (ec_q[2]) begin
          eb3_q <= eb3_q + 1'b1;
          if (eb3_q == 8'hff) esat_q <= 1'b1;
        end
        wc_q[0] <= go2_q && hok2_q && wb0_q == 8'hff;
        if (go2_q && hok2_q) wb0_q <= wb0_q + 1'b1;
        wc_q[1] <= wc_q[0] && wb1_q == 8'hff;
        wc_q[2] <= wc_q[1] && wb2_q == 8'hff;
        if (wc_q[0]) wb1_q <= wb1_q + 1'b1;
        if (wc_q[1]) wb2_q <= wb2_q + 1'b1;
        if (wc_q[2]) begin
          wb3_q <= wb3_q + 1'b1;
          if (wb3_q == 8'hff) wsat_q <= 1'b1;
        end
        // the outputs: the bytes where no carry is under way
        if (esat_q)          err_o <= 32'hffff_ffff;
        else if (ec_q == '0) err_o <= {eb3_q, eb2_q, eb1_q, eb0_q};
        if (wsat_q)          words_o <= 32'hffff_ffff;
        else if (wc_q == '0) words_o <= {wb3_q, wb2_q, wb1_q, wb0_q};
      end
    end
  end

endmodule
