// Ring buffer across two mesochronous clocks whose reader starts a fixed distance behind the writer.
module kd_fifo_async #(
  parameter int unsigned Width = 16,  // entry bits
  parameter int unsigned Depth = 8,   // entries, a power of two
  parameter int unsigned Lead  = 2    // entries the reader starts behind the writer it sees
) (
  input  logic             wclk_i,   // write clock
  input  logic             wrst_ni,  // write-side reset
  input  logic             push_i,   // write an entry (the writer never waits)
  input  logic [Width-1:0] wdata_i,  // entry
  input  logic             rclk_i,   // read clock
  input  logic             rrst_ni,  // read-side reset
  input  logic             en_i,     // reader may run (source clock present)
  input  logic             pop_i,    // reader takes an entry this cycle (when running)
  output logic [Width-1:0] rdata_o,  // entry at the read pointer
  output logic             run_o,    // reader running: rdata_o is fresh
  output logic             slip_o    // pulse: reader lost its place and restarts
);

  // The writer writes every entry it is given and never looks at the reader.
  // Its binary pointer is sent to the reader as a gray code, so that a sample
  // taken while it changes is either the old or the new value. The reader
  // waits until it has seen the writer advance Lead + 1 times after it was
  // enabled (so that only fresh entries are read), then starts Lead entries
  // behind the pointer it sees; if the distance ever leaves 1 .. Depth - 1
  // (a stopped or restarted source clock) it stops and waits again.

  localparam int unsigned AW = $clog2(Depth);

  logic [Width-1:0] mem_q [Depth];
  logic [AW:0]      wbin_q, wgray_q;
  logic [AW:0]      wgray_s, wbin_s;
  logic [AW:0]      rptr_q, start_q;
  logic [AW:0]      gap;
  logic             run_q, armed_q;

  // ---- write side
  always_ff @(posedge wclk_i or negedge wrst_ni) begin
    if (!wrst_ni) begin
      wbin_q  <= '0;
      wgray_q <= '0;
    end else if (push_i) begin
      wbin_q  <= wbin_q + 1'b1;
      wgray_q <= (wbin_q + 1'b1) ^ ((wbin_q + 1'b1) >> 1);
    end
  end

  always_ff @(posedge wclk_i) begin
    if (push_i) mem_q[wbin_q[AW-1:0]] <= wdata_i;
  end

  // ---- read side
  kd_sync #(.Width(AW + 1)) i_sync_w (
    .clk_i  (rclk_i),
    .rst_ni (rrst_ni),
    .d_i    (wgray_q),
    .q_o    (wgray_s)
  );

  always_comb begin
    wbin_s[AW] = wgray_s[AW];
    for (int i = AW - 1; i >= 0; i--) wbin_s[i] = wbin_s[i+1] ^ wgray_s[i];
  end

  assign gap = wbin_s - rptr_q;

  always_ff @(posedge rclk_i or negedge rrst_ni) begin
    if (!rrst_ni) begin
      rptr_q  <= '0;
      start_q <= '0;
      run_q   <= 1'b0;
      armed_q <= 1'b0;
      slip_o  <= 1'b0;
    end else begin
      slip_o <= 1'b0;
      if (!en_i) begin
        run_q   <= 1'b0;
        armed_q <= 1'b0;
      end else if (!armed_q) begin
        armed_q <= 1'b1;
        start_q <= wbin_s;
      end else if (!run_q) begin
        if ((wbin_s - start_q) > (AW + 1)'(Lead)) begin
          run_q  <= 1'b1;
          rptr_q <= wbin_s - (AW + 1)'(Lead);
        end
      end else if (gap == '0 || gap >= (AW + 1)'(Depth)) begin
        run_q   <= 1'b0;
        armed_q <= 1'b0;
        slip_o  <= 1'b1;
      end else if (pop_i) begin
        rptr_q <= rptr_q + 1'b1;
      end
    end
  end

  assign rdata_o = mem_q[rptr_q[AW-1:0]];
  assign run_o   = run_q;

  // pragma translate_off
  initial begin
    assert (Depth >= 4 && (1 << AW) == Depth) else $fatal(1, "kd_fifo_async: Depth must be a power of two, at least 4");
    assert (Lead >= 1 && Lead < Depth / 2) else $fatal(1, "kd_fifo_async: Lead must be 1 .. Depth/2 - 1");
  end
  // pragma translate_on

endmodule
