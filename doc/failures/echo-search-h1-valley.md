# Echo search: h1 along the valley at ee's slow end, attempt 3

- Seen: tests/logic/train_gaps.py on the lane's figures of the clean-clone CI of 2bb9847
  (16 phases, by hand, 2026-12-21): 2.57 / 3.00 / 2.37 mV above the model's best at the worst
  phases 3 / 4 / 1 (tt / ss / ff; RTL of e32b942), 2.54 / 2.62 / 2.35 at phases 14 / 4 / 1 on
  4a47874 (tt phase 3 0.46, ss phase 5 0.72; mean 1.04 / 1.47 / 1.18). The row asks 2 mV.
- Cause, on model.peak's tables (no noise; by hand on 4a47874, 2026-12-21): (1) in frame 1
  of the data taps h1 and ec act alike on settled own bits (correlation 0.97 to 0.99) and
  differ at own edges, where h1 up with ec down acts as a slower ee; the mean square hardly
  changes along that valley, the peak does (h1 held at -3, the rest searched: tt phase 3
  1.3 mV above the best, at +12 0.2; at tt phases 5, 6 and ss 8 a large h1 costs 1 to 15 mV).
  (2) Within the valley the refinement ends 1 to 2.5 mV above what one- and two-code moves
  reach from it (ss phase 4 ec 9, where ec 6 alone is 2.2 mV lower; tt phase 14 ec 39, 40 is
  0.8 lower); expected-value copies of the LMS and the refinement with each code's exact
  effect for the +-1 regressors rested 1.6 to 5.2 mV above at tt 3, tt 4, ss 4: sign steps
  of eight codes together do not follow the peak's valley floor. (3) A count beyond a
  threshold sees a peak pattern at its sign about once in 16 words: ranking codes 0.5 mV
  apart under 1.8 mV of noise needs some 10^4 words (an estimate), far past the slot.
- Fix, in part (4a47874): while ee rests at its slow range end and its sum does not ask back,
  the held h1 steps up a code a block and ec's sum brings ec down (no echo_fail for h1 there);
  ee's frame by its loop's sense (the note on ee's frame sense). Same slot; 17025 cells
  (16939). Left: part (2), e.g. per-pattern residuals with the th trims swept as a dither.
