// Reset test: any X or Z on any kd_top output after reset is a failure (with and without the 2 GHz clocks running).
`timescale 1ps / 1ps
module tb_reset;

  reg         clk = 1'b0, ck2tx = 1'b0, ck2rx = 1'b0, rst_n = 1'b0, run2 = 1'b1;
  reg  [7:0]  addr = 8'd0;
  wire [31:0] rdata;
  wire [7:0]  tx_word;
  wire        tx_idle, fwd_en, cal, done, cal_fail, echo_fail, timeout;
  wire [5:0]  ec, dly, tl0, th0, tl1, th1;
  wire [2:0]  ee;
  wire [4:0]  h1, h2, h3, h4;
  wire [3:0]  g2, g3;
  wire [1:0]  mode;
  integer     bad = 0, checks = 0, i;

  always #500 clk = ~clk;
  always #250 if (run2) ck2tx = ~ck2tx;
  always @(ck2tx) ck2rx <= #(137) ck2tx;

  kd_top i_dut (
    .clk_i (clk), .rst_ni (rst_n),
    .reg_addr_i (addr), .reg_wdata_i (32'd0), .reg_we_i (1'b0), .reg_rdata_o (rdata),
    .role_a_i (1'b1),
    .ck2tx_i (ck2tx), .tx_word_o (tx_word), .tx_idle_o (tx_idle), .fwd_clk_en_o (fwd_en),
    .ck2rx_i (ck2rx), .rx_word_i (8'h00),
    .ec_o (ec), .ee_o (ee), .h1_o (h1), .h2_o (h2), .h3_o (h3), .h4_o (h4), .g2_o (g2), .g3_o (g3),
    .sa0_tl_o (tl0), .sa0_th_o (th0), .sa1_tl_o (tl1), .sa1_th_o (th1), .cal_o (cal), .dly_o (dly),
    .mode_o (mode), .done_o (done), .cal_fail_o (cal_fail), .echo_fail_o (echo_fail), .timeout_o (timeout)
  );

  wire [137:0] outs = {rdata, tx_word, tx_idle, fwd_en, ec, ee, h1, h2, h3, h4, g2, g3,
                       tl0, th0, tl1, th1, cal, dly, mode, done, cal_fail, echo_fail, timeout};

  task automatic check(input [8*24-1:0] when);
    begin
      checks = checks + 1;
      if (^outs === 1'bx) begin
        bad = bad + 1;
        if (bad <= 5) $display("X or Z on kd_top's outputs %0s (address %0d): %b", when, addr, outs);
      end
    end
  endtask

  initial begin
    // reset held, every register address read
    #20000;
    for (i = 0; i < 32; i = i + 1) begin addr = i; #1000; check("in reset"); end
    // released: each cycle for 300 cycles, reading every address in turn
    rst_n = 1'b1;
    for (i = 0; i < 300; i = i + 1) begin addr = i % 32; @(negedge clk); check("after reset"); end
    // reset again with the 2 GHz clocks stopped (a late PLL, a dead far clock)
    rst_n = 1'b0;
    run2 = 1'b0;
    #20000;
    rst_n = 1'b1;
    for (i = 0; i < 300; i = i + 1) begin addr = i % 32; @(negedge clk); check("no 2 GHz clocks"); end
    $display("reset_checks = %0d", checks);
    $display("reset_xz = %0d", bad);
    $finish;
  end

endmodule
