# clk_tx

The cell `cells/tx/clk_tx.sp` (the architecture, §3 Blocks). Ports, in order: `ck ckb z0 z1 z2 z3 zb0 zb1 zb2 zb3 pad vdd vss`.

clk_tx: the forwarded-clock launcher (the architecture, §2 Signalling and §3 Blocks; the design
review DR-9). The 8 GHz clock leaves through copies of the data path's last stages, so that
clock and data edges leave edge-aligned: a mux2 with a = 1 and b = 0 switched by ck/ckb (its
output is ck, through the same select devices and output stage as the serialiser's last 2:1),
a second mux2 with a = 0 and b = 1 for the complement (as ser8 makes doutb), then a predrv
with idle held at 0 and a drv to the pad. A parent: .included by the benches, not a listed cell.
The clock wire is source-terminated here (the drv's 50 ohm) and ends unterminated in the far
pad, so in the lane this launcher draws no DC current through the line.

With the impedance code z (the design review R-6) clk_tx's drv takes the lane's z and zb straps,
the data drv's code: the clock wire is source-terminated by the same 50 ohm at every corner.
Its skew against the data path (clk_tx deck by hand at the drv deck's code, worktree zdrv,
2026-12-20): 2.87 / 5.93 / 1.87 ps at tt / ss / ff (z = 6 / 13 / 1), against 2.51 / 4.47 /
1.75 ps on 89ab22c; power 1720 / 1560 / 1982 uW (1695 / 1331 / 2196). The cause is the predrv:
its last stage (24 / 18 fins) was sized for the first drv's 29 fF a leg, and with the trim's gates
(1.38 times the fins) pu and pd no longer settle as fully within a bit at ss, so an edge after a
single bit (the clock) leaves earlier than one after a run (the data). The same deck with the
predrv's last stage at 33 / 25 fins (scaled with the load, a trial not kept: predrv is not this
change's cell) gave 3.88 ps at ss and drv edges of 23.7 / 23.9 ps there.
