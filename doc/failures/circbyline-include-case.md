# Decks built with circbyline: .include paths lowercased

**Seen.** While making the echo deck cheaper (2026-12-20) a run folder whose path held
capitals failed with "could not find include file": the echo deck builds its circuits inside
.control with circbyline, and ngspice lowercases those lines, the .include paths with them.
The ser8 deck and the others that build copies the same way had the same exposure; a CI
checkout under a path with capitals would have failed them all.

**Cause.** ngspice's handling of circbyline lines, not the decks' text: the same .include in
a deck's own netlist keeps its case.

**Fix.** bench/kd.py's run() (local_includes) reads every `circbyline .include PATH` through
a link in the run folder with a lowercase name (inc0.sp, inc1.sp, ...), relative to ngspice's
working folder. Checked by hand on 2026-12-20 in folders /tmp/KD_Caps/Run_Ser8 and
/tmp/KD_Caps/Run_Echo at tt: the ser8 deck (4 start states of 4, 12 words) and the echo deck
(its 21 figures) ran to their end.
