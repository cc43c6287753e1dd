# efir listed as a cell: its children defined twice

- Seen: the first clean-clone CI with efir listed (2026-12-20 05:58 UTC) stopped every blocks
  and lane run at the clock-path deck: "Warning: redefinition of .subckt latch, ignored"
  (and mux2), which kd.run fails on.
- Cause: efir is a parent (latches and mux2 copies), and signoff's netlist of the listed
  cells carries each cell with what it instantiates, so latch and mux2 came twice (the
  known rule: list leaf blocks only; the levels above are .included).
- Fix: efir is no longer a listed cell; the echo deck and the lane deck .include
  cells/rx/efir.sp as they include ser8, des8 and clk_tx.
