# Echo search: the RTL's codes drift once the rails' common mode is in sigma_A

- Seen: the lane by hand on 3cea83f (2026-12-20), traces on the package plane, the model's
  sigma_A carrying the rails' common mode (0.511 x 1.21 mV rms at tt). tt, phase 6: h2 -15,
  h3 -6, h4 -13, model 39.4 mV (best phase 13.0), lane 56.3 mV (eye 171.8 mV, no errors).
  ff, phase 6 (on 83c92a9): ec 51, ee 0, lane 23.93 mV against the model's 18.53, amplitude
  residual 4.20 mV against 0.24 (ec step 1.82); the CI of 7ee49ab read 11.96 with ec 45.
- Trained again at tt phase 6 (tests/logic/train.py, seed 1) on that run's figures with only
  the common mode's rms changed: 0, 0.3, 0.6 mV give h2 -9, h3 4, h4 -4; 0.9, 1.21, 1.5, 2.0
  mV give h2 -15, h4 -12 to -15, mode 1 (no echo_fail): a cliff, not a trend.
- The logic bench on tests/cases/model/figures_tt.json.gz written again at 99d58d1: 2
  failures (echo_phases phase 1 ends worse than its start, 15.6 -> 17.3 mV; good:
  echo_loop_b not bracketed); with the common mode set to 0 in a copy, 2 (echo_phases
  phase 1; echo_away); on the figures of the design before (4ad77da) none.
- Cause: the echo search's convergence (the design review R-16), not the common mode's size:
  the model's term is measured and is not taken out to pass.
- Fix: none in this change; the echo search that converges to the peak (R-16) is the fix,
  and tt phase 6 with 0.9 to 2 mV rms is a case for it.
