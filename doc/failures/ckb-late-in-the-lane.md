# Complementary clocks: ckb rose 2.6 ps late in the lane

- Seen: the lane at tt (clean-clone CI of 1fec32e, 2026-12-20): sa1 sampled 4.82 ps off its
  eye's centre, sa0 0.11 ps; ckb rose 65.1 ps after ck (ck's duty 51.1 %, ck's fall to ckb's
  rise 1.1 ps), where the clock-path deck's wire stand-in showed 50.6 % and 0.45 ps.
- Cause: two parts, both late. clk_rx lengthens the high phase on the real clock wire (its
  output's duty 51.4 / 50.9 / 51.4 % at tt / ss / ff, a dev deck of the receive clock path
  on the package trace with the lane's loads, 2026-12-20): its hysteresis is +21/-28 mV
  about the mid-level, and the wire's edge at the crossing is slower than the stand-in's.
  And clk_buf's complement branch (inverter, then two stages to ckb) rose 0.3 to 0.8 ps
  after the true branch's fall. The deck's lumped 7 fF loads were not the cause: with the
  lane's slicer and divider on each clock ckb's offset moved by 0.04 ps (tt).
- Fix: ckb's output pull-up 11 fins against ck's 10: ckb's rise now within 0.05 ps of ck's
  fall, and ckb's rise +0.77 / -0.18 / +0.90 ps from half a period after ck's on that deck
  (+1.30 / +0.60 / +1.31 before). 12 fins or a 3-fin input inverter moved ss past -1.2 ps.
  The clock-path deck prints the figure (clkbuf_ckb_offset_ps, row clkbuf_ckb_offset).
- Not fixed: clk_rx's duty; the lane has not been rerun, and sa1's 4.82 ps was more than
  the clock's 2.6 ps.
