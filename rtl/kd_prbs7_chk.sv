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
  // checker's two core cycles later. The counters are kd_count32's, in bytes
  // (at most 16 errors a word): err_o and words_o trail the count by at most 3
  // cycles and read all ones once it has passed 32 bits.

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

  // stage 3: the lock, and the counters (kd_count32: bit errors, and words checked)
  kd_count32 i_err (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .clr_i  (clr2_q),
    .en_i   (go2_q && hok2_q),
    .add_i  (n_err_q),
    .q_o    (err_o)
  );

  kd_count32 i_words (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .clr_i  (clr2_q),
    .en_i   (go2_q && hok2_q),
    .add_i  (5'd1),
    .q_o    (words_o)
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      good_q  <= '0;
      bad_q   <= '0;
      lock_o  <= 1'b0;
      lol_o   <= 1'b0;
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
      if (clr2_q) lol_o <= 1'b0;
    end
  end

endmodule
