# Model and lane: sampling at the clock's edge, not where the slicer samples

- Seen: the model's timing margin was 0.227 UI at tt on the blocks' figures against a formula
  margin of 0.487 (blocks tt, 2026-12-20); the slicer's measured window runs from 1.4 to 7.5 ps
  after its clock's rising crossing (setup -1.42 ps, hold 7.5 ps).
- Cause: the model placed its sampling instant, and so the delay code, at the clock's edge, so
  the whole window sat on one side of the eye's centre.
- Fix: the slicer samples at its window's centre (4.46 ps after the edge at tt): the delay code
  centres that instant (model.clock), the margins hold half the window each side
  (model.margin.terms), and the lane takes its decision instants the same way. On the same
  figures the timing margin is 0.353 UI, with delay code 18.
