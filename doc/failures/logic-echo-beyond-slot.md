# Logic bench: the echo-beyond case's slot ran out with the peak refinement

- Seen: after the peak refinement was added to kd_echo_search, the logic bench missed one case
  (echo_beyond: both ends idle, B's time-out at step 5, the echo search; by hand, 2026-12-20).
- Cause: the case sets its own echo slot (t_echo 1792 cycles) to hold the other end's whole
  search with 40 LMS blocks; the refinement's 48 blocks of 33 cycles did not fit.
- Fix: the case's slot is 3616 cycles (1792, the refinement's 1584, the lag search's 222 more
  at 4 words a lag, and a guard; the failure note 'Echo search: the lag search at two words a
  lag'), the bench's own slot 3040; A still ends in echo_fail and both ends one-way in the
  good direction.
