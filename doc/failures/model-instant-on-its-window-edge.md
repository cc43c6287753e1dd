# Model: a centred instant on the edge of its window

- Seen: the blocks bench at ff with the new delay line (by hand on branch clk, 2026-12-20):
  the model chose code 19, 0.69 ps from the eye's centre, and printed a closed eye
  (model_eye_height_mv -340.7, model_tmargin_ui 0); with the old line, code 63 and 4.1 ps
  early, 150.8 mV and 0.393 UI.
- Cause: the model moves the sampling instant by whole UI into [onset, onset + UI), onset
  the far pulse's 1 % point. The far pulse takes 31.1 ps, half a UI, from its onset (48.0 ps)
  to the line's mid-swing (79.1 ps), so a centred instant (mid-swing + UI/2 = 110.4 ps) lies
  on that window's upper edge: at 111.0 ps it is moved to 48.5 ps and the decision is given
  to the bit whose response has barely begun, whose main cursor is 1 % of the pulse. At tt
  and ss (figures of an earlier run with the new line's delays) the centred instants sit
  2.6 and 3.2 ps inside the edge; no delay line can move them, since a centred instant is
  fixed by the data's arrival.
- Fix, not made here (model/far.py is outside the clock path's change): move the instant to
  within half a UI of the far pulse's peak, where the decided bit's response is the main
  cursor. On the same ff figures: 0.244 UI and 158.8 mV; the tt and ss instants do not move;
  the model's 121 unit tests pass. On the logic bench's case figures the instants of codes
  19 to 41 move by a UI (the logic bench has not been run with it).
