# dly

The cell `cells/clk/dly.sp` (the architecture, §3 Blocks). Ports, in order: `in out c0 c1 c2 c3 c4 c5 vdd vss`.

dly: the receive clock's delay line (the architecture, §3 Blocks; DR-3).
in, out : full-swing clock, out in phase with in
c0..c5  : the delay code, static logic levels, c5 the most significant bit

Switched load: an input inverter, twelve inverters whose outputs n1..n12
each carry MOS-switched capacitors, and an output inverter. A unit is a
0.4 fF capacitor from the node to a bottom plate x, and a 2-fin NMOS from x
to vss gated by one code bit. On, the capacitor loads the node; off, x
floats and only the series of the capacitor and x's own 0.15 fF is left.
Switching the bottom plate to vss keeps the switch's gate drive at full VDD
on both edges, so rising and falling edges see the same load and the line
keeps the duty cycle. One unit adds about 1.35 ps at tt.

Binary, not thermometer: the code arrives as six static bits and a binary
line needs no decoder. Every unit is the same device pair on its own bottom
plate (a shared plate would add one 0.15 fF wire load per group instead of
per unit and break the binary weights). Bits are spread so that every node
ends with the same load and edge rate (5 units on each, plus c1 and c0):
  n1..n8  : c5 3 units, c4 1, c3 1      (c5: 24 + 8 = 32 units)
  n9..n12 : c5 2 units, c4 2, c2 1      (c4: 8 + 8 = 16; c3: 8; c2: 4)
  c1 on n1 and n2 (one rising, one falling node), c0 on n3.
Equal loads on odd and even nodes cancel the PMOS/NMOS difference between
the line's rising and falling delays at every code. Each node's worst edge
(all units on) is about 25 ps 10-90 % at tt, well inside the 62.5 ps half
period, which keeps the delay nearly linear in the load. Measured at tt on
the clock path's block bench: range 85 ps, steps 1.09 to 1.44 ps, monotonic
over all 64 codes; the line alone is about 89 ps at code 0.
c1's two units are 2 % larger (0.408 fF): on the first two nodes a unit
adds slightly less than on the later ones, and this evens the steps where
c1 carries (measured at tt).
