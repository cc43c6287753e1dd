# Lane: three CPU seconds a simulated bit, against the plan's one

- Seen: the first transistor lane decks at tt (about 960 FinFETs): 207 s of CPU for 48 UI with
  0.5 ps steps, 140 s with 1 ps; the architecture (§7 Budgets; DR-5) plans about one CPU second
  a bit. With 2 ps steps the line's edges moved by up to 42 mV, so 1 ps stays.
- Cause: device evaluation (BSIM-CMG through OSDI) takes 110 of 131 s; about 3.4 Newton
  iterations a time point at 0.84 ps a point.
- Fix, so far: shorter runs, not cheaper bits. The echo search trial is 32 decisions after
  0.9 ns; the clock-path and replica decks start first and the lane waits only for them; the
  residual and PRBS runs go side by side. The lane at tt costs about 770 simulated bits and
  about 30 CPU minutes; three corners fit the CI's hour only on 8 cores.

## Second look (issue: the lane trains itself)

- Seen: the first lane's deck at tt, 32 UI with both ends sending and the neighbours switching
  (a scratch copy of commit 933333d, 2026-12-20, CPU seconds of ngspice by wait4 on a loaded
  machine): 258 s with at most 1 ps steps, 180 s with at most 2 ps (line − vref within
  1.51 mV of the 1 ps run at every point), 213 s at 1.5 ps; the gear method and reltol 2e-3
  cost the same as the first. The operating point alone took 71 s (direct Newton fails,
  dynamic gmin stepping converges), and 97 s with every latch's storage node and the slicers'
  outputs held by .ic as well: holding the states does not let direct Newton converge.
- Cause: the earlier "2 ps moved the edges by 40 mV" was the output grid (tstep) at 2 ps, not
  the internal step; the operating point's cost is in gmin stepping over the whole lane.
- Fix: at most 2 ps internal steps on a 1 ps output grid; the transistor lane no longer
  trains (R-5), so two runs a corner remain, each with one operating point.
