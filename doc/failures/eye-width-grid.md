# Lane: the eye's width quantised by its 0.5 ps search grid

- Seen: with the lane deck's cheaper sources (the failure note 'Lane: three CPU seconds a
  simulated bit, against the plan's one', its third look) the eye width at tt went from
  0.760 to 0.752 UI and the model's margin error from 17.8 % to 20.2 %, over its 20 % row,
  while the waveforms agreed with a 0.5 ps reference run to a fraction of a millivolt (lane
  bench at tt by hand on the cost branch, 2026-12-20).
- Cause: eye() took the width as the distance between the first and last open shifts of a
  0.5 ps grid, so the width moved in steps of 0.008 UI (and the centre in 0.25 ps steps).
  Interpolated at the zero crossings, the three runs' widths were 0.7653, 0.7642 and 0.7648 UI:
  one grid step, not the waveforms, had moved the row.
- Fix: each edge of the open span is where the smaller of the worst one and minus the worst
  zero crosses zero, interpolated linearly between the last open and the first closed shift;
  the sampling offset's centre comes from the same edges. In the clean-clone CI of 1fec32e
  (2026-12-20) the lane at tt, on the codes the logic found there, gave 0.753 UI and a margin
  error of 19.97 %: met, by 0.03 %.
