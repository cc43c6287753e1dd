# Deserialiser at the slow corner: q0 handed over after a fixed delay

- Seen: the des8 block deck printed des8_ok = 0 at ss (blocks, the clean-clone CI of
  90c7172, 2026-12-20; again by hand on 89ab22c, 2026-12-20: copy 1, 3 words, 2 wrong
  bits; tt and ff 1). No row judged des8_ok, and the deck drove q0/q1 with tt windows
  (valid 15 or 40 ps after the edge) at every corner, while the slicer deck measures 31.1
  to 59.1 ps at ss (faster edge at 50 mV to the slowest 5 mV decision).
- Cause: q0 reached stage 1 through five stacked 1-fin inverters and a buffer, about 63 ps
  at tt, so the instant q0 changed at stage 1 moved with the corner (and with the
  slicer's own clock-to-q) while stage 1's clock (ck4) did not; at ss the delayed q0
  changed inside stage 1's window. A delay cannot follow a corner; only a clock edge can.
- Fix: q0 retimed by a latch on ck (open while ck is low, shut by ck's rise, as sa0
  decides), so q0r changes 10 to 20 ps after ck's fall at every corner. The deck is
  driven at the corner's measured slicer clock-to-q (the blocks bench passes the slicer
  deck's figures), early and late decisions interleaved, and searches each side's margin
  by bisection; rows des8_words and des8_margin in signoff/lane.toml at tt, ss and ff.
- Second look, same day: with the retiming alone q1's setup margin at stage 1 was 6.0 ps
  at ss (q1 may arrive 3.4 ps before ck's rise there, and stage 1 closed 28 ps after
  ck); stage 1's clock now goes through two inverters (c4d, 16 ps later at ss), which
  gives 25.25 ps, while q1's hold stays above 46 ps. des8_margin_ps 34.0 / 25.25 / 27.0
  at tt / ss / ff (des8 block deck, by hand, branch des8).
