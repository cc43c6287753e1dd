# Echo search: the peak refinement's end point lies 2.7 to 4.6 mV above the best

- Seen: a Python copy of kd_echo_search from ec's stage on (the RTL's frames as the lane's
  training found them on 7949e56, EndModel on the lane's tt, ss and ff figures, 16 phases,
  three noise seeds, by hand, 2026-12-21) ends at the worst phase 4.55 / 3.37 / 2.67 mV above
  the model's best (the rails' common mode left out of both), as the RTL did. Settings did not
  close it: elo 1, ehi 4: 4.46 / 3.60 / 3.31; elo 0, ehi 2: 4.82 / 3.75 / 2.85; blocks of 32
  words, elo 2, ehi 8: 4.77 at tt; 96 blocks, the last 32 averaged: 4.64 / 3.00 / 2.93. A
  coordinate search after it on the count beyond a fixed threshold (each code +-1, the best
  move kept while the count falls; ee's frame judged at the LMS's codes) read 2.84 / 3.55 /
  3.70 with 32 words a trial and 3 rounds, 1.91 / 3.52 / 3.41 with 64 words and 6 rounds
  (6000 words and more, twice the slot).
- Cause: not the noise alone. With the decision noise cut from 1.8 to 2.1 mV rms to 0.3 mV the
  copy still ends 3.1 mV above at ss and ff: the refinement's rest point is where the signed
  +-1 regressors of the decisions beyond +-T balance, which is not where the peak is least.
  A code's true effect at a decision depends on several own bits (the replica's wave, each
  tap's shape), not on the one regressor, and at the best peak eight or more own patterns
  stand within 1 mV of it. With the noise back, patterns within 2 mV of T count almost alike.
- Fix: not found in this work. ee's frame judged at the LMS's codes (the note 'Echo search:
  ee's frame judged at the start codes') is kept; what is left: a step from the measured
  effect of each code on the decisions beyond T (each code moved in turn, not its regressor).
