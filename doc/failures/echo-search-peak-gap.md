# Echo search: the peak refinement ends 2.3 to 2.5 mV from the model's best

- Seen: the lane's training at 16 phases (tests/logic/train_gaps.py on the logic bench's tt
  figures and the blocks bench's ss and ff figures of 4ad77da; the RTL of 1682319, by hand,
  2026-12-20) ends 2.27 / 2.52 / 2.41 mV above the model's own least peak at the model's worst
  phase at tt / ss / ff (3.19 / 6.77 / 4.38 before the refinement), 2.57 / 2.92 / 2.55 at the
  worst phase for the gap (3.24 / 6.77 / 4.38); the row echo_gap asks 2 mV.
- Cause: two parts. The model's best is often in another basin: at ss phase 4 it takes ec 4
  with h1 +15 (h1, a UI late, standing in for the replica's amplitude), at tt phase 13 h3 +14
  and h4 -10; from the LMS's codes no move of one or two codes reaches it (a two-code search
  on the model's tables from there stops 1.4 mV above at tt phase 13), and where the data
  taps' frame is the next bit h1 keeps its code. Within its basin the refinement's sums are
  signs of +-1 regressors on noisy decisions (1.6 to 2.1 mV rms): a copy on EndModel over four
  noise seeds ends 1.5 to 2.6 mV above the best at tt phase 13 with blocks of 16 or 32 words,
  48 to 96 blocks and dead zones of 2 to 6 (3.5 at 8); an ideal threshold in 1 mV steps at
  both levels gave 1.3 to 1.5 there, and tl added at 3/8 of th's shift to even the two levels
  1.7 to 2.3.
- Fix: not found in this work. What is left: a search that can leave the LMS's basin (the
  model's own codes at the phase as a second start, or h1 freed in the next-bit frame), or a
  measured residual per own pattern (the threshold swept) in place of sign regressors.
