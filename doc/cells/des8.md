# des8

The cell `cells/rx/des8.sp` (the architecture, §3 Blocks). Ports, in order: `q0 q1 ck4 ck2 d0 d1 d2 d3 d4 d5 d6 d7 vdd vss`.

des8: 2:8 deserialiser of the two slicers (the architecture, §3 Blocks).
q0: slicer sa0, decided on the rising edge of the receive clock ck (valid
15-40 ps after it, held 125 ps); q1: slicer sa1, decided on the falling
edge. ck4 = ck/2 and ck2 = ck/4 come from the lane's two div2 instances
(edges just after rising edges of ck); their complements are made here.

Every edge of ck4 and ck2 falls just after a rising edge of ck, where q0 is
about to change. q0 therefore goes through a delay of ~63 ps (stages dl1..dl5)
so that both inputs are stable around the edges of ck4: there, q0 carries
the bit decided one ck period earlier and q1 the bit decided half a period
after that one (q0 first in time). At tt the latches close ~27 ps after the
rising edge of ck (ck4 from the lane's div2 plus c4b here); a decision
valid 15-40 ps after its edge and held 125 ps is then stable from 50 ps
before to 50 ps after that instant, on q0 (delayed) and on q1 alike.
  stage 1 (ck4): each input is taken on the rising edge of ck4 (three
    latches) and on the falling edge (two latches); both results change
    after the falling edge of ck4, so their stable windows are centred on
    the rising edges of ck4, where ck2 switches.
  stage 2 (ck2): each of the four streams is taken on the falling edge of
    ck2 (three latches) and on the rising edge (two latches); all eight
    outputs change just after the rising edge of ck2.

Output timing (tt, des8 block deck): d0..d7 change 30 ps after each
rising edge of ck2 and hold for 500 ps; read them on the falling edge of
ck2 (about 200 ps of margin on each side).
Bit order (fixed rotation): let R be the rising edge of ck that the rising
edge of ck2 follows (by the two dividers' delay), T = 125 ps. Then
  d0 = q0 decided at R-5T,  d1 = q1 decided at R-4.5T,
  d2 = q0 decided at R-4T,  d3 = q1 decided at R-3.5T,
  d4 = q0 decided at R-3T,  d5 = q1 decided at R-2.5T,
  d6 = q0 decided at R-2T,  d7 = q1 decided at R-1.5T,
d0 the earliest bit. Which ck edge starts a word depends on the dividers'
start state (and a whole-UI slip swaps the slicers); the gearbox's bit
alignment takes both up.
