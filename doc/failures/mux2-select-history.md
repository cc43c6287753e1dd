# mux2: the select edge's timing depended on the bit before last

- Seen: the clk_tx block deck with ideal mux inputs carrying a PRBS7 pattern (ss, by hand,
  branch txskew (merged in 5e16c18), 2026-12-20): data edges after two or more equal bits left 4.2 to 4.7 ps after
  the forwarded clock, edges after a single bit -1.3 to +0.4 ps; 2.3 ps of it at the mux output.
- Cause: the stacked mux2 (two C2MOS tri-state inverters on m, select devices next to m) left
  the node between a branch's data and select devices floating while the data device was off.
  It held what the branch's previous selection had left: near the rail after a bit of the other
  value, near m after a bit of the same value. At the select edge that charge went onto m, so an
  output edge after two equal bits on the newly selected input (x, x, not x) met a charged node
  and came late, one after a single bit did not. The clock copy (a = 1, b = 0) always has the
  early case.
- Fix: input inverters and transmission gates (ai, bi driven at all times, the gates next to m):
  no node keeps charge from earlier bits; same input and clock loads, s to y 13.0 / 13.2 ps at tt
  (13.9 / 14.2 before). On the deck's twelve edges the mux stage now spreads about 0.6 ps at ss.
- Not kept: the stack with select devices at the rails and data devices next to m removed the
  charge too, but was 3.5 ps slower at tt, and a mux2-alone deck at ff stopped at its operating
  point (a stack node at -5148 V, 'timestep too small').
