# A's line carries 1.4 times its own echo (the replica and echo FIR unchanged), beyond what ec and the taps reach: A reports echo_fail, and both ends reach one-way in the good direction (A to B).
name = "echo_beyond"
kind = "lane"

[setup]
seed = 1
phase = 4
reset_a_ns = 200
reset_b_ns = 200

[setup.end_a]
line_echo_scale = 1.4

[setup.link_ab]
delay_bits = 4

[setup.link_ba]
delay_bits = 12

[setup.clocks]
ph_clk_a = 0
ph_clk_b = 140
ph_tx_a = 250
ph_tx_b = 60
wire_ab = 137
wire_ba = 151

[run]
data_us = 0.4

[regs]
# room for ec to walk from the model's code to its range end and stay there four blocks, and for
# the other end's whole search (the lag at 4 words a lag, ec, the three frames, 40 blocks, ee's
# frame again, 20 blocks more where that changes it, and the peak refinement's 48) within its slot
# (474 + 60 x 40 + 224 + 1922 = 5020 cycles at the bench's settings)
echo_blocks = 40
t_echo = 5040

[expect]
mode_a = 2
mode_b = 3
echo_fail_a = 1
echo_fail_b = 0
cal_fail_a = 0
cal_fail_b = 0
timeout_a = 0
timeout_b = 0

[figures]
roles = ["one_way", "two_end"]
