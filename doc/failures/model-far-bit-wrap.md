# Model: the centred sampling instant booked to the next far bit

- Seen: crossed corners, first look (bench/crossed.py at be3173a, 2026-12-20): model_tmargin_ui
  0 and model_eye_height_mv −318.8 / −352.1 mV at fast_hot_low and ss_passives_fast, while the
  delay code sat 0.17 / 1.27 ps from the eye centre and the best eye was 151 / 177 mV.
- Cause: model.far.sampling_instant_ps moves the clock instant into [onset, onset + UI) of
  the far pulse (its 1 % onset), but the pulse's peak comes 62.0 to 63.0 ps after that onset
  at every corner, so the centred instant sits on the edge of that window: 1.17 ps inside it
  at tt (tests/cases/model/figures_tt.json.gz), 1.12 ps beyond it at ss_passives_fast and
  0.02 ps beyond at fast_hot_low. Beyond it the decision is booked to the bit that has only
  begun (a 2 mV cursor), and its main cursor becomes a post-cursor of the next.
- Fix (made; model.far.sampling_instant_ps): the instant is booked within half a UI of the
  pulse's peak, t_pk − UI/2 ≤ t_s < t_pk + UI/2, so the centred instant lies in the middle of
  its window. Run by hand on the runs' own figures.json (the model alone): the instants at tt
  (tests/cases/model/figures_tt.json.gz), at ss and ff (the lane runs by hand of 89ab22c,
  2026-12-20), at slow_cold and at ff_passives_slow (its echo deck rerun with gear by hand) are
  unchanged to the digit, with the same figures; at fast_hot_low and ss_passives_fast the
  instant moves by one UI onto the peak and model_tmargin_ui is 0.269 and 0.238 UI (eye
  152.6 and 177.0 mV). Unit tests (tests/model/test_far.py, FarBitBooking) hold an instant
  just past onset + UI at the peak, one just before it unmoved, the window's two edges, and
  the coded instant at tt where the onset put it. With the delay code's later mend (the
  failure note 'Lane: the sampling instant early at ss') the two give 0.269 and 0.294 UI. To
  be confirmed by the crossings' rerun on the merged design.
