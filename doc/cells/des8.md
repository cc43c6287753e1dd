# des8

The cell `cells/rx/des8.sp` (the architecture, §3 Blocks). Ports, in order: `q0 q1 ck ckb ck4 ck2 d0 d1 d2 d3 d4 d5 d6 d7 vdd vss`.

des8: 2:8 deserialiser of the two slicers (the architecture, §3 Blocks).
q0: slicer sa0, decided on the rising edge of the receive clock ck; q1: slicer sa1,
decided on the falling edge (the rising edge of ckb). Each holds its decision until its
next one, 125 ps later. ck and ckb are the slicers' own clocks; ck4 = ck/2 and ck2 = ck/4
come from the lane's two div2 instances (edges just after rising edges of ck).

## Timing

Times after a rising crossing R of ck. The slicer's output is valid tf to ts after its
edge: at 50 mV its faster edge takes tf = 23.1 / 31.1 / 18.4 ps and its slowest decision
(5 mV after a 50 mV opposite one) ts = 41.2 / 59.1 / 32.0 ps at tt / ss / ff (slicer
block deck, by hand, 2026-12-20, branch des8).

- q0 retimed on ck (latch xret): open while ck is low, shut by ck's rise. sa0's decision at
  R is settled by R + ts, before ck falls at R + 62.5, so xret passes it at that fall and
  holds it from the next rise (R + 125) until the fall after (R + 187.5): q0r changes
  16 to 20 ps (ss) or 10 to 11 ps (ff) after each fall of ck, never near a rise. xret shuts as sa0's next
  decision starts, so q0 may change any time after ck's rise: that is q0's hold.
- stage 1 clock c4d: ck4 through a 1-fin and a 4-fin inverter, c4b its complement. It
  crosses 32.7 / 44.4 / 25.9 ps after R (tt / ss / ff), about 16 ps later than ck4 at
  ss (28.1 ps), which moves stage 1's closing away from q1's latest arrival at
  R - 62.5 + ts. q0r changes 26 to 33 ps after stage 1 closes at ss and 42 to 46 ps at
  ff (crossing to crossing, des8 block deck, 2026-12-20).
- At stage 1's closing, q0r carries the bit decided one ck period earlier (R - 125) and
  q1 the bit decided half a period after that one (R - 62.5): q0 first in time.
  - stage 1 (c4d): each input is taken on the rising edge of c4d (three latches) and on
    the falling edge (two latches); both results change after the falling edge of c4d, so
    their stable windows are centred on the rising edges of c4d, near where ck2 switches.
  - stage 2 (ck2): each of the four streams is taken on the falling edge of ck2 (three
    latches) and on the rising edge (two latches); all eight outputs change just after
    the rising edge of ck2.
- Output timing: d0..d7 change just after each rising edge of ck2 (30 ps at tt in the
  first des8's deck; stage 2 is as it was) and hold for 500 ps; read them on the falling
  edge of ck2.

Bit order (fixed rotation, as before the retiming): let R be the rising edge of ck that
the rising edge of ck2 follows (by the two dividers' delay), T = 125 ps. Then
  d0 = q0 decided at R-5T,  d1 = q1 decided at R-4.5T,
  d2 = q0 decided at R-4T,  d3 = q1 decided at R-3.5T,
  d4 = q0 decided at R-3T,  d5 = q1 decided at R-2.5T,
  d6 = q0 decided at R-2T,  d7 = q1 decided at R-1.5T,
d0 the earliest bit. Which ck edge starts a word depends on the dividers' start state
(and a whole-UI slip swaps the slicers); the gearbox's bit alignment takes both up.

## Loads

q0 sees xret's input, 4 fins (the old delay chain's first stage had 4), and q1 two
stage-1 latches, 8 fins, as before. ck and ckb each get 3 fins of xret's clock gates.
ck4 now drives one 1-fin inverter instead of ten latches and an inverter.

## The block deck (bench/blocks/des8.sp, bench/blocks/des8.py)

The blocks bench runs the slicer deck first and passes its clock-to-q into the des8 deck
(bench/lane.py, deck_fields): tf = slicer_cq_fast_ps, ts = the slowest of
slicer_tdec_{lo,mid,hi}_ps and slicer_clk_to_q_ps. A run of the des8 deck by hand
(block_deck with no slicer figures) runs the slicer deck first. One circuit, one
transient (5.97 ns), ideal 8 GHz ck/ckb, the lane's two dividers:

- words: decisions 0 to 17 are PRBS7; q0 arrives tf after its edge for even decisions
  and ts for odd ones, q1 the reverse, so each input sees late decisions followed by
  early ones and the reverse. Three words read must be right: des8_ok.
- margins: decisions 18 to 47 alternate; ten steps of three decisions, each input its
  own bisection of x over -8 to 48 ps (1.75 ps resolution). Steps 0 to 4: q earlier
  than tf by x (hold); steps 5 to 9: later than ts by x (setup). A step passes when the
  first stage-1 latch to close after each of its first two decisions holds that decision.
  des8_hold_q0_ps, des8_hold_q1_ps, des8_setup_q0_ps, des8_setup_q1_ps are the largest
  x that passed; 46.25 means at least 46.25 (the top of the search). des8_margin_ps is
  the smallest of the four.
- power over 0.5 to 2.0 ns (three ck2 periods of the PRBS part).

| figure (des8 block deck, by hand, 2026-12-20, branch des8) | tt | ss | ff |
|---|---|---|---|
| des8_ok (3 words) | 1 | 1 | 1 |
| q0 hold: earlier than tf by (ps) | 34.0 | 44.5 | 27.0 |
| q1 hold (ps) | >= 46.25 | >= 46.25 | >= 46.25 |
| q0 setup: later than ts by (ps) | >= 46.25 | 44.5 | >= 46.25 |
| q1 setup (ps) | 39.25 | 25.25 | 44.5 |
| des8_margin_ps | 34.0 | 25.25 | 27.0 |
| stage 1 clock after ck (ps) | 32.7 | 44.4 | 25.9 |
| power with dividers (uW) | 62.7 | 56.9 | 73.1 |

(The first des8's deck read 55.5 / 50.2 / 65.0 uW over 1 to 3 ns of its copy 0, with
other arrivals and bits. Against the same deck with stage 1 on ck4, the two inverters
before c4d add 4 to 6 uW to the core and take 2 to 3 uW off the dividers.)

The binding sides are q0's hold at xret (q0 may change from about 11 ps before ck's rise
at tt; the latch's write stack is slower than its shutting) and q1's setup at stage 1.
With stage 1 on ck4 itself (before c4d) q1's setup margin was 6.0 ps at ss (des8 block
deck, same day); the failure note 'Deserialiser at the slow corner' has the history.

Not in the deck: the lane's ck/ckb skew (ckb 2.6 ps late at tt, which moves q1 and
xret's closing by that much) and decisions on inputs larger than 50 mV, which come
earlier than tf (not measured here); the margins above are 25 ps or more.
