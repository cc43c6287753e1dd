# ser8

The cell `cells/tx/ser8.sp` (the architecture, §3 Blocks). Ports, in order: `d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b dout doutb ck2 fa fb vdd vss`.

ser8: 8:1 latch-mux serialiser (the architecture, §3 Blocks): 8:4 at 2 GHz,
4:2 at 4 GHz, final 2:1 at 8 GHz on both edges of ck8 (16 Gb/s, half rate).
d0 is sent first, d7 last. dout/doutb are complementary full-swing outputs
for the pre-driver (din/dinb); ck2 is the 2 GHz word clock for the gearbox.

Clocks: xd4 divides ck8 by 2 (c4, c4b: edges just after each ck8 rising
edge); xd2 divides c4 by 2 (c2, c2b: edges just after each c4 rising edge).
ck2 is c2 through a two-inverter buffer (Nbk1, Nbk2) that keeps the gearbox
load off the divider.

Each 2:1 stage: earlier bit A -> one latch, later bit B -> two latches
(flip-flop), then mux2. Both bits are taken at one capture edge, A is shown
for the first half period after it, B for the second.
  stage 1, 8:4 (c2): pairs (d0,d4) (d2,d6) (d1,d5) (d3,d7) -> p q r s,
    capture on the falling edge of c2; p shows d0 while c2=0, d4 while c2=1.
  stage 2, 4:2 (c4): (p,q) -> e (even bits d0 d2 d4 d6), (r,s) -> o (odd
    bits), capture on the falling edge of c4, half a c4 period after p..s
    change (their stable window is centred on it).
  stage 3, 2:1 (ck8): (e,o) -> dout, capture on the rising edge of ck8, which
    comes ~95 ps after e/o change (setup) and ~30 ps before they change
    again (hold); dout shows e while ck8=1 and o while ck8=0. doutb is a
    second mux fed with the inverted latch outputs, switched by the same
    clock edges, so dout and doutb cross together.

Word timing (tt, measured on this cell with 8 GHz ideal clocks):
  d0..d7 are captured at the falling edge of ck2: the aperture is 30-40 ps
  before the falling edge of the ck2 port (c2, unbuffered, falls ~15 ps
  earlier). d0..d7 may change from 10 ps after a falling edge of ck2 until
  80 ps before the next one (at least 20 ps of guard each side); a word
  launched on the rising edge of ck2 is in the middle of this window.
  Latency: the falling edge of ck2 follows a rising edge of ck8 (call it R0)
  by ~56 ps (two dividers and the buffer). d0 leaves dout at the rising edge
  of ck8 two ck8 periods after R0 (plus ~12 ps of mux2 delay), then d1..d7
  on the next seven edges of ck8 (both edges): d0 starts ~206 ps, 1.65 ck8
  periods, after the falling edge of ck2 at which it was captured.

Start state (the design review, DR-8): the state of the two dividers is
set by xd4.sp and xd2.sp (with xd4.m, xd2.m the master; xd4.sn, xd4.mi etc.
their complements), reached for .ic as v(<inst>.xd4.sp) etc. Any values
settle into the toggle cycle, and each of the four phases of ck2 against
ck8 serialises the same way relative to ck2 (ser8 block deck).

fa and fb (the echo FIR's inputs): the final 2:1 stage's two half-rate streams, fa changes after
the falling edge of ck8 and is shown while ck8 = 1, fb changes after the rising edge and is shown
while ck8 = 0; the echo FIR's first latches are their only load besides the final mux2.
