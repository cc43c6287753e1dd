// Receive gearbox: 8-bit deserialiser words at 2 GHz (far clock) to 16-bit core words at 1 GHz, with bit slip.
module kd_gbx_rx (
  input  logic        ck2rx_i,    // deserialiser word clock from the far clock, 2 GHz
  input  logic [7:0]  rx_word_i,  // deserialiser word, d0 oldest
  input  logic        clk_i,      // core clock, 1 GHz
  input  logic        rst_ni,     // core reset, asynchronous, active low
  input  logic        en_i,       // far clock present (kd_clkdet)
  input  logic        slip_i,     // pulse: move the word boundary one bit later
  input  logic        slip_clr_i, // pulse: word boundary back to rotation 0
  output logic [15:0] data_o,     // core word, bit 0 oldest
  output logic        valid_o,    // data_o holds received bits
  output logic [3:0]  slip_o      // rotation in use
);

  logic        rstr_n;
  logic        ph_q;
  logic [7:0]  lo_q;
  logic        run;
  logic [15:0] cur, prev_q;
  logic        prev_v_q;
  logic [3:0]  slip_q;
  logic [31:0] pair;

  kd_rst_sync i_rstr (
    .clk_i  (ck2rx_i),
    .rst_ni (rst_ni),
    .rst_no (rstr_n)
  );

  // Pairs of received words, the older one in the low byte.
  always_ff @(posedge ck2rx_i or negedge rstr_n) begin
    if (!rstr_n) begin
      ph_q <= 1'b0;
      lo_q <= '0;
    end else begin
      ph_q <= ~ph_q;
      if (!ph_q) lo_q <= rx_word_i;
    end
  end

  kd_fifo_async #(
    .Width (16),
    .Depth (8),
    .Lead  (2),
    .WStaged (1'b1)
  ) i_fifo (
    .wclk_i  (ck2rx_i),
    .wrst_ni (rstr_n),
    .push_i  (ph_q),
    .wdata_i ({rx_word_i, lo_q}),
    .rclk_i  (clk_i),
    .rrst_ni (rst_ni),
    .en_i    (en_i),
    .pop_i   (1'b1),
    .rdata_o (cur),
    .run_o   (run),
    .slip_o  ()
  );

  // Any 16-bit window of the last two words: rotation s starts s bits into the older one.
  assign pair = {cur, prev_q} >> slip_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prev_q   <= '0;
      prev_v_q <= 1'b0;
      data_o   <= '0;
      valid_o  <= 1'b0;
      slip_q   <= '0;
    end else begin
      prev_v_q <= run;
      if (run) prev_q <= cur;
      data_o  <= (run && prev_v_q) ? pair[15:0] : '0;
      valid_o <= run && prev_v_q;
      if (slip_clr_i)  slip_q <= '0;
      else if (slip_i) slip_q <= slip_q + 1'b1;
    end
  end

  assign slip_o = slip_q;

endmodule
