# A leaves reset 20 us after B (DR-6, second review case 5). Both ends must end bidirectional.
name = "skew_m20"
kind = "lane"

[setup]
seed = 1
phase = 12
reset_a_ns = 20200
reset_b_ns = 200

[setup.link_ab]
delay_bits = 9

[setup.link_ba]
delay_bits = 1

[setup.clocks]
ph_clk_a = 500
ph_clk_b = 0
ph_tx_a = 375
ph_tx_b = 125
wire_ab = 137
wire_ba = 151

[run]
data_us = 0.4

[regs]
t_listen = 24000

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
