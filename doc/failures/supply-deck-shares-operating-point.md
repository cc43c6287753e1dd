# Supply deck: the common-mode shares circuit took 7 CPU s to its operating point

- Seen: the supply deck's second circuit (the line and vref at own 1 and own 0 on rails that
  move together against the package plane, for the shares of the rails' common mode, the
  design review R-15) took 6.7 CPU s for its operating point and 8.8 for the analysis, where
  the deck's whole 4 ns transient takes about 25 (ss, by hand, 2026-12-20).
- Cause: ngspice's plain Newton run, then dynamic and true gmin stepping, all failed on the
  two drivers and two replicas from 0 V before source stepping found the point.
- Fix: that circuit goes straight to source stepping with KLU (`.option gminsteps=0 klu
  noopiter`, as the echo deck's staircases do): 0.24 CPU s, the same shares to 1e-6.
