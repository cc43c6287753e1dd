# Echo search: at tt the RTL's codes drift to the data taps' range ends with the rails' noise

- Seen: the lane at tt by hand on 3cea83f (2026-12-20), the traces on the package plane and
  the model's sigma_A carrying the rails' common mode (0.511 x 1.21 mV rms): the RTL trained
  bidirectional at every phase, but at phase 6 it left h2 -15, h3 -6, h4 -13, where the
  model reads 39.4 mV (its best phase 13.0) and the lane 56.3 mV (eye 171.8 mV, no errors).
- Trained again on that run's figures at phase 6 (tests/logic/train.py, seed 1) with only the
  common mode's rms changed: 0, 0.3 and 0.6 mV give h2 -9, h3 4, h4 -4; 0.9, 1.21, 1.5 and 2.0
  mV give h2 -15 and h4 -12 to -15. A cliff, not a trend: the sign-sign search is carried off
  by a quarter of a millivolt more noise at the decisions, and ends on range ends without
  echo_fail.
- The logic bench on tests/cases/model/figures_tt.json.gz written again at 99d58d1: 2 failures
  (echo_phases phase 1 ends worse than its start, 15.6 -> 17.3 mV; good: echo_loop_b not
  bracketed); with the common mode set to 0 in a copy, 2 failures as well (echo_phases
  phase 1; echo_away); on the figures of the design before (4ad77da) none.
- Cause: the echo search's convergence (the design review R-16), not the common mode's
  size: the model's term is a measured one and is not taken out to pass.
- Fix: none in this change; the echo search that converges to the peak (R-16) is the fix,
  and this run (phase 6 at tt, rms 0.9 to 2 mV) is a case for it.
