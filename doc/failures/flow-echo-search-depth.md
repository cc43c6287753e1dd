# Flow: the echo search's datapath is four core cycles deep at the slow corner

- Seen: the first flow of kd_top at 1 GHz (bench/flow.py, 2026-12-21) misses setup at the
  slow corner by about 3 ns. The synthesised netlist, timed at ss with ideal wires and no
  derate, already misses by 3488 ps: 441 endpoints of kd_echo_search, up to 905 ps in
  kd_prbs7_chk and 620 ps in kd_seq; the flow's repair (sizing, buffering, pin swaps) moves
  the worst by under 15 %.
- Cause: kd_echo_search does in one cycle what is four or five cycles of logic on asap7 at
  0.63 V and 100 C: the lag select and Base - lag - 4, a 288-bit shift of the own-bit
  history, five 16-bit popcounts into the regressors, the accumulator's add, abs16, the sum
  with the previous lag and the compare into best_q (about 80 cells deep: 4.4 ns). The
  flow's settings can't reach it; no check is eased for it.
- Fix: the logic is pipelined (commit after 02052a6 on the pipe branch; the full logic
  bench passes on it with the same figures: failures 0, loops 2, modes 3, time-outs 2, eight
  two-end cases agreed, echo_gap 1.75 mV against 1.87 before). kd_echo_search: the state
  machine stays at the front and each decision word goes down stages with its kind, lag and
  window ends: the history's words at the lag, the 21-bit window, the popcounts, the
  regressors, the sums, their signs, the steps and the codes after them, the lag pair and the
  best pair; each block waits 6 cycles for its last word's steps (7 more cycles a block, the
  lag search 9 more at its end, so the logic bench's echo slot is 3936 cycles and
  echo_beyond's 5040). The sums are 14 bits, each keeping its high bits, one more and one
  less in registers, so that a word's carry only picks among them; the counts' compares
  and the dead zone are registered. kd_prbs7_chk checks a word in one cycle and counts it in
  the next (every output one cycle later); kd_seq compares a slot's end a cycle ahead and
  takes the PRBS window's end from registers; kd_top registers the th trims.
  Measured (openroad, the synthesised netlist, ss Liberty, flow/kd_top.sdc with its 5 %
  derate and ideal clocks, 2026-12-21): the clk group's worst setup slack went from -3729 ps
  (kd_echo_search; kd_prbs7_chk -933, kd_seq -651) to RESULTS.
- Left: the stock flow's synthesis extracts every adder, counter and compare into chains
  of the kit's full- and half-adder cells (ADDER_MAP_FILE), which ABC then cannot
  restructure: a 24-bit counter or a 14-bit sum ripples through 14 to 24 cells of about
  45 ps each at ss, and the same RTL lands 100 to 200 ps apart from one synthesis to the
  next. The same RTL synthesised with ADDER_MAP_FILE empty (ABC maps the adders) has
  kd_echo_search at +124 ps, kd_prbs7_chk +122, kd_seq +25. Two paths are not the echo
  search's: kd_gbx_tx's FIFO read pointer on ck2tx (-180 to -380 ps: the gray pointer's
  decode, the distance and the compare in one 500 ps cycle; a register after the decode
  would cure it at the cost of one ck2tx cycle of latency), and reg_rdata_o (-100 to -140
  ps: the register read is combinational from reg_addr_i, 300 ps in and 300 ps out of the
  1000 ps budget).
