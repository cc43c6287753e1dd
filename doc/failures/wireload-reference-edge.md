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

## Second look, after the impedance code z (not mended)

- Seen: the model decks and the model by hand at wlx 1 and 2 (bench/lane.py's run_blocks_wlx on
  the model decks, then the model; 1a63f30 with the blocks bench's supply fields restored,
  2026-12-20). Codes (ee, h1, h2) and residual echo: tt 2, -7, -13, 22.8 mV (x2: 0, -15, -13,
  23.5 mV); ss 5, -15, -15, 19.5 mV (x2: 0, -15, -15, 18.5 mV); ff 0, -6, -9, 21.9 mV (x2: 0, -14,
  -9, 30.1 mV). With z the edge at ee 0 lags the line's half-swing crossing by only +1.0 ps at ss
  (+3.0 ps at x2), +1.4 ps at tt (+2.9), yet ee ends at 0 at four of the six and h1 at -15 or
  -14 at four; ff x2's residual, 30.1 mV, is over the 25 mV of residual_echo.
- Cause, from least squares on the model's own basis over the six sets of figures (every code
  continuous, vref's measured family extended past its codes and shifted in time): ee, h1 and the
  ec scale nearly trade off against each other. Along that valley one ee step moves h1's best
  value by 3.7 mV at ss and 2.2 mV at tt, and the rms changes by 0.05 to 0.3 mV, so the fit's
  coordinate search slides to whichever range end comes first. The valley's lowest point needs h1 at
  -11.5 mV at ss x2 (ee 0 to 1; h1's full scale there is 9.35 mV), lies past ee 7 at ss x1 and
  below ee 0 at ff and at tt x2. A pure time shift of vref (at ee 0) has one clear minimum at x1 (+0.75 ps at tt,
  +1.5 ps at ss, h1 near -5 mV) but leaves h1 at -12 mV at ss x2; capacitance together with a
  time shift reaches rms 6.0 to 7.1 mV with h1 within 5.2 mV in all six (ff's at the edge of the
  extrapolated family); neither knob alone does. h2 wants 16 to 17 mV at
  ss against its 13.4 mV of full scale: the far pad's reflection, not the edge.
- Fix (open): a second reference knob or a wider h1. Either the edge code becomes two trims
  (a delay of the reference's drive and the node capacitance, each with its own range: a change
  of the code widths in the RTL, tests/logic and bench/lane.py together), or h1's full scale grows
  to about 16 mV and h2's to about 19 mV at tt, with efir's slices and the replica's load network
  (their complement) resized together. The kick tried here is in the failure note 'Replica: a
  capacitive kick from the dummy drains'. The row stays on signoff/pending.

## Mend: wider h1 and h2 (partly mended)

- Made: h1's full scale 2.4 times and h2's 1.5 times the first (26 and 23 mV at tt, 22.3 and
  19.9 mV at ss), efir's slices and the replica's fixed load section resized together so that
  the complement and ec's range hold (the echo FIR's and the replica's cell notes). The
  factors come from a study on the model: each corner's figures at wlx 1 and 2 with h1's and
  h2's dv tables scaled; h1 came within two codes of its end at ss x1 up to 2.3 times, h2 at
  ss up to 1.4 times.
- Seen after (blocks bench by hand at tt, ss, ff; the model decks at wlx 1 and 2 by hand at ss
  and ff; branch efir (merged in 2e280cb), 2026-12-20; before: this model on the earlier study's echo section):
  model codes ee / h1 / h2 and residual echo tt 2 / -3 / -8, 22.3 mV (before 2 / -7 / -13, 22.8);
  ss 6 / -9 / -12, 19.4 mV (5 / -15 / -15, 19.5); ff 0 / -2 / -6, 21.7 mV (0 / -6 / -9, 21.9);
  ss x2 0 / -6 / -13, 18.0 mV (0 / -15 / -15, 18.5); ff x2 0 / -6 / -6, 29.6 mV (0 / -14 / -9,
  30.1). Timing margin and eye within 0.006 UI and 1.5 mV of before at all five. The logic's
  training on these figures ends bidirectional at both ends at all 16 phases at ss x1 and x2
  (before, at ss phase 9: both idle, h1 at -15), at phases 6 and 9 at tt, ff and ff x2.
- Still open: ee ends at 0 at ff, ss x2 and ff x2 and at 6 at ss (the edge range, the cause
  above); the logic's h2 still reaches -15 at one phase at ss x1 and x2 (phase 12; -14 at
  three more) and h1 -15 at ff x2 phase 6, without an echo failure; ff x2's residual, 29.6 mV,
  is the edge's and is not changed by the taps. The second reference knob remains the fix for
  those; the row stays on signoff/pending.
