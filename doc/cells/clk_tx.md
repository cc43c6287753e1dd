# clk_tx

The cell `cells/tx/clk_tx.sp` (the architecture, §3 Blocks). Ports, in order: `ck ckb pad vdd vss`.

clk_tx: the forwarded-clock launcher (the architecture, §2 Signalling and §3 Blocks; the design
review DR-9). The 8 GHz clock leaves through copies of the data path's last stages, so that
clock and data edges leave edge-aligned: a mux2 with a = 1 and b = 0 switched by ck/ckb (its
output is ck, through the same select devices and output stage as the serialiser's last 2:1),
a second mux2 with a = 0 and b = 1 for the complement (as ser8 makes doutb), then a predrv
with idle held at 0 and a drv to the pad. A parent: .included by the benches, not a listed cell.
The clock wire is source-terminated here (the drv's 50 ohm) and ends unterminated in the far
pad, so in the lane this launcher draws no DC current through the line.
