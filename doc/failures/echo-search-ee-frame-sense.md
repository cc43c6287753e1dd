# Echo search: ee's frame chosen by the size of its swing, not its sense

- Seen: at the phases just after own edges the lane's training ends with ee at its fast range
  end: ff phase 1 ee 0 (put back once, ee_kept), tt phase 1 ee 0, tt phase 0 ee 1, with
  frames 111 (tests/logic/train_gaps.py on the lane's figures of the clean-clone CI of
  2bb9847, the RTL of e32b942, by hand, 2026-12-21); gaps 2.37 / 1.55 / 0.40 mV there.
- Cause: the frame stage takes the frame whose regressor's sum ee's swing (high end less low
  end) moves more. There ee moves both: per 127 decisions, noise-free on the model's tables
  at the RTL's codes, +32.1 on the frame-0 regressor and -35.6 on the frame-1 one at ff
  phase 1 (+34.2 / -29.8 at tt phase 1). The LMS steps ee down while its sum is positive, so
  only a sum that rises with ee closes the loop; in frame 1 the sum falls as ee rises and
  the loop runs to the range end.
- Fix (rtl/kd_echo_search.sv): ee takes the frame whose sum its swing moves more in the
  sense its loop steps against (rising with a slower edge); the taps keep the rule by size.
  The same trainings: tt phase 1 1.55 -> 0.62 mV (ee 3), phase 0 0.40 -> 0.06 (ee 5); ff
  phase 1 ends with ee 1 in frame 0, not put back, its gap unchanged (the refinement's,
  the note 'Echo search: h1 along the valley at ee's slow end, attempt 3').
