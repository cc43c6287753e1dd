# Echo search: the lag search loses the own bit where decisions fall on own edges

- Seen: the logic bench on the logic bench's model figures written again on the merged design
  (7949e56, 2026-12-21): the echo-phases case missed at phase 6 (lag 104 found where the own
  bits lie 80 or 81 UI back, ec at 0, residual 17.7 -> 56.7 mV); every other phase found 80 or
  81.
- Cause: at phase 6 the decisions fall on the own edges' half-swing crossings, so the bit
  before and the bit after each decide about half of them. With ec at its range end and 4
  words a lag (64 decisions), the two true lags' sums were 30 and 34 on average (a Python copy
  of the rule on EndModel, tt phase 6), while the largest sum of an unrelated lag out of 100
  reached 30: the lone-lag maximum is a coin toss there. At phases 5 and 7 the true lag's sum
  is 64 and an unrelated lag's at most 12.
- Fix: the lag search judges neighbouring lags in pairs (the sum of the two lags' sums) and
  takes the pair's larger lag, which at phase 6 puts the true pair near 64 against the
  unrelated pairs' 40 or less, and at the other phases names the same lag as before. No
  change to the words a lag or the slot.
