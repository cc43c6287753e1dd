# Echo deck: slow operating points of the latch circuits

- Seen: ser8's final stage, efir and the reference path took 1,200 to 2,300 Newton iterations
  to their operating point, 35 CPU s (tt, the echo deck's first runs).
- Cause: latches with no defined state.
- Fix: .ic on every latch's storage node and source stepping: 180 to 300 iterations. Source
  stepping alone failed for the replica's DC fixture and for the line's own-1 operating point
  at ff ("trouble with node xmo.ap"), which keep gmin stepping.
