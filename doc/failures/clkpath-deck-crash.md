# Clock-path deck: ngspice crashed with the package trace in its 64-code loop

- Seen: `bench/blocks/clkpath.sp` with the lane's own clock wire (far source, bench/channel.sp,
  pad) in place of its RC stand-in, run inside the lane bench at tt: ngspice 45 ended with
  "malloc(): mismatching next->prev_size" after repeated operating points, no figures.
- Cause: not found; it came with the trace's ideal T lines in a deck that runs 64 transients
  with `alter` and `destroy all` between them.
- Fix: the deck keeps its RC stand-in (delays measured from this end's pad), and the lane
  bench's `arrival` deck measures the far end's launch to this end's clock pad and to the line
  through the real trace, once; the delay-code rule adds the two (bench/lane.py choose_code).
