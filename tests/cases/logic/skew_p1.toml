# B leaves reset 1 us after A (DR-6, second review case 5). Both ends must end bidirectional.
name = "skew_p1"
kind = "lane"

[setup]
seed = 1
phase = 2
reset_a_ns = 200
reset_b_ns = 1200

[setup.link_ab]
delay_bits = 3

[setup.link_ba]
delay_bits = 11

[setup.clocks]
ph_clk_a = 0
ph_clk_b = 410
ph_tx_a = 125
ph_tx_b = 250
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

[figures]
roles = ["good", "two_end"]
