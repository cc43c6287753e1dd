# lane

The assembly `cells/lane.sp` (the architecture, §1 Block diagram and §3 Blocks).

lane: one end of the kapok-duplex lane (the architecture, §1 Block diagram and
§3 Blocks). A parent: the benches .include it; its leaves are the listed cells
and the parents ser8, des8 and clk_tx.

Ports
  d0..d7        transmit word from the gearbox, captured on ck2tx (d0 sent first)
  pll pllb      the switch PLL's 8 GHz pair (a bench source behind 100 ohm a phase), into
                the lane's ck8_buf, which drives ck8 and ck8b to ser8, clk_tx and efir
  ck2tx         2 GHz word clock out of the serialiser (to the logic and to clk_tx's enable)
  idle          1: transmitter at mid-level (half the legs high, half low)
  fwden         forwarded clock on (kd_top's fwd_clk_en_o, any phase to ck2tx); 0: the clock
                wire at mid-level, from a word clock to the next
  ec0..ec5 ee0..ee2   echo-reference amplitude and edge codes
  h1_0..h4_4 g2_0..g3_3   echo FIR codes: data taps 1 to 4 (5 b sign-magnitude each),
                edge taps 2 and 3 (4 b sign-magnitude each)
  atl0..ath5 btl0..bth5   the two offset trims of slicers sa0 (ck) and sa1 (ckb):
                tl set with own bit 0 (inputs near VDD/4), th with own bit 1
  cal           1: the slicers' inputs shorted, for offset calibration
  c0..c5        clock-path delay code
  z0..z3 zb0..zb3    drv's impedance code and its complement (a static strap: drv, clk_tx
                and the replica's legs; the cell document 'drv')
  rd0..rd7 ck2rx      received word and its 2 GHz clock
  dpad ckopad ckipad  package side of the data, clock-out and clock-in bumps
  vdd vss       this lane's local rails

Wire loads (the architecture, §6 Benches), all x cscale: 1 fF on every net
between blocks, 5 fF on the summing node (vref) and on each slicer input
(x wlx, which the wireload bench sets to 2), 3 fF on each clock to the
slicers, 3 fF on ck8 and on ck8b (a 1 fF wire to each of ser8, clk_tx and
efir), 1 fF on fwden and on ck2tx's branch to clk_tx. Local nets inside the
cells carry their own 0.15 fF.

## The loads wlx scales (the wireload bench)

No analog block is drawn on ASAP7, so the specification's re-simulation of
the summing node and the slicer input pair with their wire loads doubled is
made by a factor wlx on those wires (the architecture, §6 Benches). The cells
carry none of them: replica, efir and slicer hold only their own 0.15 fF
local-net loads, and none of those sits on vref or on a slicer input. wlx
scales these, and nothing else:

| where | load | at wlx = 1 | net |
|---|---|---|---|
| cells/lane.sp | Cw_sum | 5 fF | vref, the summing node |
| cells/lane.sp | Cw_sa0n, Cw_sa1n | 5 fF each | vref, each slicer's inn wire |
| cells/lane.sp | Cw_sa0p, Cw_sa1p | 5 fF each | line, each slicer's inp wire |
| echo deck (bench/blocks/echo.py) | Cw_eh, Cw_el, Cw_t1..t4, Cw0..Cw7, Cw_vg*, Cw_vh* | 19 fF, of which 15 fF x wlx | every copy of vref: 5 fF summing node, 2 x 5 fF slicer wires, 4 fF of slicer gates |
| echo deck | Cwl | 15 fF, of which 10 fF x wlx | the line: 1 fF between blocks, 2 x 5 fF slicer wires, 4 fF of slicer gates |
| echo deck | Cwv (lags run) | 45 fF, of which 15 fF x wlx | vref's stand-in in the whole-efir run |
| pulse deck (bench/blocks/pulse.sp) | Cw_lineP, Cw_lineN | 11 fF, of which 10 fF x wlx | the line: 1 fF between blocks, 2 x 5 fF slicer wires |
| pulse deck | Cg_lineP, Cg_lineN | 4 fF | the line: the two slicers' input gates (the design review R-20) |

Each deck states its loads as the wlx = 1 value plus (wlx - 1) times the
scaled wires, with a deck parameter `.param wlx` (1 unless the bench sets
it): at wlx = 1 the decks are the same circuit as before they took it (the
echo and pulse decks at ss gave the same figures and the same waveform files
to the last digit, by hand on 2026-12-20). The other decks the model is made
from carry neither net with its wire: the slicer deck drives the slicer's
inputs from ideal sources, the clock-path deck holds the slicers' clocks
(3 fF, not scaled), and the supply deck has no receive side but a stated
current (its circuit for the common mode's shares carries the line's 15 fF and
vref's 19 fF at wlx = 1 only). They are the same deck at both factors, and the wireload bench runs
them once.

The wireload bench (`python3 bench/lane.py wireload`, at ss under signoff)
runs the lane's chain twice, each from its own figures: the model's decks at
wlx = 1 and those that take wlx again at wlx = 2, the model and the RTL's
training on each, then the transistor lane at wlx = 2 on the x2 codes (far
end idle for the residual echo, and PRBS7 both ways with the neighbours) and
at wlx = 1 on the x1 codes (PRBS7 both ways with the neighbours). It prints
the x2 lane's figures under the lane bench's names, the x1 chain's as x1_*,
and the change in margins, x2 less x1:

- vertical margin (vmargin_mv, x1_vmargin_mv, d_vmargin_mv): at the coded
  sampling instants, the least distance of line - vref from the slicers'
  trimmed zero threshold over the compared bits (the lowest one against the
  highest zero; negative where a bit lies on the wrong side);
- timing margin (tmargin_ps, x1_tmargin_ps, d_tmargin_ps): the coded
  instant's distance from the nearer edge of the eye's open span at zero,
  half the eye width less the eye centre's offset from the coded instant
  (0 for a closed eye).

Both are taken on the eye of both slicers' decisions, as eye_height_mv and
eye_width_ui are; the x1 lane has no far-idle run, so the residual echo and
the model comparison are the x2 lane's alone.

At ss (the wireload bench by hand, commit 2084ab0, 2026-12-20; each factor on
its own trained codes at its own worst phase, 5 at x2 and 8 at x1):

| | x1 | x2 | x2 - x1 |
|---|---|---|---|
| eye height (mV) | 194.4 | 176.6 | |
| eye width (UI) | 0.795 | 0.795 | |
| vertical margin (mV) | 79.3 | 68.8 | -10.5 |
| timing margin (ps) | 19.4 | 21.6 | +2.2 |
| residual echo (mV) | (model 15.7) | 33.4 (model 33.2) | |
| errors both ways | 0 | 0 | |

At x2 the logic's echo training then ran out of range (h1 at -15 at every phase,
idle at 6 of 16): the failure note 'Wireload: at ss the reference's edge lags
the line's at every edge code'. With the echo FIR's h1 and h2 widened (that note's
mend) the wireload bench of the clean-clone CI of 7ee49ab (2026-12-20) reads, at ss:

| | x1 | x2 | x2 - x1 |
|---|---|---|---|
| eye height (mV) | 166.2 | 158.6 | |
| eye width (UI) | 0.831 | 0.877 | |
| vertical margin (mV) | 66.3 | 57.7 | -8.6 |
| timing margin (ps) | 23.4 | 24.4 | +1.0 |
| residual echo (mV) | | 27.5 (model 16.6) | |
| training, end A; end B (1 bidirectional) | 1; 1 | 1; 1 | |
| errors both ways | 0 | 0 | |


## Eye width at the calibrated threshold and the decision instants (R-17, R-20)

The lane bench reads the eye's height at the best shift and its width at each decision's
calibrated threshold: the threshold of the slicer that decided, at the trims the RTL left, at
the level its inputs sat at (vref above the local rails' middle: own bit 1), from the model's
slicer figures of the same run (model.slicer.Slicers); eye_width_zero_ui keeps the width at
zero. The model's agreement eye is read at the same thresholds. From the far-idle run, whose
decisions sit near the threshold, each slicer's realised decision instant after its clock's
crossing (the shift of line - vref, one free threshold a level, that reproduces its
decisions with the widest gap) is printed beside the model's, the slicer deck's aperture
centre. At ss (the lane by hand on the design of 358177f, 2026-12-20; phase 5, codes dly 16,
sa0 29/31, sa1 25/36):

| figure | ss |
|---|---|
| eye width at the calibrated thresholds / at zero (UI) | 0.8312 / 0.8315 |
| largest calibrated threshold (mV) | 1.22 |
| sampling offset, sa0 / sa1 (ps; row: the worse, 3) | 2.59 / 2.25 |
| decision instant: model / sa0 / sa1 (ps after ck, ckb) | 6.86 / 3.50 / 7.75 |
| model eye error / margin error (%) | 7.79 / 9.63 |

sa1's instant is the same run's waves read again with the search held to -10 to 20 ps after
the clock; the run itself, searching to 30 ps, printed 28 ps, a second separating shift.
sa0's decisions at 3.5 ps leave one miss (no shift reproduces all of them), sa1's one.
