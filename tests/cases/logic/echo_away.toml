# The echo search starts away from its optimum (R-11): A's ec 12 codes above the model's, B's 12 below; both searches must come back and close on the model.
name = "echo_away"
kind = "lane"

[setup]
seed = 1
phase = 4
reset_a_ns = 200
reset_b_ns = 200

[setup.start_a]
ec = 12

[setup.start_b]
ec = -12

[setup.link_ab]
delay_bits = 6

[setup.link_ba]
delay_bits = 14

[setup.clocks]
ph_clk_a = 0
ph_clk_b = 520
ph_tx_a = 0
ph_tx_b = 375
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
loops_a = ["echo"]
loops_b = ["echo"]

[figures]
roles = ["good", "echo_loop"]
