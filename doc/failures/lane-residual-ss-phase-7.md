# Lane: at ss the trained codes' worst phase is 7, where the lane reads 36.6 mV

- Seen: the whole lane at ss by hand on b64f1bf (`bench/lane.py lane`, 2026-12-20): the
  training's worst phase on the model is now 7 (14.29 mV at the RTL's codes; the model's own
  best there 11.77, echo_gap_mv 2.52; both ends bidirectional), and the transistor lane at
  that phase reads residual_echo_mv 36.58 against the row's 25 (25.03 at phase 5 in the
  clean-clone CI of 7ee49ab, before the peak refinement, where the model read 17.79). The
  lane and the model part by 37.7 mV (residual_rest_mv); the measured amplitude residual is
  +6.49 mV against the model's -1.32 (ec step 1.07 mV); each slicer's mean offset from the
  model +9.38 / -4.11 mV, as before (the rails' common mode, R-15). PRBS both ways: no errors,
  eye 165.1 mV and 0.859 UI.
- Cause: not found. Phase 7 at ss lies 1.3 ps after the own edge's half-swing crossing (at
  phase 6.66), where the logic's lag search changes its bit (the failure note 'Echo search:
  the lag search at two words a lag'). The model's own residual there moves little with the
  instant (12.7 to 15.1 mV over +-4 ps), so a few ps of sampling offset (2.44 ps measured) do
  not explain it on the model's side; the amplitude residual's 7-step disagreement points at
  the own bits the bench and the model assign to decisions at that phase, or at the
  transistor replica there.
- Fix: none yet. The refinement did not change the transistors or the bench: it lowered the
  model's residual at every other phase at ss (worst 14.29 against 17.79 before), so the
  lane's phase moved from 5 to 7.
