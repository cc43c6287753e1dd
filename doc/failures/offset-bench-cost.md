# Offset bench: 436 CPU s at tt against 5 minutes

- Seen: bench offset took 436 CPU s at tt with 2 ngspice groups (ad77906, 2026-12-20), 385
  at ss and 377 at ff (the same commit, 2026-12-20), against 5 CPU minutes a corner.
- Cause: 59.2 clock periods a seed (one with no decision, 24 SAR steps, 16.2 trimmed and 18
  untrimmed bisection steps), each 125 ps at the 2 ps maximum step: 77 time points and about
  260 Newton iterations a period, 80 % of the CPU in the BSIM-CMG model (seed 1, tt). The
  maximum step sets every step; the truncation error never does.
- What stays: the step and the decisions up to the trimmed offsets. From 2 to 3 ps a
  threshold moves by 0.04 to 0.21 mV (seed 1, tt). In the 30 seeds at tt, 3 ps left 55 of
  the 90 trimmed offsets outside their 0.5 mV bin and changed 11 seeds' codes (226.6 CPU s).
  At 4 and 5 ps the run stops with "timestep too small" in the first period. The decision one
  period back moves a threshold by 0.02 to 0.05 mV, and the one two periods back by less
  than 0.0003 mV (seed 1, tt). Any change to that chain therefore risks a bin. What can change
  is what comes after it.
- Fix: the first rising edge of ck is the first SAR decision, so the period with no decision
  is gone and the first SAR step (code 32) follows the operating point. The untrimmed search
  uses 4 mV bins in +-16 mV (+-64 mV at an edge) where it used 2 mV bins in +-64 mV, and the
  run keeps only q. That takes 51.2 periods a seed at tt, down from 59.2. Runs on the
  cost-offset branch (2026-12-20): 286.0 CPU s at tt, 294.4 at ss and 281.5 at ff. Side by side
  with the unchanged bench, one group each at tt, the CPU went from 374.6 to 308.6 s. Every
  seed's codes, trimmed offsets and cal_fail match the unchanged bench at all three corners.
  The untrimmed worst is now 34 mV at each corner (4 mV bins), where it was 33 mV (2 mV bins).
- Open: under 250 CPU s is not reached with the figures unchanged. The unchanged deck of seed 1
  took 10.2 to 16.4 CPU s within one day on the shared machine. The 2 ps step has its own error:
  from 2 to 1 ps a threshold moves by 0.07 to 0.22 mV (seed 1, tt), close to the figures'
  0.25 mV resolution.
