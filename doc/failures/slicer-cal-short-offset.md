# Slicer: the calibration short gave its own offset

- Seen: the offset calibration drove tl to 63 and failed on every seed (offset bench, tt).
- Cause: the cal short from gp to gn was one fin; after each kickback gn lagged gp, so cal mode
  saw an offset about 30 mV from normal mode.
- Fix: the short is a twin of the series gates, from inp straight to gn, with an always-off
  twin on gp so both gates carry the same load. On seeds 17 and 29 the cal = 1 and cal = 0
  decisions flip at the same code.
