# The data wire is dead with both clocks working (R-14): nothing arrives either way; both ends must end idle, never one-way on the dead wire.
name = "dead_wire"
kind = "lane"

[setup]
seed = 1
phase = 4
reset_a_ns = 200
reset_b_ns = 200
dead_wire = true

[setup.clocks]
ph_clk_a = 0
ph_clk_b = 310
ph_tx_a = 60
ph_tx_b = 185
wire_ab = 137
wire_ba = 151

[run]
data_us = 0.4

[regs]
t_listen = 3000

[expect]
mode_a = 0
mode_b = 0
timeout_b = 1

[figures]
roles = ["timeout", "idle"]
