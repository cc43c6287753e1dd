# Echo search: synthesis took minutes with two masks a regressor

- Seen: the logic bench's synthesis check (yosys read_slang, synth -top kd_top) ran more than
  6 minutes in abc on the first peak refinement (by hand, 2026-12-20), where the whole bench
  had taken 3.6 minutes of wall time before.
- Cause: each regressor was summed over the decisions counted +1 and again over those counted
  -1, each a difference of two 16-bit popcounts: four popcounts for each of the ten
  regressors instead of one or two.
- Fix: one mask of the decisions that count and their own decisions as signs: a level
  regressor is the mask's count less twice the disagreements (one popcount and one shared),
  an edge regressor the mask's transitions less twice their disagreements (two), as before
  the refinement; the LMS's mask is all ones, so its sums are unchanged. Synthesis then takes
  22 s (16667 cells, no latch).
