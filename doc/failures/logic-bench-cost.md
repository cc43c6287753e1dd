# Logic bench: 65 CPU s a case

- Seen: a two-end case first took 65 CPU s; copying the model for the loop checks cost 27 s
  more a case (bench/logic.py).
- Cause: per-cycle loops in the RTL (Manchester decode, PRBS, popcounts) slowed Icarus, one
  Python callback ran per received word, the model's figures were copied with it, and
  EndModel.word took about 0.4 ms.
- Fix: vector logic in generate blocks and $countones, the model called for 8 words a callback,
  the copy shares the figures, and EndModel.word down to about half its CPU (one convolution,
  fixed index arrays, cached offsets; the same decisions): about 13 CPU s a case.
