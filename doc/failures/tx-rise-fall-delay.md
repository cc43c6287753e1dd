# Transmit path: rise and fall delays unequal, drv gates not settled at ss

- Seen: a prototype of the rebuilt clk_tx block deck (the lane's transmit path, without the
  slicer wires; by hand, branch txskew (merged in 5e16c18), 2026-12-20), with mux2 fixed (the failure note on
  mux2's select edge) and clk_tx's second predrv, into matched loads: 2.18 / 2.47 / 2.07 ps
  at tt / ss / ff. Data rises at falling clock edges left 1.2 (tt) to 1.5 ps (ff) after the
  clock's falling edge; at ss, edges after runs left 1.5 to 2 ps after edges after single bits.
- Cause: the path ck to pad rose 1.2 ps (tt), 1.5 ps (ff) slower than it fell (0.7 ps of it in
  predrv's last stage, 24 P / 18 N fins, set for equal edge times, not equal delays). The clock
  copy's rising pad edges come only from rising clock edges, so its duty hides this; the data's
  do not. And at ss the last stage did not bring drv's gates (29 fF, 15 fF more behind 1 kohm)
  to their rails within a bit, so an edge after a run started further away than the clock's.
- Fix: predrv's last stage 28 P / 22 N fins (stage 2, 7 / 6): rise and fall delays within 1 ps
  at every corner, runs within 1.7 ps of single bits at ss; the deck into matched loads
  1.40 / 1.65 / 1.41 ps (largest edge), and at the far pads the single edges spread 9.1 / 9.4 /
  9.0 ps at tt / ss / ff against 11.8 / 13.9 / 10.9 for the earlier cells. Pad edges 21.6 /
  25.3 / 20.0 ps at tt / ss / ff (10-90 %, drv deck), at DR-2's 20 ps floor at ff; 36 / 27 fins
  settled the gates further but gave 19.2 / 19.3 ps at ff.
