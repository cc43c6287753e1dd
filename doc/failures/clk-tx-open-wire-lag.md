# clk_tx: the unterminated clock wire lags

- Seen: with mux2 and predrv fixed (their failure notes) and clk_tx a copy of the data path
  (ser8's mux2 as its first stage, the echo reference's predrv as a load), the clk_tx block deck
  into matched loads gave +0.43 / +0.82 / +0.34 ps mean skew at tt / ss / ff, but through the
  lane's pads and wires to the far end -4.69 / -4.98 / -4.06 ps: the clock 4 to 5 ps late at the
  far pad, over the locked tx_clock_skew's 3 ps (by hand, branch txskew (merged in 5e16c18), 2026-12-20). The
  earlier cells met it only because their data lagged 3 to 5 ps at launch.
- Cause: the clock wire ends unterminated in the far pad (the architecture, §2); each edge comes
  back, the near pad's 150 fF returns part of it, and with a round trip of 130 ps against a
  125 ps period the sum moves the clock's mid-crossings 5.1 / 5.8 / 4.4 ps later at both pads
  than on a terminated wire. The data wire is terminated by the far end's driver.
- Fix: clk_tx's first stage is an inverter (5 / 4 fins, cd = not ckb) in place of the mux2
  copy, about 5 ps faster at tt and, as a gate delay, slower at ss and faster at ff, as the
  wire's lag: mean skew at the far pad +0.27 / +1.50 / +0.06 ps.
