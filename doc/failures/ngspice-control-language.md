# ngspice control language: three traps met in the block decks

- Seen: the slicer deck's first run stopped with "$&ok: no such variable"; an echo deck loop
  lost its vectors; a max() call clashed with a user function (2026-12-20).
- Cause: in the control language `let x = a > b` is output redirection, not a comparison;
  vectors do not survive a change of plot or circuit; max() with two arguments is taken as a
  user function.
- Fix: `gt` and `lt` for comparisons, `set` variables across plots, `vecmax` for maxima.
