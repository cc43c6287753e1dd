# Echo search: g3 starts at its range end at ff and fails at phase 12

- Seen: the lane's training at ff phase 12 (tests/logic/train_gaps.py on the lane's ff figures,
  by hand, 2026-12-21): end A reports echo_fail on g3 after 7 LMS blocks on 6f19d6c and with
  ee's frame judged again; A ends one-way transmit on 6f19d6c, and with the longer echo slot
  (3424 cycles) end B, whose search starts on other noise draws, fails on g3 the same way and
  both ends end idle. The model's best codes at that phase have g3 4.
- Cause: the model's starting code for g3 at ff is 7, its range end (model.fit.starting_codes
  on the lane's ff figures: ec 48, ee 0, h1..h4 -2 -6 5 -3, g2 1, g3 7). Early in the LMS, with
  the other codes still far off, g3's sum asks for more for 4 blocks in a row (echo_sat), and
  the range-end rule reads that as an echo beyond range.
- Fix (0791396, 2026-12-21): the range-end rule is judged where the LMS ends (its
  blocks run out or its codes rest), not on the way; a code still held at its range end with
  its sum keeping its sign there ends the search in echo_fail, as before. The lane's training
  at ff on the same figures (tests/logic/train_gaps.py, by hand): all 16 phases bidirectional,
  phase 12 g3 5 (13.78 mV against the model's best 13.34); the logic bench: 21 cases, no
  failure, the echo-beyond case's echo_fail kept.
