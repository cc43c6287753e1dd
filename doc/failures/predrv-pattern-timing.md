# Pre-driver: slew-limited gates made the edge timing depend on the pattern

- Seen: `bench/blocks/clk_tx.sp` (tt), first predrv with a 10/8-fin last stage: 24.8 ps pad edges
  but 7.5 ps of clock-to-data skew (limit of the lane's tx_clock_skew: 3 ps).
- Cause: the driver's gates never reached the rails within a single bit, so each edge started from
  a level set by the bits before it; data after a run moved 7.5 ps against a clock toggling every bit.
- Fix: a strong last stage (24/18 fins) that settles the gates within a bit, and the pad slew set
  instead by drv's two slices, the second behind a 1 kohm gate resistor (about 14 ps later):
  edges 22.7 ps, skew 2.5 ps.
