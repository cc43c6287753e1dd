# Blocks bench: 534 CPU s at tt against 5 minutes

- Seen: the first lane's block decks took 534 CPU s at tt (clock path 264, ser8 110, slicer
  90, des8 56), with four more decks to come for the model (echo, pulse, supply; 2026-12-20).
- Cause: the clock path ran one 760 ps transient for each of its 64 codes at 0.5 ps steps;
  ser8's four copies ran at 2 ps steps.
- Fix: the clock path walks all 64 codes in one transient, 500 ps a code, at most 2 ps steps
  (range 84.8 against 85.2 ps, largest step 1.54 against 1.44 ps, CPU 82 s, then 55 s);
  ser8's deck tried at most 4 ps steps (the same words at tt, 70 s), but at ff that run
  stopped with "timestep too small" at 403 ps (node xs0.xd4.kan), so it stays at 2 ps.

## Third look (2026-12-20): the ser8 and des8 decks

- Seen: ser8 159 and des8 77 CPU s at tt (blocks bench, commit ad77906). Run again by hand on
  the shared machine the same day (ngspice CPU by wait4): ser8 138 to 195 s and des8 48 to
  99 s over tt, ss and ff, the spread mostly the machine's load.
- Cause: ser8's 1,840 FinFETs included the bench's 32 launch latches and their four clock
  inverters (328). The clock sources' corners are breakpoints, after each of which ngspice
  cuts its step to a tenth: 1,623 time points for ser8's 2.7 ns where 2 ps steps give 1,388
  (des8: 2,069 for 3 ns). The operating points took 500 (ser8) and 1,200 (des8) Newton
  iterations of gmin stepping, about 13 % of each run; des8's first divider came out of it
  metastable. Every copy ran as long as the longest check: ser8's copies 1 to 3 and des8's
  copy 1 ran to 2.7 and 3 ns for checks that end at 2.11 to 2.43 ns.
- Not a cause that can go: the step. BSIM-CMG's charges do not limit ngspice's step in these
  decks (in a one-copy ser8 run trtol 1 instead of 7 gave the same time points; the wire
  capacitors' charges lie under chgtol), so the maximum step is the only control, and at ff
  a divider's stacked node (mwp, mwn, sn) stops converging ("timestep too small") above
  about 3 ps: ser8 at 3 ps with pulse clocks and at 3.2 ps with the clocks below, des8 at
  3.5 ps. With the clocks below both passed at 3 ps on every corner (ser8's output edge then
  0.35 ps off at tt), and the final ser8 at 2.5 ps at ff. Written as B-source pwl, des8's
  slicer outputs stopped a run the same way at 2 ps (node ck4b_0, tt). Both decks stay at
  2 ps, below the failures by 1.5 times or more.
- Fix, in both decks: the clocks are B-source expressions of the same trapezoid (no
  breakpoints); every divider's and latch's state is stated by .ic and the operating point
  found by source stepping alone (about 90 iterations for ser8, 60 for des8; des8's dividers
  as its gmin stepping left them to resolve, so the clock phases and figures are those of
  before); each copy runs in its own circuit (circbyline) only as long as its check needs:
  ser8's copy 0 to 2.7 ns for its power, copies 1 to 3 to 2.4, 2.28 and 2.15 ns (three
  complete words each, as before); des8's copy 0 to 3 ns, copy 1 to 2.45 ns (three words
  where it had four). Alone, one ser8 copy takes the same time points as the four together
  (1,623) and a quarter of their work, so the split saves only through the shorter runs.
- Fix, ser8: the bench's word register is behavioural (a smooth switch onto 1 fF and a
  buffer for each bit, transparent while ck2 is low as the latches were). What ser8 sees of
  it: on ck2, two MOS capacitors of 14 p and 8 n fins, set so that ck2's edges stay within
  0.7 ps and its buffer's current within 1.6 % of the transistor register's (tt, ss, ff);
  on each input, 6.8 kohm with 0.2 fF at the node (4.5 ps edges, 20-80 %, against 4.2 to
  4.4 ps); the word follows a fall of ck2 after 11.2 ps (11.6 ps before), which keeps
  ser8's hold margin in the start states where the word changes while ck2 is high. efir's
  latches stay as the load on fa and fb. 1,520 FinFETs.
- Result (same day, by hand; "before" the decks of commit ad77906): every figure as before.
  ser8_start_states_ok 4 and ser8_words_checked 12 at tt, ss and ff; ser8_power_uw 82.022,
  75.057, 94.633 against 82.010, 75.029, 94.638 (tt, ss, ff; within 0.04 %);
  ser8_out_edge_ps 8.040, 12.277, 5.715 against 7.996, 12.263, 5.756 (within 0.05 ps).
  des8_ok 1, 0, 1 as before (ss: copy 1, 2 wrong bits, as before); des8_power_uw 55.502,
  50.210, 64.951 against 55.474, 50.171, 64.872 (within 0.13 %), its core and divider parts
  within 0.2 %. A deck with two of ser8's inputs swapped in copies 0 and 2 printed
  ser8_start_states_ok = 2; des8 with q0 and q1 swapped in copy 0 and two outputs in copy 1
  printed des8_ok = 0 (tt).
- CPU (same day, by hand, each deck before and then after at each corner, ser8 and des8
  side by side; the machine shared with other runs): ser8 158.8 -> 74.5 s at tt, 169.4 ->
  83.2 at ss, 151.7 -> 66.1 at ff; des8 60.2 -> 27.6, 73.3 -> 52.4, 99.4 -> 46.6. Over all
  runs at tt the new ser8 took 55 to 112 s (6 runs), des8 28 to 57 s (9 runs, median 45);
  the old des8 48 to 79 s (median 76). Counted as work, which the load does not move
  (Newton iterations times FinFETs, tt): ser8 0.54 of before, des8 0.64 (0.50 and 0.57
  counting an iteration of the old gmin stepping as two, as its times showed). ser8 meets
  80 s at tt; des8 stays above 40 s in most runs: its remaining cost is 2 ps steps over
  copy 0's 3 ns (power from 1 to 3 ns) and copy 1's 2.45 ns.
