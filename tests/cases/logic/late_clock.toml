# B's transmit clock (its PLL, so its forwarded clock) starts 2 us late: A waits for it within its time-out; both end bidirectional.
name = "late_clock"
kind = "lane"

[setup]
seed = 1
phase = 4
reset_a_ns = 200
reset_b_ns = 200

[setup.link_ab]
delay_bits = 1

[setup.link_ba]
delay_bits = 9

[setup.clocks]
ph_clk_a = 0
ph_clk_b = 310
ph_tx_a = 60
ph_tx_b = 185
wire_ab = 137
late_tx_b = 2000000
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

[figures]
roles = ["good", "two_end"]
