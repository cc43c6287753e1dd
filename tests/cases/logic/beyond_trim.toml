# B's slicer offsets lie beyond the trims' reach: B reports cal_fail, and both ends reach one-way in the good direction (B to A).
name = "beyond_trim"
kind = "lane"

[setup]
seed = 1
phase = 4
reset_a_ns = 200
reset_b_ns = 200

[setup.end_b]
offset = "beyond"

[setup.link_ab]
delay_bits = 2

[setup.link_ba]
delay_bits = 10

[setup.clocks]
ph_clk_a = 0
ph_clk_b = 260
ph_tx_a = 125
ph_tx_b = 0
wire_ab = 137
wire_ba = 151

[run]
data_us = 0.4

[expect]
mode_a = 3
mode_b = 2
cal_fail_a = 0
cal_fail_b = 1
timeout_a = 0
timeout_b = 0

[figures]
roles = ["beyond_trim", "one_way", "two_end"]
