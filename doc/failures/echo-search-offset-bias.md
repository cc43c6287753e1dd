# Echo search: an offset between line and reference biased the amplitude search

- Seen: the first transistor lane at tt (`python3 bench/lane.py lane` by hand, 2026-12-19, before the balanced statistic): the ec search rose to
  code 60 of 63 while the steady samples showed the amplitude matched near code 53; in the
  trial at ec 60 all 6 steady ones and 15 steady zeros were decided 0.
- Cause: the sign-sign statistic summed over the trial's 32 decisions, with 15 steady zeros
  and 6 steady ones in the window: a line-minus-reference offset of about −7 mV (not trimmed:
  offset calibration is not built yet) made every zero agree and every one disagree, and the
  unequal counts turned that into a steady "amplitude too small".
- Fix: the statistic is the difference of the mean signs on steady ones and steady zeros (and on
  rising and falling transitions for ee), and each trial's PRBS7 starts at the phase that
  balances those groups within its window; an offset then moves both groups alike.
