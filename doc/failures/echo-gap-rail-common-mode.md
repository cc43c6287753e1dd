# Echo gap: the model's best peak left out the rails' common mode

- Seen: tests/logic/train_gaps.py on the lane's tt, ss and ff figures (the RTL of 6f19d6c, by
  hand, 2026-12-21) read echo_gap_mv 5.59 / 3.97 / 4.68 at the worst phases 3 / 3 / 1, as the
  lane did on 7949e56; the noise-free search of the model's tables from the RTL's own codes
  (model.peak.minimax) ended 1.56 to 1.95 mV above best_peak at tt at every phase, about the
  common mode at tt (1.74 mV), never near zero.
- Cause: model.echo.residual_mv adds the rails' common mode at the slicer input (1.74 / 1.19 /
  2.30 mV at tt / ss / ff) to the peak since 4a80e7d; model.peak.best_peak returned the tables'
  least peak without it. The lane and train_gaps.py subtract the second from the first, so the
  gap carried the common mode, which no code can move. The model's test compared the two on
  the synthetic figures, which have no common mode.
- Fix: best_peak returns its peak on residual_mv's basis (the common mode added; the codes it
  finds are unchanged); a test with 2 mV of common mode. The same trainings then read
  3.85 / 2.78 / 2.37 mV at the same phases (train_gaps.py on them, 2026-12-21).
