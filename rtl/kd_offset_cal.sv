// Slicer offset calibration: inputs shorted, own driver held at 0 then 1, SAR on each trim against the decision majority, iterated (DR-1, R-1, R-11).
module kd_offset_cal (
  input  logic        clk_i,        // core clock
  input  logic        rst_ni,       // asynchronous reset, active low
  input  logic        load_i,       // trims follow their start values
  input  logic        start_i,      // pulse: calibrate
  input  logic        abort_i,      // stop where it is (slot over)
  input  logic [7:0]  n_i,          // decisions a majority, per slicer, a multiple of 8
  input  logic [3:0]  passes_i,     // passes over both trims
  input  logic [7:0]  settle_i,     // core cycles after a change before decisions count
  input  logic [5:0]  tl0_i,        // start values: sa0 low and high trims
  input  logic [5:0]  th0_i,
  input  logic [5:0]  tl1_i,        // sa1 low and high trims
  input  logic [5:0]  th1_i,
  input  logic [15:0] rx_i,         // decisions, even bits sa0, odd bits sa1 (rotation 0)
  input  logic        rx_valid_i,   // rx_i holds decisions
  output logic [5:0]  tl0_o,        // trims to the slicers
  output logic [5:0]  th0_o,
  output logic [5:0]  tl1_o,
  output logic [5:0]  th1_o,
  output logic        cal_o,        // slicer inputs shorted
  output logic        drive_o,      // own driver held at level_o (not idle)
  output logic        level_o,      // own driver level: 0 for the low trims, 1 for the high trims
  output logic        busy_o,       // calibrating
  output logic        done_o,       // finished (until the next start)
  output logic [1:0]  fail_o        // per slicer: a final code at a range end with no flip within range
);

  typedef enum logic [2:0] {Idle, Settle, Count, Drain, Decide} state_e;

  state_e     st_q;
  logic [3:0] pass_q;
  logic       lvl_q;       // 0: low trims, 1: high trims
  logic [2:0] bit_q;       // bit under trial
  logic       chk_q;       // measuring at a final code at a range end
  logic [7:0] cnt_q;       // settle cycles or counted words
  logic [10:0] ones0_q, ones1_q;
  logic [5:0] c0, c1;      // the codes under SAR
  logic [3:0] pc0, pc1;
  logic [3:0] pc0_q, pc1_q; // a counted word's ones, registered (the 1 GHz core at the slow
  logic       pv_q;         // corner): added a cycle later, so Drain waits a cycle before Decide
  logic       maj0, maj1;
  logic [7:0] words;

  assign words = n_i >> 3;
  assign c0 = lvl_q ? th0_o : tl0_o;
  assign c1 = lvl_q ? th1_o : tl1_o;

  assign pc0 = 4'($countones(rx_i & 16'h5555));
  assign pc1 = 4'($countones(rx_i & 16'haaaa));

  // majority of ones: the threshold is below the offset, more code only adds ones
  assign maj0 = {ones0_q, 1'b0} > {4'b0, n_i};
  assign maj1 = {ones1_q, 1'b0} > {4'b0, n_i};

  function automatic logic [5:0] trial(input logic [5:0] c, input logic [2:0] b, input logic clear_b,
                                       input logic set_next);
    logic [5:0] r;
    r = c;
    if (clear_b) r[b] = 1'b0;
    if (set_next && b != 3'd0) r[b-1] = 1'b1;
    return r;
  endfunction

  function automatic logic at_end(input logic [5:0] c);
    return (c == 6'd0) || (c == 6'd63);
  endfunction

  function automatic logic no_flip(input logic [5:0] c, input logic maj);
    return (c == 6'd0 && maj) || (c == 6'd63 && !maj);
  endfunction

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pc0_q <= '0;
      pc1_q <= '0;
      pv_q  <= 1'b0;
    end else begin
      pc0_q <= pc0;
      pc1_q <= pc1;
      pv_q  <= st_q == Count && rx_valid_i && !abort_i;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_q    <= Idle;
      pass_q  <= '0;
      lvl_q   <= 1'b0;
      bit_q   <= 3'd5;
      chk_q   <= 1'b0;
      cnt_q   <= '0;
      ones0_q <= '0;
      ones1_q <= '0;
      tl0_o   <= 6'd32;
      th0_o   <= 6'd32;
      tl1_o   <= 6'd32;
      th1_o   <= 6'd32;
      done_o  <= 1'b0;
      fail_o  <= '0;
    end else if (abort_i) begin
      st_q <= Idle;
    end else begin
      case (st_q)
        Idle: begin
          if (load_i) begin
            tl0_o <= tl0_i;
            th0_o <= th0_i;
            tl1_o <= tl1_i;
            th1_o <= th1_i;
          end
          if (start_i) begin
            pass_q <= '0;
            lvl_q  <= 1'b0;
            bit_q  <= 3'd5;
            chk_q  <= 1'b0;
            tl0_o  <= 6'b100000;
            tl1_o  <= 6'b100000;
            cnt_q  <= '0;
            done_o <= 1'b0;
            fail_o <= '0;
            st_q   <= Settle;
          end
        end
        Settle: begin
          cnt_q <= cnt_q + 1'b1;
          if (cnt_q >= settle_i) begin
            cnt_q   <= '0;
            ones0_q <= '0;
            ones1_q <= '0;
            st_q    <= Count;
          end
        end
        Count: begin
          if (pv_q) begin
            ones0_q <= ones0_q + 11'(pc0_q);
            ones1_q <= ones1_q + 11'(pc1_q);
          end
          if (rx_valid_i) begin
            cnt_q   <= cnt_q + 1'b1;
            if (cnt_q + 1'b1 >= words) st_q <= Drain;
          end
        end
        Drain: begin
          // the last word's ones
          if (pv_q) begin
            ones0_q <= ones0_q + 11'(pc0_q);
            ones1_q <= ones1_q + 11'(pc1_q);
          end
          st_q <= Decide;
        end
        Decide: begin
          cnt_q <= '0;
          st_q  <= Settle;
          if (!chk_q) begin
            // keep the bit on a majority of zeros, clear it on ones; try the next
            if (lvl_q) begin
              th0_o <= trial(th0_o, bit_q, maj0, 1'b1);
              th1_o <= trial(th1_o, bit_q, maj1, 1'b1);
            end else begin
              tl0_o <= trial(tl0_o, bit_q, maj0, 1'b1);
              tl1_o <= trial(tl1_o, bit_q, maj1, 1'b1);
            end
            if (bit_q != 3'd0) begin
              bit_q <= bit_q - 1'b1;
            end else if (at_end(trial(c0, 3'd0, maj0, 1'b0)) || at_end(trial(c1, 3'd0, maj1, 1'b0))) begin
              chk_q <= 1'b1;
            end else begin
              chk_q <= 1'b1;  // passes straight through the check below
              st_q  <= Decide;
            end
          end else begin
            chk_q <= 1'b0;
            bit_q <= 3'd5;
            if (pass_q + 1'b1 >= passes_i && lvl_q) begin
              fail_o[0] <= fail_o[0] | (at_end(c0) && no_flip(c0, maj0));
              fail_o[1] <= fail_o[1] | (at_end(c1) && no_flip(c1, maj1));
            end else if (pass_q + 1'b1 >= passes_i) begin
              fail_o[0] <= at_end(c0) && no_flip(c0, maj0);
              fail_o[1] <= at_end(c1) && no_flip(c1, maj1);
            end
            if (!lvl_q) begin
              lvl_q <= 1'b1;
              th0_o <= 6'b100000;
              th1_o <= 6'b100000;
            end else if (pass_q + 1'b1 >= passes_i) begin
              st_q   <= Idle;
              done_o <= 1'b1;
            end else begin
              pass_q <= pass_q + 1'b1;
              lvl_q  <= 1'b0;
              tl0_o  <= 6'b100000;
              tl1_o  <= 6'b100000;
            end
          end
        end
        default: st_q <= Idle;
      endcase
    end
  end

  assign busy_o  = (st_q != Idle);
  assign cal_o   = busy_o;
  assign drive_o = busy_o;
  assign level_o = lvl_q;

endmodule
