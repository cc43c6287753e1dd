# clk_buf

The cell `cells/clk/clk_buf.sp` (the architecture, §3 Blocks). Ports, in order: `in ck ckb vdd vss`.

clk_buf: complementary clocks for the two slicers (the architecture, §3 Blocks).
in  : the delayed clock from dly
ck  : in phase with in: sa0's clock and one div2 input
ckb : its complement: sa1's clock and the other div2 input

Phase splitter: in reaches node a through an always-on transmission gate
and node b through an inverter of matched delay, so a and b are already
complementary and aligned; each then passes two inverters, and a weak
cross-coupled inverter pair between the middle nodes a1 and b1 pulls their
crossings together, so ck and ckb cross within a fraction of a picosecond.
Each output drives about 7 fF at the lane: 3 fF of wire, two slicer clock
inputs (3 fF) and one div2 input (1 fF).

ckb's pull-up has 11 fins against ck's 10 (design review R-7): sa1 samples on
ckb's rise, which must come half a period after ck's rise. On the lane's own
loads and clock wire (a dev deck of the receive clock path: the package trace,
pad, clk_rx, dly at code 32, clk_buf, a slicer and the first divider on each
clock; 2026-12-20) ckb rose 0.3 to 0.8 ps after ck's fall with 10 fins, and
ck's high phase is already long by what clk_rx passes on (its output's duty
51.4 / 50.9 / 51.4 % at tt / ss / ff on that wire, about half of it left at
ck). ckb's rise against half a period after ck's rise, on that deck:
  10 fins: +1.30 / +0.60 / +1.31 ps (tt / ss / ff)
  11 fins: +0.77 / -0.18 / +0.90 ps, ckb's rise within 0.05 ps of ck's fall
  12 fins: +0.18 / -1.23 / +0.57 ps (lumped loads)
  10 fins with a 3-fin inverting input stage: -0.05 / -1.44 / +0.29 ps
Every change moves ss about twice as far as ff, so 11 fins leaves the least
at the worst corner. What is left is clk_rx's duty (its hysteresis is
+21/-28 mV about the mid-level), not corrected here.
The clock-path deck prints the same figure on its wire stand-in as
clkbuf_ckb_offset_ps at every corner: +0.36 / -0.58 / +0.53 ps at tt / ss / ff
(by hand, 2026-12-20, branch clk; skew 0.13 / 0.51 / 0.28 ps, duty 50.4 / 49.4 /
50.6 %; before: skew 0.46 / 1.20 / 0.15 ps, duty 50.6 / 49.1 / 51.0 %).
