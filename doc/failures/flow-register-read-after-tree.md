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
- Fix (abcd93a, b293833, 118c722): the register port registered (reg_addr_i, reg_wdata_i and
  reg_we_i taken on an edge: a write lands a cycle later, a read takes two core cycles; the
  interface contract and the cocotb bus say so); the refinement's threshold registered before
  kd_top's trim sum; the receive FIFO's write staged a cycle (the push as one enable an entry);
  the role strap registered at the port; the echo search's stage data registers (S1 to S3)
  and the transmit gearbox's half register without reset, so that the repair can size them
  up (the platform's flip-flop with an asynchronous reset comes in the weakest drive alone);
  the refinement's sums enabled by a register decided a cycle before. In the flow: slew and
  capacitance repaired to 80 % of the limits, the setup repair over every violating endpoint
  with its last gasp and a 30 ps margin, timing-driven placement.
- Result: run e (b81cb25, the first four of these) routed with setup -30.5 ps at ss (the
  echo search's shifter and the transmit gearbox's read pointer), no slew violation; run f
  (118c722, all of them; bench/flow.py on two cores, 2026-12-21 11:29 to 12:43 UTC) met every
  flow row: setup +40.0 ps at ss and +273.8 ps at ff, hold +38.8 and +10.4 ps, the router's
  DRC 0, no slew, capacitance or fanout violation, 19096 cells at 52.0 % of the core.
