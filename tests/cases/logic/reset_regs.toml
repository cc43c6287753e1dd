# Both ends on their registers' reset values, B's start bit 200 ns after A's, each forwarded clock as the lane makes it: both end bidirectional.
name = "reset_regs"
kind = "lane"

[setup]
seed = 1
phase = 4
reset_a_ns = 200
reset_b_ns = 200
reset_regs = true
start_late_b_ns = 200

[setup.clocks]
ph_clk_a = 0
ph_clk_b = 310
ph_tx_a = 60
ph_tx_b = 185
wire_ab = 137
wire_ba = 151

[run]
max_us = 80.0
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

[figures]
roles = ["good", "two_end"]
