# Echo deck: the copy runs stop on a collapsed time step at ff_passives_slow

- Seen: crossed corners, first look (bench/crossed.py at be3173a, 2026-12-20): at
  ff_passives_slow (ff, 0.735 V, 0 C, R × 1.15, C × 1.10) both copy runs of the echo deck (vref
  per ee code and the edge taps; the data taps) abort at 453.5 ps: 'Timestep too small ...
  trouble with node xr_vr1.yq1p' and 'xr_vh13.yq1p', a replica switch node; the blocks bench
  then fails. The same runs finish at tt, ss and ff (the clean-clone CI of 90c7172) and at
  the other three crossings.
- Cause: the trapezoidal step collapses at one instant in both circuits; without noopiter
  the data-tap run fails at the same instant on a mux2 node (xm_vh2.ap), so it is the
  integration at that instant, not one device.
- Fix (proposed, not made; the replica is under redesign for its impedance code): the
  data-tap run alone finishes with method=gear or with a 2 ps maximum step (1.7 mV apart at
  most); with method=gear in both copy runs the whole deck finishes at ff_passives_slow and
  the model gives 0.408 UI. Gear changes the echo figures at every corner: judge it against
  tt, ss and ff before taking it.
