// Transmit gearbox: 16-bit core words at 1 GHz to 8-bit serialiser words at 2 GHz, any divider phase (DR-8).
module kd_gbx_tx (
  input  logic        clk_i,      // core clock, 1 GHz
  input  logic        rst_ni,     // core reset, asynchronous, active low
  input  logic [15:0] data_i,     // core word, bit 0 sent first
  input  logic        idle_i,     // send mid-level for this word
  input  logic        ck2tx_i,    // serialiser word clock, 2 GHz, any phase to clk_i
  output logic [7:0]  tx_word_o,  // serialiser word, d0 first, launched on ck2tx_i's rising edge
  output logic        tx_idle_o   // driver at mid-level
);

  logic        rst2_n;
  logic        run, pop, ph_q;
  logic [16:0] rdata;

  kd_rst_sync i_rst2 (
    .clk_i  (ck2tx_i),
    .rst_ni (rst_ni),
    .rst_no (rst2_n)
  );

  kd_fifo_async #(
    .Width  (17),
    .Depth  (8),
    .Lead   (2),
    .Staged (1'b1)  // its reader on the 500 ps ck2tx
  ) i_fifo (
    .wclk_i  (clk_i),
    .wrst_ni (rst_ni),
    .push_i  (1'b1),
    .wdata_i ({idle_i, data_i}),
    .rclk_i  (ck2tx_i),
    .rrst_ni (rst2_n),
    .en_i    (1'b1),
    .pop_i   (pop),
    .rdata_o (rdata),
    .run_o   (run),
    .slip_o  ()
  );

  // Low byte on the first word clock of an entry, high byte on the second. The
  // staged reader starts a word clock late at the entry it would have started
  // at, so the first word clock runs in an entry's second half (its low byte is
  // sent as idle) and every entry after leaves on the cycles it would have.
  assign pop = run & ph_q;

  always_ff @(posedge ck2tx_i or negedge rst2_n) begin
    if (!rst2_n) begin
      tx_word_o <= '0;
      tx_idle_o <= 1'b1;
    end else if (!run) begin
      tx_word_o <= '0;
      tx_idle_o <= 1'b1;
    end else begin
      tx_word_o <= ph_q ? rdata[15:8] : rdata[7:0];
      tx_idle_o <= rdata[16];
    end
  end

  // The half of the entry: a register with no reset of its own. It drives the byte select
  // and starts the reader's pointer update on the 500 ps clock, and the platform's one
  // flip-flop with an asynchronous reset comes in the weakest drive alone; without a reset
  // the repair can size it up. It is 1 from the first edge in reset, since the reader
  // does not run in reset.
  always_ff @(posedge ck2tx_i) ph_q <= run ? ~ph_q : 1'b1;

endmodule
