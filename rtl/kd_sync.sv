// Two-flop synchroniser for a vector that changes at most one bit at a time (gray code, level).
module kd_sync #(
  parameter int unsigned Width = 1  // bits carried
) (
  input  logic             clk_i,   // destination clock
  input  logic             rst_ni,  // destination reset, asynchronous, active low
  input  logic [Width-1:0] d_i,     // source value
  output logic [Width-1:0] q_o      // value in the destination domain
);

  logic [Width-1:0] s1_q, s2_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      s1_q <= '0;
      s2_q <= '0;
    end else begin
      s1_q <= d_i;
      s2_q <= s1_q;
    end
  end

  assign q_o = s2_q;

  // pragma translate_off
  initial begin
    assert (Width >= 1) else $fatal(1, "kd_sync: Width must be at least 1");
  end
  // pragma translate_on

endmodule
