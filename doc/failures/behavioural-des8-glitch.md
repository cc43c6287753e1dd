# Behavioural deserialiser: decoding glitches between divider states

- Seen: the behavioural lane at tt (`bench/lane.py lane --behav`): 37 receive errors at des8's
  outputs while the slicers' own decisions had none.
- Cause: ck2 switches just after ck4 rises, so the states decoded from (ck2, ck4) passed through
  a short wrong state between two states; that short state sampled and transferred slots.
  (Before it, charge sharing between switched capacitors without buffers halved levels in the
  bench's word register and the behavioural dividers.)
- Fix: a state's window opens only once it has lasted 7 ps; buffers between the switched
  stages. The behavioural lane then closed with 0 errors each way.
