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
- Fix: not made in this round. The fault should hold the far data low where the lane's PRBS
  deck drives it (the lane deck's far-end source), not in the fixture the model is measured
  on; the product and the pulse deck's check stay as they are. Listed on signoff/pending
  (fault_far_end_low_release).
