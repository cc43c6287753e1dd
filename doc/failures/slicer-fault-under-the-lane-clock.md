# Slicer: the planted latch fault slipped past the timing margin under the lane's clock

- Seen: with the slicer deck clocked through clk_buf as in the lane (R-17), the planted fault
  (the latch pair Nlna/Nlnb cut to one fin, tests/cases/faults/slicer_latch_one_fin.patch) gave
  model_tmargin_ui = 0.356 at ss, over the row timing_margin_slow's 0.2 (blocks bench at ss on
  a patched copy, 2026-12-20). Its 5 mV decisions at ss took 64.7 ps (VDD/4) and 63.4 ps
  (3VDD/4), over the 62.5 ps evaluation phase (slicer_ok_lo = slicer_ok_hi = 0), where the
  deck's ideal 10 ps clock had them at about 72 ps.
- Cause: the setup/hold reader made the window the whole phase only when even its two
  reference steps missed their slack. Under the lane's clock the faulty slicer decides
  +-50 mV within the phase (clock to q 54.4 ps), so the references passed and the window was
  read as if a 5 mV input were decided, which it is not at any instant.
- Fix: the reader (bench/blocks/slicer.py, _setup_hold) takes the whole phase as the window
  at a level whose static 5 mV decision misses the evaluation phase (slicer_ok of that level
  0), as DR-1 reads: no instant keeps the 5 mV it guarantees. The same deck's figures read
  again: setup = hold = 31.25 ps, model_tmargin_ui = 0.0. The good slicer is unchanged
  (5 mV decided in 44.9 to 47.5 ps at ss). No limit or design was changed.
