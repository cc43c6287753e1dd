# div2

The cell `cells/common/div2.sp` (the architecture, §3 Blocks). Ports, in order: `ck ckb q qb vdd vss`.

div2: divide by 2, both phases out (the architecture, §3 Blocks).
q and qb toggle on each rising edge of ck; no reset.
A static master-slave toggle stage. Master (transparent while ck=0): a
clocked inverter writes m = not sp, an inverter gives mi = not m, and a
clocked inverter from mi keeps m while ck=1. Slave (transparent while ck=1):
two clocked inverters write sn = not m and sp = not mi at the same instant,
and two clocked inverters cross-couple sp and sn while ck=0. sp is the
divided state, sn its complement; both leave through one inverter each, so
q and qb switch together (qb = not sp, q = not sn).
Timing at tt (2 fF on each output, 10 ps clock edges): ck rising to q/qb
18-21 ps, q and qb cross within 3 ps; toggles correctly up to a 25 GHz
input (8 GHz needed).
Start state (the design review, DR-8): every node is driven in one of the
two clock phases by a static gate, so any start values of m, mi, sp, sn
settle into the toggle cycle within two clock periods; there is no stuck
or illegal state (all 16 combinations of m, mi, sp, sn set by .ic toggle
from the first rising edge of ck at tt). The state is set by m and sp
(.ic on v(<inst>.m) and v(<inst>.sp); mi = not m, sn = not sp).
