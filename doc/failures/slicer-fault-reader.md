# Slicer reader: the planted fault crashed the reader

- Seen: the slicer deck's reader stopped on the planted latch fault (a patched copy, tt).
- Cause: the lane seed's mismatch literals depend on fin counts, and the reader's staleness
  check tripped when the fault changed two of them.
- Fix: only those values may differ, and the reader lists them (lane_seed_values_stale) rather
  than failing.
