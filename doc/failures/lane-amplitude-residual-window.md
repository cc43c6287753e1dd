# Lane: the amplitude residual read on the next own edge

- Seen: the clean-clone CI of 2bb9847 (2026-12-21): residual_amp_mv 0.55 / 3.93 / 0.10 mV
  against the model's -1.01 / 0.94 / -1.70 at tt / ss / ff, 1.1 / 2.8 / 1.1 ec steps apart
  (the design review R-12 asks one); 10.81 against 1.23 mV with the wire loads doubled at ss.
- Cause: the lane called a decision steady when the bit before it was the same, and ran at
  the training's worst phase, 10 to 17 ps before the next own edge's half-swing crossing,
  where that edge has begun. At ss (phase 4, the far-idle wave of a rerun on e32b942, read
  by hand) line - vref there moves about 10 mV a ps: on the 32 decisions whose next bit
  differs the lane reads +10.72 mV against the model's +4.19, on the 31 whose next bit is
  the same -3.05 against -2.40. Matched in time to the model's parts on the first 32, the
  lane's line sits at the model's 0.8 ps before its instant (the decision 1.07 ps early of
  the target), its reference at the model's own instant: the reference's edge leads the line's
  by about 0.8 ps more in the lane than in the echo deck. The old figure was half edge timing.
- Fix: steady means no own edge's half-swing crossing within a UI either side of the
  decision (the bit before, the bit on the line and the next one alike);
  residual_amp_edge_mv prints the other half-difference beside the model's. Lane at ss, by
  hand on e685ff2: -3.05 against -2.40 mV, 0.6 of a step (1.07 mV). The reference's lead
  at the edges stays open: it is the residual echo's, not the amplitude's.
