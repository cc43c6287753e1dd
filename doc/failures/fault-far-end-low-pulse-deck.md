# Fault far_end_low: the held-low far end stops the pulse deck before the lane counts errors

- Seen: the release run (signoff run signoff/lane.toml --release on a clean clone of 77f8cd0,
  2026-12-21 08:40 to 09:37 UTC): the release-only planted fault far_end_low was not caught.
  With the patch the lane bench exits 1 with kd_blocks_pulse.PulseError "the step response
  never crosses it", so prbs_errors_typical gets no value instead of failing on errors.
- Cause: the patch holds the far end's data low in bench/far_end.sp. The blocks' pulse deck
  (the far-end pulse response the model is made from) uses the same far end, so it sees no
  step and stops, ahead of the lane's PRBS run. It was caught in the clean-clone CI of
  90c7172, before the far end's parts moved onto the package plane and the pulse deck took
  the shared far end.
- Fix: the patch moved out of the fixture (commit after 7bd5493): it now gives the lane
  deck's far-end data source (bench/lane.py, lane_deck) its low level as its high one, so
  the far end holds its data low after its start at mid-level, in the lane's PRBS run only;
  bench/far_end.sp and the pulse deck, which the model is made from, are as they are. The
  product is unchanged.
- Checked by hand: the patch applied to a copy of the project at 7bd5493 and its lane bench
  at tt (`signoff sim signoff/lane.toml lane --corner tt` on four cores, 2026-12-21 12:04 to
  12:18 UTC): prbs_errors_typical and prbs_errors missed with 63 errors, eye height
  -22.3 mV, eye width 0 UI; the training and the residual run were as without the patch
  (echo_gap 1.49 mV, the same codes at phase 3). A release run was not made again.
