# Flow: the detailed router alone takes more than the 30 minutes on two cores

- Seen: bench/flow.py on cores 4 and 5 (2026-12-21), on the RTL of 1bd429d. Run f1 (the
  settings of 1bd429d, 05:15 UTC): synthesis 2.2 min, early check 0.2, floorplan 1.0,
  placement 2.8, clock tree 10.2 (9.2 of it the repair: 350 setup iterations), global route
  7.5 (6.6 of it pin access), then the detailed router's own pin access again 6.6 and its
  first iteration past 50 % after 12 minutes; stopped there. Run f2 (48c14e1, 06:00 UTC):
  synthesis 2.4, check 0.2, floorplan 0.9, placement 3.1, clock tree 5.3, global route 8.1
  (7.2 of it pin access), the detailed router's first iteration 24 minutes (about 4 of them
  shared with the planted fault's run), ending at 4935 violations, the second 21 minutes at 537,
  the third 13 at 329, the fourth 5 at 18, then 1, 1 and 0: 67.6 minutes of detailed
  route in all, past the bench's 2400 s for the stage (which printed flow FAIL).
- Cause: about 18600 cells with 68000 pins on the platform's stock grid, whose M1 and M2
  rails are joined by V1 arrays along their whole length (about 650 thousand cuts in the
  40 % core); pin access and every detailed-route worker check each wire against them. The
  setup repair spent 9 minutes on kd_echo_search's paths that no sizing mends (the failure
  note 'Flow: the echo search's datapath is four core cycles deep at the slow corner').
- Fix so far (48c14e1): the detailed router takes the global router's access points from the
  odb (-no_pin_access: 7 minutes less), the setup repair stops after 100 iterations (5
  minutes less). The core at 50 % rather than 40 % did not shorten the detailed router's
  first iteration (24 minutes) and left more violations for the next (964 against 827 at 30 to 50 %
  of it).
- Left: the detailed router is still past 30 minutes by itself on two threads. What is not
  tried yet: a grid of the project's own without the M2 followpins (the M1 rails joined to
  the M5 stripes only where they cross), the core back at 40 %, or a CI budget for this
  bench of its own. The pipelined RTL (branch pipe at d87bcce) has 3181 registers against
  1931, so its routing will take longer still.

## Second look (2026-12-21): a power grid of the project's own

- Tried: flow/pdn.tcl (b81cb25), the M1 rails tied to the M5 stripes with no M2 rails and
  no V1 arrays; and the core at 40 % with it. Runs a, b and e in the document "The logic's
  OpenROAD flow" (two cores each): the detailed route's first iteration 19.3 minutes at
  50 % (25.7 on the stock grid in run fl) and 19.8 at 40 %; run e's detailed route 55.0
  minutes in all against run fl's 64.5, with 0 DRC violations; pin access 402 s against
  487. The whole flow: 4315 s of wall time and 7931 CPU s (run fl 5047 and 9414).
- Cause of what is left: the first two iterations are about 20 minutes each on two threads
  whatever the grid and the core's size; the work is in the cells' pins (about 70000) and
  the platform's M2 rules, not in the rails.
- Fix: the flow is CI's bench `flow` with every core the bench may use (bench/flow.py
  --cores, by default all), so that on an 8-core machine its detailed route runs on 8
  threads. On a 2-core machine it does not fit the 30 minutes left for it: signoff/pending
  ci_cost has the figures.

