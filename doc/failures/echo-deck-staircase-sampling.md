# Echo deck: staircase sampled inside the next step

- Seen: dv at code 0 read 0.1 mV where the circuit gives none (echo deck, tt).
- Cause: the staircase was sampled 2 ps before each level boundary, already inside the next
  code's ramp.
- Fix: sampled 6 ps before the boundary.
