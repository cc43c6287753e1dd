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
- Fix: the logic is pipelined (d87bcce). kd_echo_search: the state machine stays at the
  front and each decision word goes down stages with its kind, lag and window ends: the
  history's words at the lag, the 21-bit window with the bits each regressor counts, the
  popcounts, the regressors, the sums, their signs, the steps and the codes after them, then
  the lag pair (two stages) and the best pair. Each block waits 6 cycles for its last word's
  steps (7 cycles more a block; the lag search 9 more at its end), so the logic bench's echo
  slot is 3936 cycles (the longest search at its settings 3820) and echo_beyond's 5040
  (5020). The sums are 14 bits and keep their high bits, one more and one less in registers,
  so that a word's carry only picks among them; the dead zone and the counts' compares come
  from registers. kd_prbs7_chk checks a word, counts its bad bits and adds them in three
  stages, its 32-bit counters in bytes with registered carries (every output two cycles
  later); kd_seq finds a slot's end by equality with its length less 2 from registers and
  takes t_q's high bits plus one from a register where its low byte carries; kd_offset_cal
  counts a trial's ones a cycle late (a drain cycle a trial); kd_top registers the th trims.
  The logic bench passes on d87bcce with every figure it printed before (failures 0, loops
  2, beyond-trim 1, modes 3, time-outs 2, eight two-end cases agreed, PRBS errors 0,
  injected 3); its echo_gap is 2.17 mV against 1.87 before, within the noise of a timing
  shift: with the echo-phases case's loop delay at 6 words instead of 5 the same two designs
  give 2.68 (before) and 2.06 mV (3a6087b, the same echo search). The lane's training on the
  model (tests/logic/train.py through train_gaps.py, tt figures, end A's gap to the model's
  least peak), before / 3a6087b: phases 0, 4, 8, 12 at the lane's seed 0.06, 1.87, 1.05,
  0.81 / 1.29, 2.54, 2.00, 1.07 mV; phases 2, 6, 10, 14 0.41, 0.67, 1.03, 2.54 / 0.70, 0.83,
  0.87, 1.72; phases 0, 4, 8, 12 at the next seed 1.63, 2.00, 1.25, 0.29 / 1.16, 1.84, 0.39,
  1.26: worst 2.54 / 2.54, mean 1.13 / 1.30 mV over the twelve, a phase moving up to 1.2 mV
  either way from one seed or timing to the next. Measured (make -C flow synth check, then
  openroad on 1_synth.odb with the ss Liberty and flow/kd_top.sdc: its 5 % derate, ideal
  clocks; the worst setup slack at each block's register inputs, 2026-12-21), before
  (1bd429d) and after (d87bcce): kd_echo_search -3729 -> +92 ps, kd_prbs7_chk -933 -> +284,
  kd_seq -651 -> +47, kd_offset_cal -143 -> +263, kd_regs +149 -> +162, the analog codes'
  ports (sa0_th_o, ...) -157 -> +263; hold at ss +4 ps or more. The registers went from 1931
  to 3181.
  The last misses (ea249f9, 23b403b, 64545b2): kd_regs registers its read data (a read takes
  one core cycle, as the interfaces document says; the logic bench already took the data an
  edge after the address). kd_fifo_async gets a staged reader, kd_gbx_tx's on ck2tx, with no
  decode or subtraction between the synchroniser and its registers: it finds its start by gray
  compares against codes made from the start pointer, registered with the seen pointer less
  Lead, and starts a word clock later at the entry it would have taken (its first low byte
  idle, every entry after on its old word clocks); its distance check runs on registered
  copies and stops a lost reader two cycles late; it reads through a one-hot entry select, and
  both FIFOs write through one. A first try that registered the decoded pointer moved the
  transmit latency by a core word at the logic bench's phases (every echo lag 16 bits longer)
  and echo_beyond missed (end A's lag search settled at lag 18, its codes never reaching a
  range end): the start must keep its entry and its word clock. Taking the start pointer plus
  one as that entry (23b403b) holds only while the seen pointer moves a step a cycle: it jumps
  as the reader leaves reset, and late_clock's end B started at another entry (lag 27 against
  90, its case still passing). kd_seq counts its pause by bytes with the borrow registered and
  makes the PRBS window's end (t_prbs - t_prbs / 4) of 6-bit chunks whose borrows pick between
  each chunk's difference and that less one; kd_echo_search takes a lag's first word as a pick
  after the lag sum's add. The logic bench on 64545b2 prints every figure as on d87bcce
  (failures 0, loops 2, beyond-trim 1, modes 3, time-outs 2, eight two-end cases agreed, PRBS
  errors 0, injected 3, echo_gap 2.17 mV) with the same lags and codes in its cases; the
  training at phases 0, 4, 8, 12 (train_gaps.py, the lane's seed, tt figures, on 64545b2,
  2026-12-21) gives 1.29, 2.54, 2.00, 1.07 mV with the same codes at end A as on 3a6087b.
  Measured as above on 64545b2 (2026-12-21), d87bcce -> 64545b2: reg_rdata_o -123 -> +563 (the
  read mux now ends at kd_regs' registers, +155), kd_gbx_tx's read pointer -185 -> +75 (its
  transmit word, -116 behind it, -> +138), kd_seq +47 -> +114 (its pause counter off the
  list), kd_gbx_rx's write on ck2rx +51 -> +79, kd_echo_search +92 -> +82, the th trims +112
  -> +144, kd_regs +162 -> +155, kd_prbs7_chk +284 -> +290, kd_offset_cal +263 -> +311, the
  analog codes' ports +263 -> +403; hold at ss +5.3 ps or more. The registers went from 3181
  to 3315.
- Left: no setup miss in the synthesised netlist at ss; three kinds of path stay under +100 ps
  (and more under the +150 ps wanted for wires and the tree): kd_gbx_tx's read pointer (+75:
  the run flag through the reader's priority into rptr_q), kd_gbx_rx's write on ck2rx (+79:
  the push, one register, drives the 128 entry flops and the pointers through a buffer tree),
  and kd_echo_search's sums (+82). The stock synthesis still lands the same RTL up to about
  100 ps apart (kd_echo_search +7 to +118 from one synthesis to the next on the way to
  64545b2, kd_seq +70 to +114), so a margin under 100 ps may close or open in the flow. The
  asynchronous group's recovery checks on the reset net (one driver, about 1600 pins, before
  placement buffers it) are no logic depth.
