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
- Fix (proposed, not made; the model is shared): book the instant about the pulse's peak,
  [t_peak − UI/2, t_peak + UI/2). It moves no instant at tt or at the other two crossings;
  run by hand on the crossings' own figures.json it gives 0.269 and 0.238 UI (row ≥ 0.2).
