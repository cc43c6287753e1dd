# ngspice: a PWL point on a half picosecond stopped a 1 ps-step transient

- Seen: `bench/reflection.py`, first runs at tt: "timestep too small" at 12.9335 ns, and at a stop
  time of 14187.5 ps, with `.tran 1p … 0 1p`; `method=gear` did not help.
- Cause: ngspice 45 breakpoints that fall between the 1 ps steps (PWL corners and the stop time
  on half picoseconds) can drive the step to its floor.
- Fix: every PWL point and the stop time sit on a whole picosecond in that bench (edges on half-
  picosecond boundaries widened to 9 ps so that their midpoints stay exact); a 0.5 ps maximum
  step also avoided it, at twice the cost.
