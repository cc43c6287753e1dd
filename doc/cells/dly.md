# dly

The cell `cells/clk/dly.sp` (the architecture, §3 Blocks). Ports, in order: `in out c0 c1 c2 c3 c4 c5 vdd vss`.

dly: the receive clock's delay line (the architecture, §3 Blocks; design review DR-3, R-8).
in, out : full-swing clock, out in phase with in
c0..c5  : the delay code, static logic levels, c5 the most significant bit

Switched gate capacitance: an input inverter, eight SLVT inverters of 3 fins
whose outputs n1..n8 carry the units, and an output inverter of 5 fins. A unit
is the gate of an SLVT NMOS on the node; its source and drain form a plate x
that a switch (an NMOS gated by one code bit, about a quarter of the unit's
fins) holds at vss or leaves floating. Held, the channel's charge loads the
node; floating, only the gate-to-plate capacitance in series with the plate's
own 0.15 fF is left.

Why gate capacitance: DR-3 asks for at least 66 ps at ff and steps of at most
2 ps at ss, so the range may grow at most 126/66 = 1.9 times from ff to ss,
less the steps' spread. A capacitor unit grows 2.4 times (the stage's drive and
the capacitor's cscale multiply); a gate's inversion charge up to mid-swing
falls as the threshold rises, which offsets the slower stage, and it does not
follow cscale: 1.1 to 1.2 times (the failure note "Delay line: 54 ps at ff and
2.75 ps steps at ss").

Units and their places (a 16-fin unit is about two steps):
  n1..n8 : c5 two units, c4 one (c5's second unit on n1 and n8 is 15 fins)
  n2, n3, n6, n7 : c3 one unit each (two odd, two even nodes)
  n4, n5 : c2 one 17-fin unit each, c1 10 and 9 fins, c0 5 and 6 fins
Every bit sits on as many odd as even nodes, so the rising and the falling
edge see the same load at every code (the NMOS gate loads a rising and a
falling node differently). A unit on the middle nodes weighed about 6 % less
than one spread over the line at ss, hence c2's 17 fins; c5 on all eight nodes
weighed 32.5 steps at ss, hence the two 15-fin units; c0 and c1 are sized
between ss (where the plate's fixed 0.15 fF takes more of a small unit) and ff.
88 devices (91 in the line it replaces).

Measured on the clock path's block deck, by hand, 2026-12-20, at the commit
that brought this cell (branch clk):
  | corner | range ps | largest step ps | smallest step ps | range - UI - 2 steps ps | pad to ck, code 0, ps | ps/mV |
  |--------|----------|-----------------|------------------|-------------------------|-----------------------|-------|
  | tt     | 81.2     | 1.56            | 1.02             | 15.6                    | 87.4              | -0.167 |
  | ss     | 89.6     | 1.73            | 1.07             | 23.6                    | 120.6             | -0.215 |
  | ff     | 76.9     | 1.50            | 0.44             | 11.4                    | 67.6              | -0.140 |
Monotonic at all three. The line it replaces: range 84.8 / 130.3 / 54.4 ps,
largest step 1.54 / 2.75 / 0.99 ps, path at code 0 125.3 / 179.0 / 93.3 ps,
supply sensitivity -0.288 / -0.445 / -0.198 ps/mV (tt / ss / ff).
