# Lane: the operating point failed with the far end's data held low

- Seen: the planted fault tests/cases/faults/far_end_low.patch in the first full `signoff run`
  (clean clone, 2026-12-19 21:32): the lane's first run stopped at the operating point
  ("Transient op failed, timestep too small", after failed gmin and source stepping, singular
  matrix at the delay line's capacitor plates), so the fault gave a crash, not a caught error.
  The same run's lane bench would then also have read own bits against VDD/2, which a far end
  at 0 V moves the line away from.
- Cause: the delay line's switched-off capacitor plates float on capacitors and an off device;
  the operating point found its way only with the far end at mid-level. The bench's own-bit
  reads assumed the far end idles at VDD/2.
- Fix: every lane deck carries 1 Gohm from each node to ground (`.option rshunt=1e9`, under a
  nanoampere a node); own bits and transitions are read against the line's own mid-level; a
  closed eye prints no sampling offset. The fault in the behavioural lane then gives 63 errors
  and no crash. ngspice's "singular matrix" warnings during stepping no longer fail a run by
  themselves; an analysis that does not recover still does (it prints an error).
