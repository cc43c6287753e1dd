# Delay line: broken binary weights and a non-monotonic step

- Seen: `bench/blocks/clkpath.sp` (tt), first versions of cells/clk/dly.sp: steps from 1.03 to
  1.6 ps, and −0.07 ps at code 31→32 (DR-3 asks for a monotonic line).
- Cause: units of one bit shared a bottom plate, so each group carried one 0.15 fF wire load
  instead of one per unit; 1-fin switches made a unit's delay depend on the edge rate; and trims
  fitted at code 0 did not hold where a unit lands on an already loaded node.
- Fix: every unit on its own bottom-plate net, 2-fin switches, and the units spread so that every
  node ends with the same load (c1's units 2 % larger, fitted over all codes): steps 1.09 to
  1.44 ps, range 85.2 ps, monotonic (`blocks tt`).
