# Release run: the logic bench's echo_phases case timed out under a loaded machine

- Seen: the release run on 77f8cd0 (2026-12-21 08:40 to 09:37 UTC, 6 cores): logic_failures 1,
  the echo_phases case "timed out after 900 s". It takes 102 to 122 CPU s in the clean-clone
  CIs of 2441262 and 77f8cd0 and passed there.
- Cause: four crossed-corner runs (two ngspice processes each) were started by hand on the
  same cores while the release run's logic bench ran, so each of its cases got a fraction of
  a core; the case's guard is 900 s of wall time.
- Fix: none to the design or the bench: runs by hand are not started beside a signoff run.
  The guard is a time-out for a hung simulation, not a limit the case is judged by.
