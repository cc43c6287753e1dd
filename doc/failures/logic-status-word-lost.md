# Logic: status words lost in four of thirteen two-end cases

- Seen: far_valid = 0 at some word rotations (logic bench).
- Cause: the driver's switch to idle fell inside the last status word.
- Fix: one trailing word of ones after the status word.
