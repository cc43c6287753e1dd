# Wireload: at ss the reference's edge lags the line's at every edge code

- Seen: the wireload bench at ss (`python3 bench/lane.py wireload`, commit 2084ab0,
  2026-12-20). With the summing node's and the slicer inputs' wire loads doubled (wlx = 2)
  the RTL's training ends with h1 at -15, its range end, at all 16 phases, and ee at 0 at 15
  of them (end A). At 6 phases (5 to 10) both ends report echo_fail (h1, h2 or ee at a
  range end) and stay idle; at phase 11 end A falls back to one-way transmit. The model's
  worst residual echo goes from 15.7 mV (x1) to 33.2 mV (x2). The transistor lane at x2,
  run on the codes the logic left at its worst phase (5, where it ended idle), measures
  33.4 mV of residual echo, and its eye is still open, 176.6 mV and 0.795 UI, no errors
  either way. With the ordinary loads (x1) the training ends bidirectional at every
  phase, with ee 0 at 13 of 16 phases.
- Cause: the reference is slower than the line at ss whatever ee is. In the echo deck at ss
  the line's own step crosses half swing at 68.7 ps (x1) and vref at ee 0 (the fastest
  code) at 71.6 ps, 2.9 ps later; each ee step adds about 0.44 ps. Doubling the wires adds
  15 fF to vref (the summing node and both inn wires) and 10 fF to the line, which moves
  vref's crossing at ee 0 to 74.0 ps against the line's 69.0 ps, 5.0 ps apart. The edge
  trim can only slow the reference, so h1 takes up the edge error and runs out of range.
  The replica's note sets ee's mid code 4 at the balance 100 ohm x C_ref = 25 ohm x
  C_line with 12 fF either side for the doubled loads; at ss the balance already lies
  below code 0.
- Fix (not made here: the replica's and efir's sizes are their own work): move the edge
  trim's range so that the ordinary loads sit near mid code at ss as well (less fixed
  capacitance on vref, or a faster predrv copy), so that ee can take out the doubled
  loads' 12.5 fF (15 fF on vref less a quarter of the line's 10 fF); then rerun the
  wireload bench. The row stays on signoff/pending as wireload_echo_range.
