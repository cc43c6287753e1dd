# Echo search: ee's frame judged at the start codes

- Seen: the lane's training at tt phase 3 (tests/logic/train_gaps.py on the lane's tt figures,
  the RTL of 6f19d6c, by hand, 2026-12-21) ended with ee 4 and 16.6 mV on the model, 3.85 mV
  above its best (the rails' common mode left out of both); a search of the tables one code at
  a time from those codes reaches 1.65 mV above with ee 7. The frame stage had put ee in frame
  0 there, the data and edge taps in frame 1.
- Cause: the frame stage runs right after ec comes to rest, with the other codes still at the
  model's start codes. Their residual decides most decisions, and ee's swing from its high to
  its low end moved the two frames' sums by 10 and 19 over 8 words a side (a Python copy of
  the rule on EndModel, tt phase 3, four noise seeds), about their noise (11). At the LMS's
  codes the same test reads 0 and 35: frame 1 by three times the noise.
- Fix (rtl/kd_echo_search.sv): where the LMS ends, ee's frame is judged once more the same way
  at the LMS's codes; if it changes, the LMS runs again for half its blocks, then the
  refinement. The logic bench's slot (t_echo) grows from 3040 to 3424 cycles. At tt phase 3 the
  training ends with ee 7 and 2.57 mV above the best (train_gaps.py, 2026-12-21).
