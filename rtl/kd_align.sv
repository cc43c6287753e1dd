// Word alignment: slips the receive gearbox one bit at a time until the marker word arrives twice in a row, then holds (second review, case 1).
module kd_align #(
  parameter logic [15:0] Marker = 16'h3a65,  // unlike any of its rotations and of its complement's
  parameter int unsigned Hold   = 4          // words ignored after a slip (the gearbox's latency)
) (
  input  logic        clk_i,       // core clock
  input  logic        rst_ni,      // asynchronous reset, active low
  input  logic        clr_i,       // forget the alignment
  input  logic        en_i,        // search
  input  logic [15:0] rx_i,        // received word at the current rotation
  input  logic        rx_valid_i,  // rx_i holds received bits
  output logic        slip_o,      // pulse: one bit later
  output logic        aligned_o    // the marker matched twice; rotation held
);

  logic [2:0] hold_q;
  logic [1:0] match_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hold_q    <= '0;
      match_q   <= '0;
      slip_o    <= 1'b0;
      aligned_o <= 1'b0;
    end else begin
      slip_o <= 1'b0;
      if (clr_i) begin
        hold_q    <= '0;
        match_q   <= '0;
        aligned_o <= 1'b0;
      end else if (en_i && !aligned_o && rx_valid_i) begin
        if (hold_q != '0) begin
          hold_q <= hold_q - 1'b1;
        end else if (rx_i == Marker) begin
          match_q <= match_q + 1'b1;
          if (match_q == 2'd1) aligned_o <= 1'b1;
        end else begin
          match_q <= '0;
          slip_o  <= 1'b1;
          hold_q  <= 3'(Hold);
        end
      end
    end
  end

  // pragma translate_off
  initial begin
    assert (Hold >= 3 && Hold < 8) else $fatal(1, "kd_align: Hold must be 3 .. 7 (the slip reaches the word two cycles later)");
  end
  // pragma translate_on

endmodule
