// Ring buffer across two mesochronous clocks whose reader starts a fixed distance behind the writer.
module kd_fifo_async #(
  parameter int unsigned Width = 16,  // entry bits
  parameter int unsigned Depth = 8,   // entries, a power of two
  parameter int unsigned Lead  = 2,   // entries the reader starts behind the writer it sees
  parameter bit          Staged = 1'b0, // 1: no decode or subtraction before the reader's registers (a 500 ps reader)
  parameter bit          WStaged = 1'b0 // 1: the entry written a write cycle after its push (a 500 ps writer)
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
  // Staged: the same start (so the same latency) with no decode or subtraction
  // between the synchroniser and the reader's registers (see below).

  localparam int unsigned AW = $clog2(Depth);

  logic [Width-1:0] mem_q [Depth];
  logic [AW:0]      wbin_q, wgray_q;
  logic [AW:0]      wgray_s, wbin_s;
  logic [AW:0]      rptr_q, start_q;
  logic             run_q, armed_q;
  logic [Depth-1:0] wsel_q;  // one-hot write entry, so that a push enables its entry without a decode
  logic [Depth-1:0] rsel_q;  // one-hot read entry (rptr_q's low bits), so that a staged read needs no decode
  logic [AW:0]      rstart;  // where the reader starts
  logic             ready, bad;

  // ---- write side
  always_ff @(posedge wclk_i or negedge wrst_ni) begin
    if (!wrst_ni) begin
      wbin_q  <= '0;
      wgray_q <= '0;
      wsel_q  <= Depth'(1);
    end else if (push_i) begin
      wbin_q  <= wbin_q + 1'b1;
      wgray_q <= (wbin_q + 1'b1) ^ ((wbin_q + 1'b1) >> 1);
      wsel_q  <= {wsel_q[Depth-2:0], wsel_q[Depth-1]};
    end
  end

  if (WStaged) begin : g_wstaged
    // The push and the entry are registered first, the push as one enable an entry, so
    // that no net fans the push out to every entry's bits in the write cycle. The pointer
    // still moves at the push: the reader sees it through the two-register synchroniser,
    // a read cycle or more after the entry is written, and reads Lead entries behind it.
    logic [Depth-1:0] wen_q;
    logic [Width-1:0] wd_q;
    always_ff @(posedge wclk_i or negedge wrst_ni) begin
      if (!wrst_ni) wen_q <= '0;
      else          wen_q <= push_i ? wsel_q : '0;
    end
    always_ff @(posedge wclk_i) begin
      if (push_i) wd_q <= wdata_i;
      for (int i = 0; i < Depth; i++) if (wen_q[i]) mem_q[i] <= wd_q;
    end
  end else begin : g_wdirect
    always_ff @(posedge wclk_i) begin
      for (int i = 0; i < Depth; i++) if (push_i && wsel_q[i]) mem_q[i] <= wdata_i;
    end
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

  // ---- when to start, where, and when to stop
  if (Staged) begin : g_staged
    // For a reader at least as fast as the writer, so that the pointer it sees
    // moves a step a read cycle at most. Ready: that pointer leaves start ..
    // start + Lead, found by gray compares against codes made from start_q a
    // cycle after arming (it takes Lead + 1 cycles at least) and registered
    // with the seen pointer less Lead: the reader starts a cycle later than
    // unstaged, at the same entry, so a reader that takes an entry
    // in two cycles starts in its second (kd_gbx_tx) and the entries keep
    // their cycles. The distance is checked on registered copies of the
    // pointer and of rptr_q and acts two cycles late (a lost place only).
    logic [AW:0] sg_q [Lead+1];
    logic [AW:0] wb_q, rptr_d_q, gap_d;
    logic        armed2_q, run_d_q, bad_q, ready_q, hit;
    logic [AW:0]      rs_q;    // the seen pointer less Lead, registered with ready_q
    always_ff @(posedge rclk_i or negedge rrst_ni) begin
      if (!rrst_ni) begin
        for (int k = 0; k <= Lead; k++) sg_q[k] <= '0;
        wb_q     <= '0;
        rptr_d_q <= '0;
        armed2_q <= 1'b0;
        run_d_q  <= 1'b0;
        bad_q    <= 1'b0;
        ready_q  <= 1'b0;
        rs_q     <= '0;
      end else begin
        rs_q     <= wbin_s - (AW + 1)'(Lead);
        for (int k = 0; k <= Lead; k++) sg_q[k] <= (start_q + (AW + 1)'(k)) ^ ((start_q + (AW + 1)'(k)) >> 1);
        wb_q     <= wbin_s;
        rptr_d_q <= rptr_q;
        armed2_q <= armed_q;
        run_d_q  <= run_q;
        bad_q    <= run_d_q && (gap_d == '0 || gap_d >= (AW + 1)'(Depth));
        ready_q  <= en_i && armed_q && armed2_q && !run_q && !hit;
      end
    end
    assign gap_d = wb_q - rptr_d_q;
    always_comb begin
      hit = 1'b0;
      for (int k = 0; k <= Lead; k++) hit |= (wgray_s == sg_q[k]);
    end
    assign ready  = ready_q;
    assign rstart = rs_q;
    assign bad    = bad_q;
  end else begin : g_direct
    logic [AW:0] gap;
    assign gap    = wbin_s - rptr_q;
    assign ready  = (wbin_s - start_q) > (AW + 1)'(Lead);
    assign rstart = wbin_s - (AW + 1)'(Lead);
    assign bad    = gap == '0 || gap >= (AW + 1)'(Depth);
  end

  always_ff @(posedge rclk_i or negedge rrst_ni) begin
    if (!rrst_ni) begin
      rptr_q  <= '0;
      rsel_q  <= Depth'(1);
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
        if (ready) begin
          run_q  <= 1'b1;
          rptr_q <= rstart;
          rsel_q <= Depth'(1) << rstart[AW-1:0];
        end
      end else if (bad) begin
        run_q   <= 1'b0;
        armed_q <= 1'b0;
        slip_o  <= 1'b1;
      end else if (pop_i) begin
        rptr_q <= rptr_q + 1'b1;
        rsel_q <= {rsel_q[Depth-2:0], rsel_q[Depth-1]};
      end
    end
  end

  // staged: the entry by its one-hot select (no decode after rptr_q on the 500 ps reader)
  if (Staged) begin : g_read_onehot
    always_comb begin
      rdata_o = '0;
      for (int i = 0; i < Depth; i++) rdata_o |= {Width{rsel_q[i]}} & mem_q[i];
    end
  end else begin : g_read_bin
    assign rdata_o = mem_q[rptr_q[AW-1:0]];
  end
  assign run_o   = run_q;

  // pragma translate_off
  initial begin
    assert (Depth >= 4 && (1 << AW) == Depth) else $fatal(1, "kd_fifo_async: Depth must be a power of two, at least 4");
    assert (Lead >= 1 && Lead < Depth / 2) else $fatal(1, "kd_fifo_async: Lead must be 1 .. Depth/2 - 1");
  end
  // pragma translate_on

endmodule
