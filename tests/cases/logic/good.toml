# Both ends good, reset together (skew 0): bidirectional, PRBS7 clean both ways, both loops closed on the model, an injected error counted.
name = "good"
kind = "lane"

[setup]
seed = 1
phase = 4
reset_a_ns = 200
reset_b_ns = 200

[setup.clocks]
ph_clk_a = 0
ph_clk_b = 310
ph_tx_a = 60
ph_tx_b = 185
wire_ab = 137
wire_ba = 151

[run]
data_us = 0.4

[expect]
mode_a = 1
mode_b = 1
cal_fail_a = 0
cal_fail_b = 0
echo_fail_a = 0
echo_fail_b = 0
timeout_a = 0
timeout_b = 0
inject = true
loops_a = ["offset", "echo"]
loops_b = ["offset", "echo"]

[figures]
roles = ["good", "offset_loop", "echo_loop", "bidirectional", "injected", "two_end"]
