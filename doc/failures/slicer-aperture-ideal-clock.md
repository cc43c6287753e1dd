# Slicer: the aperture measured on an ideal clock

- Seen: the design review, R-17: the slicer deck clocked the slicer from an ideal 10 ps source
  and fed ideal inputs, while in the lane ck comes from clk_buf (16 ps rise at tt, 23 at ss)
  and the inputs sit behind 25 and 100 ohm; the model's aperture, and so the delay code and
  the timing margin, came from that deck.
- Cause: the deck's fixture, not the cell.
- Fix: the deck clocks the slicer through clk_buf, driven by a copy of dly's output stage and
  loaded as cells/lane.sp loads it, and feeds its inputs through the line's and vref's source
  impedances and node capacitances (the cell document 'slicer'). The window at ss (blocks bench by
  hand, 2026-12-20) runs from 2.87 to 10.84 ps after ck's crossing against 1.5 to 9.0 before:
  the aperture centre 6.85 against 5.25 ps, the delay code 16 for 17, model_tmargin_ui 0.371
  against 0.386. Clock to q fell (43.1 against 52.2 ps at ss); the trims are about 15 % weaker
  at 3 VDD/4 (tt, th at code 0: -56.3 against -66.3 mV).
- Not explained: the deck moves the aperture later, where the review saw the lane decide 4 to
  6 ps earlier than the model. The lane now prints each slicer's realised instant beside the
  model's: at ss (the lane by hand, 2026-12-20) sa0 3.5 ps after ck against the model's
  6.86; sa1 7.75 ps after ckb (read again from the same waves with the search held to -10 to
  20 ps; that run, searching to 30 ps, printed 28). The deck's two levels sample about 6 ps
  apart (own bit 1 at 3.9, own bit 0 at 9.8 ps at ss), which one aperture centre for both
  does not carry.
- Cost: the deck runs two slicers, clk_buf, a divider and a latch: 93 to 143 CPU s where it
  took 30 to 50.
