# Blocks bench: 534 CPU s at tt against 5 minutes

- Seen: the first lane's block decks took 534 CPU s at tt (clock path 264, ser8 110, slicer
  90, des8 56), with four more decks to come for the model (echo, pulse, supply; 2026-12-20).
- Cause: the clock path ran one 760 ps transient for each of its 64 codes at 0.5 ps steps;
  ser8's four copies ran at 2 ps steps.
- Fix: the clock path walks all 64 codes in one transient, 500 ps a code, at most 2 ps steps
  (range 84.8 against 85.2 ps, largest step 1.54 against 1.44 ps, CPU 82 s, then 55 s);
  ser8's deck tried at most 4 ps steps (the same words at tt, 70 s), but at ff that run
  stopped with "timestep too small" at 403 ps (node xs0.xd4.kan), so it stays at 2 ps.
