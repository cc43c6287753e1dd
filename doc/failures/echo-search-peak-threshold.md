# Echo search: a peak threshold on both trims

- Seen: a copy of the planned peak refinement in Python on EndModel (the logic bench's tt
  figures, 16 phases, from the RTL's LMS codes of the echo-phases case, by hand on 4ad77da,
  2026-12-20): with the threshold made by moving both trims of each slicer, tl and th, by the
  same d codes, the codes ended 2.0 to 4.2 mV above the model's own best peak (mean 3.2);
  with th alone, 0.3 to 2.0 mV (mean 1.0). Two other forms did worse: a coordinate search on
  the count of decisions beyond a threshold (each code +-1, the count over 128 decisions a
  side) ended 0.5 to 5.7 mV above, the count's noise deciding most moves; and the dead-zone
  LMS with a fixed step and no average wandered 2.5 to 5.5 mV above.
- Cause: tl moves the threshold at own bit 0 only (1.2 mV a code at tt) and th at both own
  levels (1.6 at own 0, 2.0 at own 1): both together put the low level's threshold 40 % above
  the high level's, so the refinement pushed down the high level's residual where the peak was
  the low level's. The slicer noise (1.75 mV rms at tt) makes a count at one threshold too
  noisy to rank two codes a step apart without hundreds of words.
- Fix: the threshold is th alone (the two levels within 20 % at tt, 10 % at ss); every
  decision beyond it counts for all eight codes at once (the LMS's sums, not a count per
  trial), the threshold follows the count, and the codes are the rounded mean of the last
  blocks. In the RTL (kd_echo_search, 4908ea5) the echo-phases case ends 0.2 to 1.8 mV above the
  model's best at the 16 phases (the logic bench by hand on the same figures, 2026-12-20).
