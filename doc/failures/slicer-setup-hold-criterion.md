# Slicer: a setup-and-hold window that was mostly clock-to-q

- Seen: the model's timing margin fell to 0.14 UI (blocks tt, the slicer's first window).
- Cause: a 10 % clock-to-q push-out criterion gave a 13 to 15 ps window; the stimulus' PWL times
  also went back by 2.5 ps between periods.
- Fix: the DR-1 criterion (a +-50 mV step counts as inside the window if the decision is wrong
  or later than a static 5 mV input's): about 6 ps at tt; the stimulus times mended. The window
  sits 1.4 to 7.5 ps after the clock's edge, so the model and the lane sample at its centre
  (the failure note 'Model and lane: sampling at the clock's edge, not where the slicer samples').
