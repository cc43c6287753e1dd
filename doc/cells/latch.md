# latch

The cell `cells/common/latch.sp` (the architecture, §3 Blocks). Ports, in order: `d ck ckb q vdd vss`.

latch: CMOS D-latch, transparent while ck=1 (ckb=0), holds while ck=0; q = d.
Leaf of ser8 and des8 (the architecture, §3 Blocks), of efir and of clk_tx's enable.
Static C2MOS: a clocked inverter writes x = not d while ck=1, an inverter
gives q = not x, and a clocked inverter from q keeps x while ck=0. The
clock transistors sit next to x, so a change of d while the latch holds does
not reach x. No node is left floating in either phase.
Timing at tt (0.4 fF load, the next latch or mux input): d to q 14 ps
while transparent.
