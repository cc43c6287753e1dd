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
- Left: the synthesised netlist misses the +150 ps wanted for wires and the tree on four
  kinds of path. kd_seq's pause counter (pc_q, a 16-bit decrement, +47) and kd_echo_search's
  sums' carry-select (+92): the stock flow's synthesis extracts adders, counters and
  compares into chains of the kit's half- and full-adder cells (ADDER_MAP_FILE), about 45 ps
  a bit at ss, and the same RTL lands up to 100 ps apart from one synthesis to the next
  (kd_echo_search +67 on fb0f3a9, +39 on 3a6087b, +92 on d87bcce; fb0f3a9 with
  ADDER_MAP_FILE empty: +80). Two are not the echo search's: kd_gbx_tx's FIFO read pointer
  on ck2tx (-236 before, -131 to -380 after from one synthesis to the next, -185 on d87bcce,
  its RTL unchanged: the gray pointer's decode, the distance and the compare in one 500 ps
  cycle; a register after the decode would mend it at the cost of up to one core cycle of
  transmit latency), and reg_rdata_o (-279 before, -123 after: the register read is
  combinational from reg_addr_i, with 300 ps in and 300 ps out of the 1000 ps budget). The
  asynchronous group's recovery checks on the reset net (one driver, about 1600 pins, before
  placement buffers it) are no logic depth.
