# Second review, case 4: codes are written at once but the start bit 1.5 us later; nothing may leave either end (no word off mid-level, no forwarded clock) before it; then bidirectional.
name = "start_bit"
kind = "lane"

[setup]
seed = 1
phase = 4
reset_a_ns = 200
reset_b_ns = 200
start_delay_ns = 1500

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
early = true

[figures]
roles = ["good"]
