# Forwarded clock: no enable, so the bring-up never reaches bidirectional mode

- Seen: kd_top drives fwd_clk_en_o, and the two-end protocol rests on it: each end idles
  from reset with its forwarded clock off, B starts its clock only after it has accepted A's,
  and an end acknowledges the far status word by pausing its clock. The lane had no way to
  do any of it: clk_tx ran from ck8 whenever the PLL pair ran (its predrv's idle tied low),
  and no lane port took fwd_clk_en_o. The logic bench gated each end's clock by the enable in
  its testbench alone, and the transistor lane bench held the trained codes as static
  levels, so no run tied the enable to the lane.
- Shown (a070c73): the logic bench's case reset_regs, both ends on their registers' reset
  values and B's start bit 200 ns after A's, with each forwarded clock free-running as the
  lane built it, ended with done set, no fail flag, no time-out and mode 0 at both ends
  (by hand on figures_tt.json.gz, 2026-12-22, 38 CPU s); with each clock gated by the enable,
  mode 1 at both.
- Fix: clk_tx takes the enable (lane port fwden): a flip-flop on ck2tx's fall, a second on
  its rise, two latches on a copy of ck8 about 17 ps late and one on ck8; its last latch
  shuts a gate on cd (a 24-fin header and a pull-down) while ck8 is low, and the predrv's
  idle follows through six slow inverters, so the wire goes from its last low to
  mid-level and back with whole pulses, whole word clocks at a time. The testbench's gate
  follows the cell: taken on ck2tx's fall and rise, applied from the next fall (a word
  clock later than the testbench's gate before).
- Attempt 1, one flip-flop: with the enable taken on ck2tx's fall and moved straight into
  ck8's latches, an enable that changed 15 ps before ck2's mid-crossing at ss left the
  flip-flop settling 10 ps late, past the first ck8 latch's window, and the wire stopped
  one ck8 cycle later than it restarted: 7 cycles missing, not a word's 4 or 8 (the clk_tx
  block deck's circuit by hand with a far clk_rx, the enable stepped 2 to 20 ps before
  ck2's fall at tt, ss and ff, 2026-12-22). The far end's word clock would have slipped two
  bits against its words. The second flip-flop gives the first 250 ps to settle: stepped
  12 to 17 ps before the fall, every corner missed 4 or 8 cycles.
- Attempt 2, the idle alone, its edge 5 to 11 ps after cd's fall: the pad went from its
  last high straight to mid-level, and the far clk_rx stayed high through the pause. The
  lane bench at tt (by hand, 2026-12-22) read its input 15.8 mV under its mid-level there,
  10 mV from the falling threshold: the clock's average at the far pad lies above the
  mid-level (up to 31 mV at ss), and the last high half-period lifts clk_rx's mid-level
  further, so at ss the input would reach the threshold.
- Attempt 3, the idle alone through four slow inverters (after the pad's last fall has
  begun, before cd's next rise): at ss the idleb settled 15 ps before cd's rise on the deck,
  and the lane bench at ss (by hand) lost 7 cycles. The gate on cd removed the race with
  cd's next rise. The 7 cycles stayed with the gate, from another cause: e4 comes 103 ps
  after a ck8 rise at ss in the lane, and the latch after it, closing at the next rise,
  took it half-written (its output crossed three times), so the stop came a ck8 cycle
  late. Clocking that latch and the next from a copy of ck8 about 17 ps late cured it (a
  rerun by hand of the same far-idle deck: 8 cycles, the latch's output crossing once).
