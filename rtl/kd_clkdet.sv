// Far-clock detector: rx ck2 edges counted against the core clock, accepted and lost with hysteresis (DR-6).
module kd_clkdet #(
  parameter int unsigned Window  = 32,  // core cycles a count window
  parameter int unsigned Tol     = 2,   // toggles off the expected count still good
  parameter int unsigned Acquire = 4,   // good windows in a row to accept the clock
  parameter int unsigned Lose    = 2    // bad windows in a row to drop it
) (
  input  logic clk_i,      // core clock, 1 GHz
  input  logic rst_ni,     // asynchronous reset, active low
  input  logic ck2rx_i,    // rx word clock, 2 GHz when the far clock runs
  output logic present_o   // far clock accepted
);

  // ck2rx divided by eight toggles every 2 ns: slow enough for a two-flop
  // synchroniser on the 1 GHz core clock. A window of Window core cycles
  // then sees Window / 2 toggles.
  localparam int unsigned Expect = Window / 2;

  logic       rstr_n;
  logic [2:0] div_q;
  logic       tog_s, tog_q;
  logic [$clog2(Window)-1:0] wcnt_q;
  logic [$clog2(Window):0]   ecnt_q;
  logic [2:0] good_q, bad_q;
  logic       good;

  kd_rst_sync i_rstr (
    .clk_i  (ck2rx_i),
    .rst_ni (rst_ni),
    .rst_no (rstr_n)
  );

  always_ff @(posedge ck2rx_i or negedge rstr_n) begin
    if (!rstr_n) div_q <= '0;
    else         div_q <= div_q + 1'b1;
  end

  kd_sync #(.Width(1)) i_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (div_q[2]),
    .q_o    (tog_s)
  );

  assign good = (ecnt_q >= ($clog2(Window) + 1)'(Expect - Tol)) &&
                (ecnt_q <= ($clog2(Window) + 1)'(Expect + Tol));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tog_q     <= 1'b0;
      wcnt_q    <= '0;
      ecnt_q    <= '0;
      good_q    <= '0;
      bad_q     <= '0;
      present_o <= 1'b0;
    end else begin
      tog_q  <= tog_s;
      wcnt_q <= wcnt_q + 1'b1;
      if (wcnt_q == ($clog2(Window))'(Window - 1)) begin
        ecnt_q <= ($clog2(Window) + 1)'(tog_s ^ tog_q);
        if (good) begin
          bad_q  <= '0;
          good_q <= (good_q == 3'(Acquire)) ? good_q : good_q + 1'b1;
          if (good_q == 3'(Acquire - 1)) present_o <= 1'b1;
        end else begin
          good_q <= '0;
          bad_q  <= (bad_q == 3'(Lose)) ? bad_q : bad_q + 1'b1;
          if (bad_q == 3'(Lose - 1)) present_o <= 1'b0;
        end
      end else if (tog_s ^ tog_q) begin
        ecnt_q <= ecnt_q + 1'b1;
      end
    end
  end

  // pragma translate_off
  initial begin
    assert (Window >= 8 && (1 << $clog2(Window)) == Window) else $fatal(1, "kd_clkdet: Window must be a power of two, at least 8");
    assert (Acquire >= 1 && Acquire < 8 && Lose >= 1 && Lose < 8) else $fatal(1, "kd_clkdet: Acquire and Lose must be 1 .. 7");
    assert (Tol < Window / 2) else $fatal(1, "kd_clkdet: Tol must be under Window / 2");
  end
  // pragma translate_on

endmodule
