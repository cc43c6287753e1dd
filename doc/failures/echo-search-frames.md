# Echo search: taps run to their range ends near own edges

- Seen: on the blocks bench's tt figures the RTL's sign-sign search drove h and g to their
  range ends and reported echo_fail at phases 0 to 4 and 12 to 15 (the lane's training at
  16 phases, tests/logic/train.py, 2026-12-20): the model's residual at its codes was 30 to
  51 mV against 12 to 15 mV at the model's least-squares starting codes; the logic bench
  listed 11 misses.
- Cause: the own bit each code acts on is not the same for every tap group. The line's own
  edge reaches half swing 17 ps after its onset (phase 4.4), so before it the lag search locks
  onto the previous bit; the echo FIR's data and edge taps switch about half a UI apart from
  the line, one bit newer than that frame at phases 0 to 3 and 12 to 15. Every regressor but
  ec's was then a bit stale, and the sums pointed the wrong way.
- Fix (rtl/kd_echo_search.sv): after the lag search ec is brought to rest alone; then each tap
  group (ee, the data taps, the edge taps) is set to its high and its low range end for half
  a block each, and the logic takes the frame (this bit or the next) whose sum follows the
  change more; then the full sign-sign search in those frames. Where the data taps' frame is
  one bit newer, h1's regressor is ec's and h1 keeps the model's code. The search ends at the
  first echo_fail. On the same figures all 16 phases converge at both ends, at most 1.2 mV
  above the least-squares codes' residual; the logic bench passes its 21 cases, and the
  echo-beyond-range case still ends in echo_fail.
