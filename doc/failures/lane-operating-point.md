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
  state defined (and the supply ramped) would remove the need; that is left for later work.

## The operating point replaced by stated initial conditions (the lane on the logic's codes)

- Seen: with the echo FIR and the two-trim slicers in the lane (tt, 2026-12-20, a 1.6 ns deck
  far end idle), the first way (1 Gohm shunt) failed its operating point after gmin and
  source stepping in 152 CPU s, the second converged: 261 CPU s for 26 UI.
- Cause: as before; the lane has more latches and switches now.
- Fix: the first way is `uic`: no operating point; the supply network's VDD side (its decaps
  charged), clk_rx's mid-level and the three traces with their pads start at their DC levels
  (VDD or VDD/2), the dividers in their stated state, every other node at 0 V. The same deck
  took 79 CPU s. Against a run with 2 ns more history (the same bits, started 32 bits earlier),
  line − vref differs by at most 6.0 mV from 1.0 ns, 3.1 mV from 1.2 ns, 2.6 mV from 1.5 ns and
  under 1 mV from 2 ns (tt): the settling time is 1.3 ns. The operating-point ways stay behind
  it, tried in order when a start from initial conditions fails.
