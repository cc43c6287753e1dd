# drv_z deck: 23 CPU s for sixteen operating points

- Seen: the first drv_z deck (three static copies, one small-signal analysis a code) took 23.3 CPU s
  at tt (2026-12-20), seven times the drv deck; a DC sweep of the code with a finite-difference
  test current took 40 s.
- Cause: each analysis's operating point went through dynamic gmin stepping (180 BSIM-CMG devices;
  a code's off enables leave their shared nodes held only by leakage).
- Fix: `.option gminsteps=0` in that deck, so that ngspice goes to source stepping, which converges
  at once here: 2.7 to 4.0 CPU s at tt, ss and ff, the 48 impedances the same within 0.1 mohm.
