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
