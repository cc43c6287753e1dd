# Lane: an operating point that converges one way and not another

- Seen: the lane decks at tt (`signoff run`, clean clones, 2026-12-19 21:32 and 22:02): the
  planted far-end fault's first run failed its operating point ("Transient op failed", after
  gmin and source stepping) without a node shunt; with a 1 Gohm shunt the fault's deck converged
  and the ordinary lane's first deck failed. A test of 21 lane decks (echo codes, PRBS, the first
  run) on four ways to the operating point (shunt of 1e9, 1e12 or 1e15 ohm; the dividers' state
  held by .ic or proposed by .nodeset): every way failed on 1 to 6 decks, and every deck
  converged on at least three ways.
- Cause: hundreds of regenerative nodes (latches, dividers, the slicers' SR latches, keepers)
  with no defined state and the delay line's floating capacitor plates; Newton's path to a
  solution is chaotic in small changes of the deck.
- Fix: bench/lane.py tries the ways in a fixed order (OP_WAYS: shunts of 1e9 to 1e15 ohm, the
  dividers' state always held by .ic) and takes the first whose run ends cleanly; only a failed
  operating point is tried again, anything else fails the bench, and the number of second
  tries is printed (op_retries). A .nodeset way converged too, but the clean-clone run of
  22:34 showed that it can leave the serialiser a word apart from the runs held by .ic (the
  echo search's check of own bits at the found lag stopped it), so every way holds the state.
  With six .ic ways, each of the 21 test decks converged on four or more. A deck with every
  state defined (and the supply ramped) would remove the need; that is left for the next issue.
