# Fault logic_self_compare: the run rule counts the good case's injected bit

- Seen: the clean-clone CI of 82691b8 (2026-12-21 12:44 to 13:30 UTC, 8 cores): the planted
  fault logic_self_compare (the PRBS7 checker compares the received bits with themselves, so
  only runs over 7 count) was not caught. Under the fault the logic bench reads 3 failures
  (prbs_inject: one injected bit, 0 errors; good: b to a, 0 -> 0; dr7_own_echo: 0 errors),
  but its figure injected_detected is 1, which meets the row logic_prbs_injected (at least
  1): good's injection from a to b counts 0 -> 5 errors. It was caught in every CI before
  (77f8cd0: injected_detected 0 under the fault).
- Cause: the register port is registered since abcd93a, so a write lands a core cycle later.
  The good case's inject write from a now flips a bit one word later in the PRBS7 stream,
  where it joins a run of equal bits into one longer than 7: the checker's run rule counts
  it (5 errors with the compare broken, 8 without), and the row counts a detection. The
  check is right that the checker counted the injected bit; the planted fault is in the
  recurrence compare, which only prbs_inject and good's b-to-a injection exercise alone.
- Fix: not made. The fault stays aimed at logic_prbs_injected, listed on signoff/pending
  (lane:faults:logic_self_compare) as a miss; it is not moved to another row. A case whose
  injection cannot form a run (an injected bit inside a stretch of alternating bits) would
  tell the compare from the run rule; the locked row sums detections over the injected
  cases, so such a case alone does not make the row fail while good's a-to-b injection
  still counts.
