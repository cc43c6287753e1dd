# Logic bench: echo_scale could not make an echo beyond range

- Seen: the echo-beyond-range case never reported echo_fail.
- Cause: EndModel's echo_scale multiplies the whole residual after cancellation, so the best
  codes never move.
- Fix: the case scales the line's own echo by 1.4 in a copy of the figures; ec walks to 63 and
  the search reports echo_fail.
