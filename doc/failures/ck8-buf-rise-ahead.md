# ck8_buf: rising edges ahead of falling ones

**Seen.** The first ck8_buf (input inverters 4 / 4 fins, outputs 16 P / 16 N) on the ck8buf
deck under the lane's clock load (by hand, 2026-12-20): skew 0.74 / 0.95 / 0.68 ps at tt / ss /
ff against the 1 ps target, duty 50.6 / 50.8 / 50.5 %. In every period ck8 rose 0.1 to 0.7 ps
before ck8b fell, and ck8b rose before ck8 fell.

**Cause.** The load on each output is about half N and half P gates, but its Miller share and
the P fins' drive put the output's rise ahead of its fall: with equal fins the rising output
wins, so each clock stays high long and the two phases' crossings part by the difference.
The cross-coupled pair on the middle nodes aligns a and b, not the output stage's own
rise against fall.

**Fix.** The output pull-downs at 18 fins: skew 0.28 / 0.23 / 0.25 ps, duty 49.7 / 49.8 / 49.8 %
(17 fins: 0.44 / 0.56 / 0.43 ps, 50.3 / 50.5 / 50.3 %). What skew is left is mostly from period
to period (ser8's divider loads the two phases differently on alternate periods). The
blocks bench prints ck8buf_skew_ps and ck8buf_duty_pct at every corner (project rows
ck8buf_skew and ck8buf_duty).
