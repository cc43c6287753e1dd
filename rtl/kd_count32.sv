// 32-bit saturating counter in bytes: each carry registered into the next byte, the output taken where no carry is under way.
module kd_count32 (
  input  logic        clk_i,   // core clock
  input  logic        rst_ni,  // asynchronous reset, active low
  input  logic        clr_i,   // back to zero (wins over a count)
  input  logic        en_i,    // count this cycle
  input  logic [4:0]  add_i,   // what a count adds, 0 .. 31
  output logic [31:0] q_o      // the count, all ones once it has passed 32 bits
);

  // A carry through 32 bits is too slow at the slow corner (the failure note 'Flow: the
  // echo search's datapath is four core cycles deep at the slow corner'): the low byte
  // adds, each carry goes on a byte a cycle. With add_i under 32 a carry out of the low
  // byte comes at most every 8 counts and is through in 3 cycles, so q_o trails the
  // bytes by at most 3 cycles.
  logic [7:0] b0_q, b1_q, b2_q, b3_q;
  logic [2:0] c_q;      // carries under way into bytes 1, 2 and 3
  logic       sat_q;
  logic [8:0] sum;

  assign sum = {1'b0, b0_q} + 9'(add_i);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      {b3_q, b2_q, b1_q, b0_q} <= '0;
      c_q   <= '0;
      sat_q <= 1'b0;
      q_o   <= '0;
    end else if (clr_i) begin
      {b3_q, b2_q, b1_q, b0_q} <= '0;
      c_q   <= '0;
      sat_q <= 1'b0;
      q_o   <= '0;
    end else begin
      c_q[0] <= en_i && sum[8];
      if (en_i) b0_q <= sum[7:0];
      c_q[1] <= c_q[0] && b1_q == 8'hff;
      c_q[2] <= c_q[1] && b2_q == 8'hff;
      if (c_q[0]) b1_q <= b1_q + 1'b1;
      if (c_q[1]) b2_q <= b2_q + 1'b1;
      if (c_q[2]) begin
        b3_q <= b3_q + 1'b1;
        if (b3_q == 8'hff) sat_q <= 1'b1;
      end
      if (sat_q)          q_o <= 32'hffff_ffff;
      else if (c_q == '0) q_o <= {b3_q, b2_q, b1_q, b0_q};
    end
  end

endmodule
