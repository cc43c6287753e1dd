// Reset synchroniser: asserts at once, releases on the second edge of the destination clock.
module kd_rst_sync (
  input  logic clk_i,   // destination clock
  input  logic rst_ni,  // reset in, asynchronous, active low
  output logic rst_no   // reset out, released synchronously
);

  logic [1:0] q_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) q_q <= 2'b00;
    else         q_q <= {q_q[0], 1'b1};
  end

  assign rst_no = q_q[1];

endmodule
