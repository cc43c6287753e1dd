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
- Fix: not made in this work (the echo search's gap was). What is left: the range-end rule
  counted only once ec and the other codes have moved off their start codes (after the first
  quiet LMS blocks), or a start code kept one step inside its range; either must keep the
  echo-beyond-range case's echo_fail.
