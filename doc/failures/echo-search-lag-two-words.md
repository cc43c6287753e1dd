# Echo search: the lag search at two words a lag

- Seen: the lane's training at ss phase 7 (tests/logic/train_gaps.py on the blocks bench's ss
  figures of 4ad77da, by hand, 2026-12-20) ended with end A in echo_fail (g2 at -7) and one-way
  transmit, and the model's residual at its codes 21.0 mV: A's lag search had found lag 111,
  the end of its range, and B's 75, where every other phase finds 89 or 90 and 81 or 82. The
  design before the peak refinement fails the same way once its start bit comes four cycles
  later (two more register writes): the refinement does not enter into it.
- Cause: the logic bench's settings search each lag over two words (32 decisions) with ec at
  its range end. Phase 7 at ss puts the decisions at the own edge's half swing, where the two
  neighbouring own bits share the decisions and the true lag's sum is about half its full
  value, which a wrong lag among the 112 can reach by chance over 32 decisions; a wrong lag
  misaligns every regressor after it.
- Fix: the bench's lag search takes four words a lag (echo_align 4; the register's reset value
  is 4), 222 cycles more in each echo slot (t_echo 3040); phase 7 at ss then finds 89 and 81
  and both ends train bidirectional.
