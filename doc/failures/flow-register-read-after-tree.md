# Flow: the register read misses setup at ss by 147 ps once the tree is built

- Seen: run fl, the whole flow by hand on 43e3405 (the logic pipelined for 1 GHz; bench/flow.py
  on two cores, 2026-12-21 07:30 to 08:55 UTC): routed with 0 DRC violations and hold met at
  both corners, but setup -146.8 ps at ss (+235.7 at ff) and 82 max-slew violations at ss. The
  same RTL's synthesised netlist, timed at ss with ideal clocks, had every block positive
  (worst +75 ps, kd_gbx_tx's read pointer).
- Cause: reg_addr_i arrives 300 ps after the mean clock edge by the SDC's budget; the read
  decode of 32 words (an inverter, two ANDs, a NAND driving the whole select through three
  slew buffers, then AND4/AND5 trees) takes about 780 ps at ss, and the tree adds 30 to 50 ps
  of skew against the capturing register. The slicer trims' registers in kd_top (-142.8 ps,
  from the echo search's state) and the receive FIFO's write pointer (-134.1) are the same
  kind: selects of wide fanout that synthesis maps to chains, bounded by the post-tree
  repair's worst 5 % of endpoints. The slew violations sit on those select nets and the reset's.
- Fix: not made in this round (a whole flow takes about 85 minutes on two cores). Next: the
  read address registered at the port (one more cycle of read latency), the trims' select
  registered apart from the search's state, and the repair given the slew nets at the slow
  corner; the flow's rows stay on signoff/pending with run fl's figures.
