# Delay line: 54 ps at ff and 2.75 ps steps at ss

- Seen: `bench/blocks/clkpath.sp` on the line of 90c7172 (by hand, 2026-12-20): range 84.8,
  130.3 and 54.4 ps at tt, ss and ff; largest step 1.54, 2.75 and 0.99 ps. DR-3 asks for
  at least 66 ps at ff and at most 2 ps a step at ss.
- Cause: the unit (a 0.4 fF capacitor whose bottom plate an NMOS switches to vss, on LVT
  inverters) adds R_stage x C: the stage's drive from ss to ff and the capacitor's cscale
  (1.10 against 0.90) multiply, 2.39 times from ff to ss. With 63 steps of at most 2 ps the
  line spans at most 126 ps at ss, so at most 53 ps at ff: no sizing of that unit meets
  both bars. Measured on a chain of five inverters with four units on two nodes (tt, ss,
  ff, same day): a unit's delay ss/ff 2.46 (LVT), 2.37 (SLVT), 2.58 (RVT).
- Fix: the unit is the gate of an SLVT NMOS, its source and drain the switched plate. The
  channel's charge up to mid-swing falls as the threshold rises, which offsets the slower
  stage, and a gate does not follow cscale: ss/ff 1.08 to 1.18 on the same chain. The
  line is eight SLVT stages with 16-fin units (about two steps each); the path at code 0
  is 87.4 ps at tt against 125.3.
- Second look, binary weights across corners: a bit on one node (c1, c0) is seen by the
  measured edge as only a rising or only a falling node and weighed 2.30 / 2.06 / 2.43
  steps (tt / ss / ff); c5 on all eight nodes weighed 32.5 steps at ss, and a small unit
  (6 fins) gains against a 16-fin one from ss to ff (the bottom plate's fixed 0.15 fF
  matters more to it); versions on the way left a step of 2.56 ps at ss and one of 0.04 ps
  at ff (clock-path deck, by hand, 2026-12-20). Fixed by
  splitting c1 and c0 over n4 and n5, making two of c5's sixteen units 15 fins, and
  sizing c0 and c1 by the ff and ss runs together (the cell's note gives the figures).
- Tried and dropped: the capacitors' plates driven from one inverter a bit (one device a
  placement, 62 in the cell): the operating point failed at tt (singular matrix at the
  capacitors' internal nodes, gmin and source stepping both failed).
