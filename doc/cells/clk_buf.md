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
