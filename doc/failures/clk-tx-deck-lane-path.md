# clk_tx deck: its data path and its loads were not the lane's

- Seen: the clk_tx block deck printed 2.51 / 4.47 / 1.75 ps at tt / ss / ff (the clean-clone CI
  of 90c7172, 2026-12-20), while the lane read 1.41 ps at the far pad at tt. Rebuilt on the
  lane's transmit path into the same matched loads, the deck printed 5.51 / 7.24 / 4.74 ps for
  the same cells; with the lane's pads, wires and far end it reads -1.69 / -0.93 / -1.62 ps
  (mean, as the lane bench) for them (by hand, branch txskew (merged in 5e16c18), 2026-12-20).
- Cause: the deck fed a lone mux2 pair from ideal sources, loaded it with one predrv (the lane's
  dout drives two, the line's and the echo reference's), left out the slicer wires on the line,
  and measured three edges, all after runs and each at a clock edge of its own polarity, so the
  edges after single bits and the data rises at falling clock edges were never measured. And it
  ended both pads in matched 50 ohm loads, where the lane's clock wire ends unterminated: that
  wire's own reflections put the clock 4.4 to 5.8 ps later (by corner) at the far pad than the
  matched load shows (the failure note 'clk_tx: the unterminated clock wire lags').
- Fix: the deck runs ser8 (the lane's divider start state, clock with 10 ps edges, efir's first
  latches on fa and fb) into the line's predrv, the echo reference's predrv and drv, and both
  launchers through the pad cell and the channel to the far end's fixtures (bench/far_end.sp,
  idle); it reads the far data pad less the far end's own waveform through VDD/4 against the far
  clock pad through its middle, as the lane bench reads tx_skew_ps, over twelve transitions
  (rises and falls at both clock edges, after runs of 1 to 5 bits and after the start's long
  run); the figure is the mean's size. It costs 21 to 26 CPU s a corner (6 to 9 before), at 2 ps
  steps (the mean within 0.08 ps of 0.5 ps steps at tt).
