# ser8 deck: one of four divider start states since ck8_buf drives it

- Seen: the ser8 block deck's check of the architecture's DR-8 (bench/blocks/ser8.sp,
  ser8_start_states_ok) reads 1 of 4 at tt, ss and ff in the clean-clone CIs of 2441262 and
  77f8cd0 and at the four crossed corners on f042265 (2026-12-21): copy 0 checks its three
  words clean, copies 1 to 3 each one wrong bit of three words. It read 4 of 4 at every
  crossing on 6bfb801. No row judges it (bench/crossed.py lists it as a block target).
- Cause: not yet found. The deck changed with ck8_buf (0e5fef1): the PLL pair now reaches ser8
  through ck8_buf about 20 ps later, and the PLL is low until its first rise, one ck8 edge
  fewer at the start, which exchanges the copies' start states; the read instants were set
  from that. Whether the reads of copies 1 to 3 fall on the wrong bit or ser8 drops one is
  not yet known. The lane's PRBS (0 errors at every corner) runs one start state.
- Fix: not made in this round. Next: the waves of copies 1 to 3 against their read
  instants; if ser8 misses, the divider's start into the first latches. Listed on
  signoff/pending (ser8_start_states); the review table's DR-8 row says it is open.
