// PRBS7 generator (x^7 + x^6 + 1), 16 bits a core cycle, polarity by role, one-bit error injection.
module kd_prbs7_gen (
  input  logic        clk_i,     // core clock
  input  logic        rst_ni,    // asynchronous reset, active low
  input  logic        load_i,    // restart from the seed
  input  logic [6:0]  seed_i,    // start state; zero is replaced so that the generator never sticks
  input  logic        invert_i,  // send the inverted sequence (role B)
  input  logic        inject_i,  // pulse: flip bit 0 of the next word
  output logic [15:0] data_o     // bit 0 first on the wire
);

  // e holds the last seven bits, oldest first, then the sixteen new ones:
  // b(n) = b(n-6) xor b(n-7).
  logic [6:0]  s_q;
  logic [22:0] e;

  assign e[6:0] = s_q;
  for (genvar i = 0; i < 16; i++) begin : gen_bit
    assign e[7+i] = e[i+1] ^ e[i];
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      s_q    <= 7'h7f;
      data_o <= '0;
    end else if (load_i) begin
      s_q    <= (seed_i == '0) ? 7'h7f : seed_i;
      data_o <= '0;
    end else begin
      s_q    <= e[22:16];
      data_o <= e[22:7] ^ {16{invert_i}} ^ {15'b0, inject_i};
    end
  end

endmodule
