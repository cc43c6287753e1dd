# Echo deck: DC sweeps of the codes that do not converge

- Seen: the echo block deck's first form (tt, 2026-12-20) swept the 64 ec codes with one
  operating point each: 13,000 to 70,000 iterations a point with gmin stepping, and the sweep
  aborted at ec 37 ("trouble with node xpr.idleb").
- Cause: an ASAP7 operating point (BSIM-CMG through OpenVAF) seldom converges from the last
  point when a code bit, a behavioural source, changes a switch's gate.
- Fix: every table is a transient staircase, one code every 320 ps, sampled 6 ps before each
  step (within 0.03 mV of settled); the 64 ec codes cost 2.9 CPU s at tt.
