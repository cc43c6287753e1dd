# Offset bench: a relative run folder stops ngspice

- Seen: `bench/offset.py --work build/hand/off_ss` at ss by hand on 3004d3f (2026-12-21), as
  `make offset` calls it: ngspice stopped at once, "Could not find include file
  build/hand/off_ss/offset_ss/offset_g0/header.spice"; with an absolute folder the same bench
  ran (offset_trimmed_mv 9.75 over 30 seeds). Under signoff the folder is $SIGNOFF_DIR, which
  is absolute, so CI never met it.
- Cause: the decks name their header and netlist by the run folder's path, and ngspice
  resolves a relative .include against its own working folder (the run folder), not the
  bench's.
- Fix: the bench makes its run folder absolute before writing the decks.
