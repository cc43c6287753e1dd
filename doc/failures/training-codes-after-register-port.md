# Training: a cycle more on the register port moves the codes into another valley

- Seen: the clean-clone CIs of 82691b8 and e09573d (2026-12-21, identical figures), the first
  after the register port was registered (abcd93a: a write lands a core cycle later, a read
  takes two). The logic bench's codes at all 16 phases are the same as before, but the lane's
  training (tests/logic/train.py through the cocotb bus) ends elsewhere at some phases: at
  tt phase 3 ec 22 and h1 15 (ec 20, h1 15 before) and phase 4 ec 38, h1 0 (ec 42, h1 -3).
  The lane's worst phase moved from 4 to 3 at tt and to 1 at ss and ff. Then:
  - at tt the lane's amplitude residual on steady own bits is -1.09 mV against the model's
    -2.55, 1.37 ec steps apart (within one step at every corner in the CI of 77f8cd0);
  - the eye width at tt fell from 0.854 to 0.715 UI and the sampling offset is 2.94 / 1.77 /
    2.98 ps at tt / ss / ff (2.62 / 1.06 / 2.02 before; limit 3, met);
  - with the wire loads doubled at ss the training ends with ee at its range end (0): residual
    echo 31.5 mV against the model's 15.3 (16.2 against 15.0 with ee 2 before), margins
    -19.06 mV and +2.77 ps against the loads as drawn.
- Cause: the training drives each end's bring-up through register writes and polls; a cycle
  more on each moves when the codes are written and the searches start against the model's
  words, so the sign-sign LMS and the refinement walk different paths. Where the model's peak
  has two valleys (the replica's amplitude ec traded against the first tap h1, or ee against
  h1 at the slow corner with doubled loads) the search can settle in either; the lane and
  the model part most where ec is far from its calibrated value.
- Fix: not made in this round. The codes are the RTL's own outcome, and every locked row is
  met with them except echo_gap at ss. Next: the search's starting codes or its ec frame
  held nearer the model's ec (so that h1 does not take the amplitude's share), then the lane
  at tt and the wireload bench again. Listed on signoff/pending (echo_amplitude_model,
  wireload_echo_range, lane:spec:echo_gap).
- Again in the clean-clone CI of 58183e5 (2026-12-22), after clk_tx took the forwarded
  clock's enable (the testbench's gate a word clock later, ck8 carrying 5 gate fins more
  in the block decks): the training ends at phase 1 with ec 39 and h1 -3 at tt, phase 3 at
  ss, phase 1 with ee at its range end at ff; the amplitude residual lies within one ec
  step of the model's at every corner (echo_amplitude_model off signoff/pending), and
  echo_gap reads 1.97 / 1.92 / 2.99 mV (unmet at ff, where it was met). A training on the
  same figures with the testbench's gate as before gave other codes again (phase 0 at ss,
  ec 10, h1 15, echo_gap 3.50 mV, by hand): the end points follow small changes of the
  model's figures as much as the gate's latency.
