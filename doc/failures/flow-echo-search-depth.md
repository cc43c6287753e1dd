# Flow: the echo search's datapath is four core cycles deep at the slow corner

- Seen: the first flow of kd_top at 1 GHz (bench/flow.py, 2026-12-21) misses setup at the
  slow corner by about 3 ns. The synthesised netlist, timed at ss with ideal wires and no
  derate, already misses by 3488 ps: 441 endpoints of kd_echo_search, up to 905 ps in
  kd_prbs7_chk and 620 ps in kd_seq; the flow's repair (sizing, buffering, pin swaps) moves
  the worst by under 15 %.
- Cause: kd_echo_search does in one cycle what is four or five cycles of logic on asap7 at
  0.63 V and 100 C: the lag select and Base - lag - 4, a 288-bit shift of the own-bit
  history, five 16-bit popcounts into the regressors, the accumulator's add, abs16, the sum
  with the previous lag and the compare into best_q (about 80 cells deep: 4.4 ns). The
  flow's settings can't reach it; no check is eased for it.
- Fix: not made in this round. The logic needs pipeline stages (the shifted window
  registered, the regressors registered before the accumulators, rx_i delayed to match), or
  a clock of its own slower than 1 GHz for the search; either changes the training's cycle
  timing, so the logic bench's cases must be run again on it.
