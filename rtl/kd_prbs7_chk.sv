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

  // Two stages: the first checks the word against the recurrence and the run
  // rule and registers its count of bad bits; the second keeps the counters,
  // the lock and the loss of lock. The history (h_q, hok_q) stays in the first
  // so that every word is checked against the bits just before it; clr_i is
  // delayed with the words, so every output is the single-stage checker's one
  // core cycle later (the 1 GHz core at the slow corner:
  // doc/failures/flow-echo-search-depth.md).

  logic [6:0]  h_q;
  logic        hok_q;     // the history holds bits of the same unbroken stream
  logic [22:0] e;
  logic [15:0] pred, run8, err_bits;
  logic        run_err;
  logic [4:0]  n_err;
  logic [1:0]  good_q, bad_q;
  logic        go;
  // the first stage's result
  logic        go_q, hok_d_q, run_err_q, clr_q;
  logic        inv_q;     // invert_i registered (a strap, steady long before checking starts)
  logic [4:0]  n_err_q;
  logic [8:0]  err_lo;    // the count's low byte plus this word's errors
  logic [23:0] err_hi;    // its high bits, one more where the low byte carries

  assign e = {data_i, h_q};
  for (genvar i = 0; i < 16; i++) begin : gen_bit
    assign pred[i] = e[i+1] ^ e[i] ^ inv_q;
    assign run8[i] = (&e[i+7:i]) | ~(|e[i+7:i]);
  end
  assign err_bits = hok_q ? ((data_i ^ pred) | run8) : 16'h0000;
  assign run_err  = hok_q && (|run8);
  assign n_err    = 5'($countones(err_bits));
  assign go       = en_i && valid_i;

  // stage 1: the history and the word's check
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      h_q       <= '0;
      hok_q     <= 1'b0;
      go_q      <= 1'b0;
      hok_d_q   <= 1'b0;
      run_err_q <= 1'b0;
      n_err_q   <= '0;
      clr_q     <= 1'b0;
      inv_q     <= 1'b0;
    end else begin
      inv_q     <= invert_i;
      if (go) begin
        h_q   <= e[22:16];
        hok_q <= 1'b1;
      end else begin
        // a gap in the received words: start the history again
        hok_q <= 1'b0;
      end
      go_q      <= go;
      hok_d_q   <= hok_q;
      run_err_q <= run_err;
      n_err_q   <= n_err;
      clr_q     <= clr_i;
    end
  end

  // stage 2: the counters (the error count saturates at all ones; a carry-select add:
  // the low byte adds, the high bits take one more on its carry)
  assign err_lo = {1'b0, err_o[7:0]} + 9'(n_err_q);
  assign err_hi = err_o[31:8] + 24'(err_lo[8]);
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      good_q  <= '0;
      bad_q   <= '0;
      lock_o  <= 1'b0;
      lol_o   <= 1'b0;
      err_o   <= '0;
      words_o <= '0;
    end else begin
      if (go_q) begin
        if (hok_d_q) begin
          if (n_err_q == '0) begin
            bad_q  <= '0;
            good_q <= (good_q == 2'd3) ? good_q : good_q + 1'b1;
            if (good_q == 2'd2) lock_o <= 1'b1;
          end else begin
            good_q <= '0;
            bad_q  <= (bad_q == 2'd3) ? bad_q : bad_q + 1'b1;
            if (run_err_q || bad_q != 2'd0) lock_o <= 1'b0;
            if (run_err_q || (bad_q != 2'd0 && lock_o)) lol_o <= 1'b1;
          end
        end
      end else begin
        good_q <= '0;
        bad_q  <= '0;
        lock_o <= 1'b0;
      end
      if (clr_q) begin
        err_o   <= '0;
        words_o <= '0;
        lol_o   <= 1'b0;
      end else if (go_q && hok_d_q) begin
        err_o   <= (err_lo[8] && &err_o[31:8]) ? 32'hffff_ffff : {err_hi, err_lo[7:0]};
        words_o <= (words_o == 32'hffff_ffff) ? words_o : words_o + 1'b1;
      end
    end
  end

endmodule
