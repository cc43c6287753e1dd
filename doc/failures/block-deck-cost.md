# Blocks bench: 534 CPU s at tt against 5 minutes

- Seen: the first lane's block decks took 534 CPU s at tt (clock path 264, ser8 110, slicer
  90, des8 56), with four more decks to come for the model (echo, pulse, supply; 2026-12-20).
- Cause: the clock path ran one 760 ps transient for each of its 64 codes at 0.5 ps steps;
  ser8's four copies ran at 2 ps steps.
- Fix: the clock path walks all 64 codes in one transient, 500 ps a code, at most 2 ps steps
  (range 84.8 against 85.2 ps, largest step 1.54 against 1.44 ps, CPU 82 s, then 55 s);
  ser8's deck tried at most 4 ps steps (the same words at tt, 70 s), but at ff that run
  stopped with "timestep too small" at 403 ps (node xs0.xd4.kan), so it stays at 2 ps.

## Third look (2026-12-20): the clock-path and slicer decks

- Seen: the blocks bench at tt (commit ad77906) spent 105 CPU s on the clock-path deck and
  60 on the slicer deck, which CI runs six times; the aim was 50 and 30. Profiled by
  ngspice's rusage (the two decks of ad77906 run alone at tt, 2026-12-20): the clock path's
  64-code walk took 70 of its 82 s, 20 385 time points, each at the 2 ps cap or cut by a PWL
  corner (no step was shortened by the truncation error), 3.5 Newton iterations a point and
  91 % of the time in loading the devices; its supply-sensitivity run 6 s, its still-wire run
  6 s. The slicer: decision times 6 s (at the 1 ps cap), setup/hold 13 s, offsets 17 s, the
  lane seed's two instances 7 s, capacitance and noise 0.6 s.
- Cause: the cost is time points times device evaluations, and the time points are set by
  the step cap and the sources' corners, so the figures are those of that grid. Tried and
  dropped (tt unless named): a 4 ps cap on the walk moved the delays by up to 2.2 ps; a 4 ps
  cap on the offset runs left the latch unresolved (the bisections ran to the ends of their
  ranges); reltol 2e-3 or vntol 0.1 mV saved 2 to 3 % of the iterations; tstep 2 ps
  instead of 1 ps changed nothing (the output grid is not the cost). A code switched less
  than a period before the edge it is timed on did not settle: 62.5 ps before it kept tt
  within 0.07 ps but moved the ss codes that switch bits off by up to 0.65 ps (code 60),
  30 ps before it moved code 32 at tt by 0.12 ps, 12.5 ps before it code 4 by 0.33 ps.
- Fix: only what no figure reads goes. The clock path: a code's window ends at the first
  period after its edge has reached ck (followed on the time points while the run is
  stopped; the bits are set while stopped and ramp over 5 ps as before), 500 ps at most as
  before: 375 ps a code at tt and ff (250 ps for ff's fastest codes), 375 then 500 ps at ss;
  the still-wire run at 10 ps steps (the pad moves in 100 ps segments); the supply's value
  read from its source instead of an operating point. The slicer: the stimulus parts A and
  B are delayed past the runs that do not use them, so their PWL corners no longer cut
  those runs' steps; the decision-time and setup/hold runs at 2 ps steps; no operating
  point for the supply's value.
- Result, the decks of this change against those of ad77906 at each corner (2026-12-20):
  the same figures within 0.15 ps for every delay (tt 0.03, ss 0.04; ff 0.15 in its first
  codes, whose windows are now 250 ps), the largest step within 0.006 ps and monotonic at
  every corner, the supply sensitivity unchanged, duty within 0.02 %, skew within 0.01 ps,
  still-wire p-p within 0.0012 mV; powers within 1 % (clk_buf +0.86 % at tt: the old
  window ended on the next code's first ramp, and its two-period average moved by as much
  when it slid by 5 ps); slicer decision and clock-to-q times within 0.18 ps, setup/hold
  within 0.08 ps (one level's setup within 0.38 ps, ff), offsets, trims, capacitances and
  noise unchanged; the blocks bench's model_tmargin_ui within 0.0013 UI and
  model_eye_height_mv within 0.07 mV. Newton iterations (independent of the machine's load),
  then CPU s by wait4 with the two decks run side by side on the loaded machine:

  | deck       | tt                           | ss                          | ff                          |
  |------------|------------------------------|-----------------------------|-----------------------------|
  | clock path | 81 532 → 59 626; 103 → 81 s  | 76 139 → 65 423; 68 → 60 s  | 85 223 → 59 562; 80 → 67 s  |
  | slicer     | 61 233 → 48 202; 40 → 29 s   | 60 824 → 48 069; 54 → 49 s  | 60 854 → 47 738; 52 → 43 s  |

  The blocks bench with this change (two workers, tt/ss/ff) gave the clock path 68/77/80 s
  and the slicer 48/40/48 s; an earlier run of nearly the same decks gave 66/69/72 and
  33/35/44 s, so on this machine a deck's CPU moves by up to a third from run to run.
- Not met: 50 and 30 s at tt. What is left is the walk's 64 windows, each one period of
  settling plus the path's delay (375 ps at tt and ff, mostly 500 ps at ss), and the
  slicer's 129 bisection decisions and 48 stimulus periods, one clock period each, at the
  steps that fix their figures.

## Fourth look (2026-12-20): the ser8 and des8 decks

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
- CPU (same day, by hand, on the shared machine, where one deck's ngspice CPU by wait4 varied
  up to twice from run to run): at tt the old ser8 took 138 to 173 s (8 runs, median 157),
  the new one 55 to 92 s (8 runs, median 75); the old des8 48 to 90 s (11 runs, median 73),
  the new one 28 to 59 s (12 runs, median 46). As work, which the load does not move (Newton
  iterations times FinFETs, new against old): ser8 0.54, 0.56 and 0.47 at tt, ss and ff,
  des8 0.64, 0.65 and 0.58. ser8 meets 80 s at tt, narrowly; des8 does not meet 40 s: what
  remains is 2 ps steps over copy 0's 3 ns (its power from 1 to 3 ns) and copy 1's 2.45 ns.

## Fifth look (2026-12-21): the switch PLL's pair and the supply deck's data without breakpoints

- Seen: the blocks bench at tt (`KD_CORNER=tt taskset -c 6,7 python3 bench/lane.py blocks`,
  two workers, the decks of 2441262, 2026-12-21 05:05 to 05:13 UTC) took 656 CPU s: slicer
  160, ser8 101, echo 86, clock path 86, replica 51, des8 45, clk_tx 45, supply 41, pulse 17,
  drv and its code sweep 14, ck8buf 12. Of these, five decks (the model's: clock path,
  slicer, echo, pulse, supply) run again in each corner's lane bench and in the wireload
  bench, so a second saved on them is about eight in CI, one on the others about four
  (three corners and the planted slicer fault's rerun at ss).
- Cause: as in the lane deck (the failure note "Lane: three CPU seconds a simulated bit,
  against the plan's one", Third look), every corner of a PULSE or PWL source is a
  breakpoint, after which ngspice cuts its step to a tenth and at first order. The ck8buf,
  clk_tx and supply decks drive ck8_buf from the PLL's PULSE pair (four corners a period
  each), and the supply deck's data, its complement and the fifteen neighbours' currents
  were PWL sources (about six corners a UI).
- Fix: in the ck8buf, clk_tx and supply decks the PLL pair is a behavioural source of the
  same trapezoid (B ... V = {vdd}*max(0, min(1, ...)) of the time modulo the period; equal
  to the PULSE source within 1e-13 V over 2 ns at 0.05 ps steps, by hand), and the supply
  deck's data and neighbours' currents are written by bpwl() as the lane deck's are.
  Commit 2b11352.
- Result: each deck of 2441262 and of this change run alone (bench/lane.py's one_deck at
  the corner's impedance code, by hand, 2026-12-21), the two side by side on cores 6 and 7,
  CPU s by wait4, and every figure the deck prints that moved:

  | deck, corner | CPU s before → after | figures that moved (before → after) |
  |---|---|---|
  | clk_tx tt (two runs each) | 48.2, 48.7 → 41.8, 40.0 | skew 2.049 → 2.038 ps (row ≤ 3); power 1887.4 → 1887.6 µW |
  | clk_tx ss | 44.9 → 42.0 | skew 1.199 → 1.204 ps; power +0.02 % |
  | clk_tx ff | 49.6 → 44.9 | skew 2.169 → 2.178 ps; power +0.03 % |
  | supply tt (two runs each) | 45.9, 49.3 → 37.2, 41.7 | noise 4.5047 → 4.5049 mV; rails' common mode p-p 6.805 → 6.809 mV |
  | supply ss | 47.1 → 33.1 | noise −0.0009 mV; common mode p-p −0.0007 mV; clkrx_still_toggles 0 → 0 |
  | supply ff | 43.3 → 34.7 | noise −0.0006 mV; common mode p-p −0.009 mV; clkrx_still_toggles 0 → 0 |
  | ck8buf tt (two runs each) | 13.8, 12.2 → 12.7, 12.2 | skew 0.283 → 0.281 ps (row ≤ 1); duty 49.743 → 49.740 % |
  | ck8buf ss | 13.5 → 13.1 | skew −0.001 ps; duty −0.005 %; power +0.19 % |
  | ck8buf ff | 15.0 → 13.8 | skew +0.005 ps; duty −0.005 %; rise +0.08 ps; power +0.20 % |

  clk_tx took 1467 time points and 5317 Newton iterations at tt before, 1254 and 4728 after.
  At ss the mid-level still wire's start-up (clkrx_still_startup_mid, counted over the
  whole run, the failure note "Supply deck: clk_rx's still wire at mid-level counted one
  edge at the start") went from 1 to 0: whether the balanced latch resolves with an edge
  depends on the last digits, as that note says; the row's count after the start-up stays 0.
  The whole blocks bench at tt (the same command, 2026-12-21 05:21 to 05:28 UTC, this change
  with the other decks of 2441262) took 602 CPU s against 656; every figure it prints is the
  same as before but those of these three decks above and the model's, which moved by
  model_tmargin_ui −0.000001 UI, model_residual_mv +0.001 mV and model_sigma_a_mv
  +0.00003 mV.
- Tried and not kept (tt, by hand, 2026-12-21, each against its deck of 2441262 side by
  side): the echo deck's PLL pair as the same behavioural source cut its CPU from 86 to 77 s
  (5254 to 4616 time points), but the line's own steps came out about 0.2 ps later (4.2 mV
  on their edges): the launching clock edge lies outside the paced windows, at 4 ps steps,
  where the corners had held the step down. The clock path's trapezoid as a behavioural
  source first stopped its operating point (source stepping does not scale a B source);
  with its swing from a DC source it cut 84 to 73 s but moved every delay by +0.07 to
  +0.17 ps and ckb's offset by +0.035 ps (row ±1): the delay table is what the model's
  delay code is chosen from, and the lane's coded sampling instant at tt is 2.80 ps against
  3. The slicer deck's parts A and B as pwl() sources cut 154 to 148 s and moved the
  aperture's centre by −0.05 ps and setup and hold by up to 0.1 ps. None of these is kept.
- Not met: the decks still cost about 600 CPU s a corner at tt. What is left is the same as
  in the looks above: step caps that fix figures, and the transistors they carry.
