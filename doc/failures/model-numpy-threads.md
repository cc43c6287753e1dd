# Model: more CPU than wall time

- Seen: the model's run took 19 CPU s for 13.8 s of wall time on a shared machine.
- Cause: numpy's BLAS ran several threads.
- Fix: one thread (OPENBLAS_NUM_THREADS, OMP_NUM_THREADS) in model.run, bench/trigger.py and
  the tests.
