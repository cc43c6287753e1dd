# A's words reach B 100 UI later than usual, so B's slots run 100 UI further behind A's (R-13): the guards must absorb it; bidirectional.
name = "far_late_100ui"
kind = "lane"

[setup]
seed = 1
phase = 4
reset_a_ns = 200
reset_b_ns = 200

[setup.link_ab]
delay_bits = 100

[setup.link_ba]
delay_bits = 8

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

[figures]
roles = ["good"]
