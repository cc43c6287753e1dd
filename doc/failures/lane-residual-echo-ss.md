# Lane: the residual echo at ss over the model's

- Seen: the clean-clone CI of a019155 (2026-12-20), the lane at ss, far end idle:
  residual_echo_mv 25.72 (row max 25) at the model's worst phase 5, where the model reads
  17.79; residual_amp_mv +2.43 against the model's -0.08 (one ec step 1.28 mV). tt 19.89
  (model 19.46), ff 11.97 (model 17.20). Attempts 1 and 2: 27.9 mV by hand on 9ee4d67, then
  25.7 mV in this CI after h1 and h2 were widened.
- Read by hand from that run's residual/wave.txt with its figures.json and codes.json
  (bench/lane.py residual_figs and the model's parts; a diagnostic, not a bench):

  | at the 127 decisions | ss | tt | ff |
  |---|---|---|---|
  | measured less model, mean at sa0's decisions (mV) | +8.41 | -4.38 | +0.65 |
  | the same at sa1's (mV) | -4.18 | +5.16 | +0.18 |
  | local rails' common mode less the bench's VDD/2 at sa0's decisions (mV) | -15.9 | +12.9 | +1.8 |
  | the same at sa1's (mV) | +13.9 | -14.7 | -1.6 |
  | peak with each slicer's mean offset taken out (mV; model) | 17.31 (17.79) | 19.10 (19.46) | |

  The whole 8 mV over the model at ss is the two slicers' offset from each other; under it
  the lane and the model agree to half a millivolt at the peak.
- Cause: the lane's local rails bounce together (common mode) against the bench's ground,
  which is the reference of the channels and the far end: 33.8 mV peak to peak at 8 GHz
  folded on ck8's period at ss (1.3 to 3.3 ns), while their difference moves 1.9 mV rms.
  vref is made of parts on the local rails only (the replica's legs, its far-end stand-in
  to the local mid-level, efir's slices) and follows that common mode whole; the line is
  half the driver and half the channel to the far end and follows it about half (at the
  decisions with no own edge near: line 0.35 and 0.50, vref 1.05 and 1.06 of the common
  mode at ss and tt). sa0 and sa1 decide half a ck8 period apart, so at ss and tt they sit
  near opposite extremes of the bounce, a 12.6 and 9.5 mV split; at ff they sit near its
  zero crossings. The bounce is the lane's own signal current into the channels returning
  through the stated supply network's shared package inductance (about 54 pH of common
  mode, 2.7 ohm at 8 GHz). Far-idle lane runs of 3.3 ns at ss by hand on the CI's codes,
  folded peak to peak of the common mode: 33.8 mV as built; 19.9 with the forwarded
  clock's channel taken off; 26.9 with the data channel taken off; 31.4 with the far
  clock held; 34.2 with ck8 referenced to the local vss (the bench's ideal ck8 is not it).
  The model does not see it: the echo deck runs on ideal supplies, and the supply deck,
  which does carry the bounce (its common mode 55.6, 73.8 and 86.8 mV peak to peak at ss,
  tt and ff, by hand on the branch resid (merged in 7ee49ab)), reports only the rails' difference (3.4, 4.7,
  7.5 mV), which the model takes as noise at a quarter.
- Not the cause: the static levels (the line's levels at steady own bits 503.2 and 158.1
  mV against the echo deck's DC 503.6 and 159.0; the local mid-level 331.6 against 332.5;
  over runs of four or more equal own bits the amplitude residual is -4.26 measured against
  -4.97 in the model, half an ec step). The phase: the lane decides 12.50 ps before the own
  edge's half-swing crossing against the model's 6.47 (own edge 2.1 ps late, decision 3.95
  ps early); the model at the realised instant reads 18.09 mV, 0.3 more. residual_amp_mv's
  2.5 mV: at phase 5 its 'steady' decisions lie on the next own edge (it has begun) and
  carry each slicer's offset; it is no ec error.
- Fix: none made. No on-die network gives vref the line's half share of the bounce: every
  die node moves with the rails, and tying vref to the line brings the far data into vref
  in the same proportion. What would: (1) the channels' and the far end's ground is the
  board's, behind the package plane and balls (100 pH): a die-to-die channel returns in the
  package plane, which is a question for the architecture's fixtures (section 3 and
  section 6), not a change to this row's bench (a diagnostic far-idle lane run at ss by
  hand, the CI's codes, with the channels' planes and the far end on the supply network's
  package plane node: residual echo 20.75 mV, slicer offsets +3.37 and +2.87 mV, the rails'
  common mode at the decisions -1.8 and +0.6 mV, 285 CPU s); (2) a return-balanced forwarded clock
  (complementary pair) would take out the largest periodic part; (3) the model should
  carry the rails' common mode at half into the residual and the noise, which would put
  its ss and tt residual over the row rather than under it. Added for the next runs: the
  lane's residual_offset_sa0_mv, residual_offset_sa1_mv, residual_rail_cm_sa0_mv and
  residual_rail_cm_sa1_mv, and the supply deck's supply_deck_cm_mv.
- Fix, after the design review R-15 (commits 4a80e7d and 99d58d1): the architecture now
  returns the traces in the package plane; the channels' reference, the far end and the
  supply deck's line stand-in sit on the supply network's plane node, and the model adds
  the rails' common mode left against the plane at the supply deck's measured share
  (1.28 mV at ss: 5.04 mV peak to peak x 0.510 / 2). The lane at ss by hand on 99d58d1
  (2026-12-20, bench/lane.py lane): residual echo 20.63 mV against the model's 19.08 at
  phase 5 (17.79 own parts + 1.28); slicer offsets from the model +3.32 and +2.95 mV (the
  split between them 0.37 mV, from 12.6); the rails' common mode at the decisions -3.83
  and -1.27 mV. The supply deck's supply_deck_cm_mv (against the board) is replaced by
  supply_cm_pp_mv and supply_cm_rms_mv (against the plane). What is left over the 15 mV
  target is the training's distance from the model's best codes (R-16; the model's best
  phase reads 13.72 mV) and the slicers' common +3.1 mV against the model.
