# ser8 deck: one of four divider start states since ck8_buf drives it

- Seen: the ser8 block deck's check of the architecture's DR-8 (bench/blocks/ser8.sp,
  ser8_start_states_ok) reads 1 of 4 at tt, ss and ff in the clean-clone CIs of 2441262 and
  77f8cd0 and at the four crossed corners on f042265 (2026-12-21): copy 0 checks its three
  words clean, copies 1 to 3 each one wrong bit of three words. It read 4 of 4 at every
  crossing on 6bfb801. No row judges it (bench/crossed.py lists it as a block target).
  Again by hand on b81cb25 at tt (the ser8 deck alone through bench/lane.py's one_deck,
  2026-12-21): 1 of 4. In each of copies 1 to 3 the wrong bit is d7 of the third word
  (expected 0, read 1), and ngspice warns "upper limit 1212 should be 1200" in copy 1.
- Cause: the deck, not ser8. Each copy runs only as long as its check needs, and the runs of
  copies 1 to 3 (2.4, 2.28 and 2.15 ns) were set before ck8_buf. ck8 now rises at 130 ps +
  n*125 ps with no rise at 5 ps, so every copy's captures (ck2's falls) come one ck8 period
  later: copies 1 to 3 take their first word at 755, 630 and 505 ps (were 630, 505 and 380),
  and copy 0's first capture moved from 255 ps (before the check's 0.3 ns, so its first word
  was at 755) to 380 ps. The read of the third word's last bit, R1 + 1732.5 ps, fell at
  2487.5, 2362.5 and 2237.5 ps, past the ends of copies 1 to 3's runs; ngspice clamps an
  index past a vector's end to its last point, so the check read dout's last sample (high)
  as that bit, without an error. Copy 0 runs to 2.7 ns for its power and was not cut.
  ser8 itself serialises every word right from all four start states: with copies 1 to 3 run
  to 2.6 ns on the same deck, 4 of 4 at tt, every capture on the ck8 rise the start state
  predicts.
- Fix (c0b96bb): each copy's run is derived from its own start state in the deck: the first
  capture the check takes is at R1 = 130 ps + n*125 ps with n = 2, 5, 4, 3 for copies 0 to 3
  (the dividers' two-bit count from the stated state), and the run ends at R1 + 1765 ps,
  past the end of the third word's last bit: copies 1 to 3 to 2.52, 2.395 and 2.27 ns
  (355 ps of simulated time more over the four copies' 9.53 ns). A read past a copy's last
  time point is counted, and with any the deck prints no KD_DONE, so the bench fails rather
  than reading a clamped value: the deck of c0b96bb with copy 1 cut back to 2.4 ns by hand
  at tt (2026-12-21) failed ("2 reads past the end of their copy's run").
- Runs (the ser8 deck alone through bench/lane.py's one_deck, by hand, on c0b96bb,
  2026-12-21):

  | corner | ser8_start_states_ok | words checked | ser8_power_uw | ser8_out_edge_ps |
  |---|---|---|---|---|
  | tt | 4 | 12 | 80.59 | 7.88 |
  | ss | 4 | 12 | 74.07 | 11.99 |
  | ff | 4 | 12 | 93.45 | 5.64 |

  Power and edges are copy 0's, the same as on b81cb25 (its circuit did not change). The
  same deck with the waves written (by hand, 2026-12-21): at tt, ss and ff every copy takes
  its words at the same R (380 / 755 / 630 / 505 ps and every 500 ps after), and each bit is
  read 31.1, 21.2 and 25.0 ps from the nearest dout crossing at tt, ss and ff (the bit is
  62.5 ps). The read instants needed no change.
