# clk_tx

The cell `cells/tx/clk_tx.sp` (the architecture, §3 Blocks). Ports, in order: `ck ckb ck2 en z0 z1 z2 z3 zb0 zb1 zb2 zb3 pad vdd vss`.

clk_tx: the forwarded-clock launcher (the architecture, §2 Signalling and §3 Blocks; the design
review DR-9). The 8 GHz clock leaves through copies of the data path's last stages: an inverter
pair in place of ser8's last mux2 (cd = not ckb, cdb = not ck, as ser8 makes dout and doutb),
then a predrv and a drv to the pad. While the enable en (kd_top's fwd_clk_en_o) is low a
gate holds cd low and the predrv's idle holds the pad at mid-level, so the wire makes no edge.
A parent: .included by
the benches, not a listed cell. The clock wire is source-terminated here (the drv's 50 ohm)
and ends unterminated in the far pad, so in the lane this launcher draws no DC current
through the line.

## The enable

en comes from a core-clock register with any phase to the word clock ck2 (ser8's ck2tx).
It is taken on ck2's fall by a flip-flop of two latches (Xe1, Xe2) and again on ck2's rise
by a second (Xe3, Xe4), which gives the first 250 ps to settle. e4 then moves 54 to 103 ps
after a ck8 rise (ff to ss in the lane), whenever the first settled, and goes into ck8's
domain through Xe5 and Xe6, clocked by a copy of ck8 about 17 ps late at ss (lk, lkb:
Xe5 closes that much after the rise), and Xe7 on ck8 itself. e7 is the gate: gb = not e7
shuts the header Ngp and turns Ngn on while ck8 is low, so cd stays low from the end of a
whole pulse and starts again with a whole one. Every step after the second flip-flop is
fixed to ck8, so the wire stops and restarts at the same ck8 phase of the word: a pause
leaves out whole word clocks (four ck8 cycles each), and the far end's word clock stays
on its words. The wire restarts about 50 ps before the second ck2 fall after the enable is
taken.

The idle follows the gate: idle = not (e6 or e7d), where e7d is e7 through six slow
inverters. At the stop it rises 39 to 71 ps after the ck8 fall that shut the gate (ff to
ss), once the pad's last fall is under way, and lifts the pad from low to mid-level; cd is
held low, so nothing races it. At the restart it falls with e6, half a period before the
gate opens, and the pad goes from mid-level to low before the first whole rise.

The last state matters at the far end. clk_rx's mid-level follows the clock's average at
the far pad, which lies 8 to 31 mV above the pad's mid-level (ff to ss; the clock leaves
with 51 to 55 % duty), and the last low half-period pulls it part of the way back. With
the far receiver low through the pause and the pad at mid-level under its mid-level, the
input stays on the side that keeps it low: -16.5 mV at ss in the lane (a rerun by hand of
the lane bench's far-idle deck, 2026-12-22), against a rising threshold of +15 mV. A pause
that began from a high half-period would bring it to the falling threshold (-22 mV) at ss.

ck8 carries one latch and two 1-fin inverters more, 5 gate fins a phase (bench/ck8_load.sp).
The header and Ncp (5 fins) give the pull-up of the 4-fin inverter before it: the clk_tx
deck reads -2.07 / -1.21 / -2.23 ps (data less clock, at the impedance codes 6 / 13 / 1, by
hand, 2026-12-22), against -2.05 / -1.20 / -2.17 ps before the gate (below). The first rise
after a pause comes about 7 ps late at ss, while cg recharges.

Figures of the gate (the clk_tx block deck's circuit by hand, with a clk_rx copy at the far
clock pad, the enable stepped behind 100 ohm and a pause 4 ns in; 2026-12-22, tt / ss / ff):
gb moves 19 to 22 / 27 to 30 / 15 to 18 ps after ck8's fall, 40 / 32 / 45 ps before the next
rise; the idle rises 51 / 71 / 39 ps after the fall that shut the gate and falls 28 / 38 /
22 ps after the rise before it opens; every pause left out 8 cycles, and with the enable
stepped 12 to 17 ps before ck2's mid-crossing, where the first flip-flop settles late, 4 or
8. The lane bench reads the pause at every corner (project rows fwd_clock_still,
fwd_clock_pause_seen, fwd_clock_pause_whole_words, fwd_clock_restart, and the receiver's
input in the pause, fwd_pause_input_mv); the failure note 'Forwarded clock: no enable, so
the bring-up never reaches bidirectional mode' has the attempts before.

Alignment is set where the row reads it, at the far pads. The unterminated clock wire carries
its own reflections: the open far pad sends each edge back, the 150 fF near pad returns part of
it, and with a round trip (130 ps) close to the clock period the sum puts the clock's mid-
crossings later than a terminated wire would, at both pads: with the data path's own stages as
the first stage (ser8's mux2), the far clock came 4.7 / 5.0 / 4.1 ps after the data on average
at tt / ss / ff, against +0.4 / +0.8 / +0.3 ps (data later) into matched 50 ohm loads. The
first stage is therefore an inverter (4 / 3 fins; first 5 / 4, see below) instead of a mux2: about 5 ps ahead of the
data's mux2 at tt, and, being a gate delay, more at ss and less at ff, as the wire's lag is
(5.1 / 5.8 / 4.4 ps).

Matched loads. In the lane ser8's dout and doutb each drive two pre-drivers, the line's and the
echo reference's (the lane cell); a second predrv (Xpe, idle low, its outputs on their wires
only) gives cd and cdb the same load (without it the clock left about 1.7 ps earlier at tt, on
the earlier cells). Its outputs drive the replica in the lane and nothing here: 30 fF on them
moved the clock by under 0.01 ps. The line also carries the two slicers' input wires (5 fF
each), and the clock pad carries the same 10 fF (Cw_rx).

What a copy cannot follow, and the data path was made to hold instead: the clock toggles every
bit and its rising pad edges come from rising clock edges only, while a data edge may follow a
run of equal bits and a data rise may leave at a falling clock edge. So mux2 keeps no charge
from earlier bits (its transmission gates), and predrv settles drv's gates within a bit and has
its pad rise delay within 1 ps of its fall delay (28 / 22 fins); see those cells' notes.

Figures (the clk_tx block deck: ser8 sending three words, twelve transitions, and this
launcher, each through the lane's pad and wire to the far end's pads, read as the lane bench
reads tx_skew_ps; by hand, branch txskew (merged in 5e16c18), 2026-12-20): mean skew +0.27 / +1.50 / +0.06 ps at
tt / ss / ff (data later), single edges -4.5 to +4.6, -3.3 to +6.1, -4.6 to +4.3 ps; launcher
power 1838 / 1462 / 2308 uW. The lane at tt (by hand, branch txskew, 2026-12-20) read
tx_skew_ps 0.27 ps (1.41 in the clean-clone CI of 1fec32e). The earlier mux2, predrv and clk_tx
on the same deck: -1.69 / -0.93 / -1.62 ps, single edges -8.3 to +3.5, -8.3 to +5.6, -7.8 to
+3.1 ps, 1757 / 1389 / 2219 uW.

With the impedance code z (the design review R-6) clk_tx's drv takes the lane's z and zb
straps, the data drv's code: the clock wire is source-terminated by the same 50 ohm at every
corner. The skews above were measured before z was merged; the blocks bench's clk_tx deck
reads them again at the corner's code (clk_tx_skew_ps, the project's row tx_clock_skew_corners).

The first stage's size was set on the lane (the failure note 'Forwarded clock: 3.1 ps early at
ss in the lane'): with 5 / 4 fins the clean-clone CI of a019155 (2026-12-20) read tx_skew_ps
0.87 / 3.14 / 0.08 ps at tt / ss / ff in the lane, over the 3 ps row at ss, where the clk_tx
deck had read 0.63 / 2.61 / 0.18 ps (the deck reads about 0.25 to 0.5 ps under the lane). With
4 / 3 fins the deck reads 1.61 / 0.44 / 1.91 ps (clock late at tt and ff, early at ss; by
hand, 2026-12-20).

With ck8_buf between the switch PLL and the transmit blocks (the design review R-18) the deck
reads -2.05 / -1.20 / -2.17 ps (data less clock, the clock late at every corner; the blocks
bench by hand on commit 0e5fef1, 2026-12-20): ck8_buf's edges (11 ps 10-90 % at tt, where the
ideal source had 8) delay ser8's final mux2 more than clk_tx's first inverter. The first
stage was left at 4 / 3 fins: every corner is within the 3 ps row, and the lane is the judge
(doc/cells/ck8_buf.md). With the gate its pull-up is Ncp's 5 fins behind the header, the
same strength (The enable, above).
