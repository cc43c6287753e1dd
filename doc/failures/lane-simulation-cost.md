# Lane: three CPU seconds a simulated bit, against the plan's one

- Seen: the first transistor lane decks at tt (about 960 FinFETs): 207 s of CPU for 48 UI with
  0.5 ps steps, 140 s with 1 ps; the architecture (§7 Budgets; DR-5) plans about one CPU second
  a bit. With 2 ps steps the line's edges moved by up to 42 mV, so 1 ps stays.
- Cause: device evaluation (BSIM-CMG through OSDI) takes 110 of 131 s; about 3.4 Newton
  iterations a time point at 0.84 ps a point.
- Fix, so far: shorter runs, not cheaper bits. The echo search trial is 32 decisions after
  0.9 ns; the clock-path and replica decks start first and the lane waits only for them; the
  residual and PRBS runs go side by side. The lane at tt costs about 770 simulated bits and
  about 30 CPU minutes; three corners fit the CI's hour only on 8 cores.

## Second look (the lane on the logic's codes)

- Seen: the first lane's deck at tt, 32 UI with both ends sending and the neighbours switching
  (a scratch copy of commit 933333d, 2026-12-20, CPU seconds of ngspice by wait4 on a loaded
  machine): 258 s with at most 1 ps steps, 180 s with at most 2 ps (line − vref within
  1.51 mV of the 1 ps run at every point), 213 s at 1.5 ps; the gear method and reltol 2e-3
  cost the same as the first. The operating point alone took 71 s (direct Newton fails,
  dynamic gmin stepping converges), and 97 s with every latch's storage node and the slicers'
  outputs held by .ic as well: holding the states does not let direct Newton converge.
- Cause: the earlier "2 ps moved the edges by 40 mV" was the output grid (tstep) at 2 ps, not
  the internal step; the operating point's cost is in gmin stepping over the whole lane.
- Fix: at most 2 ps internal steps on a 1 ps output grid; the transistor lane no longer
  trains (R-5), so two runs a corner remain, each with one operating point.

## Third look (2026-12-20, the lane's cost a bit)

- Seen: the lane at tt by hand (a checkout of ad77906, 2026-12-20, this machine under other
  workers' load): 1075 CPU s for 319.6 simulated bits, 3.36 a bit (the residual run 472 s,
  3.11 a bit; the PRBS run 603 s, 3.59 a bit). Both runs' decks cut at 2 ns, with ngspice's
  `rusage all`: the PRBS deck took 131 s, of which loading the matrix (device evaluation)
  112 s, factoring 11 s, solving 2.6 s, step control 3.2 s; 1532 time points, 5601 Newton
  iterations (3.7 a point), 4888 equations. A profile of the same deck: the BSIM-CMG library
  55 % of the CPU, its exp/log/pow 15 %, ngspice itself 27 %. The lane has 1160 BSIM-CMG
  instances; one iteration costs about 18 ms.
- Time points: 44 a UI (residual) and 48 (PRBS) at steps of at most 2 ps, against 31 if every
  step were 2 ps. Every corner of a PWL or PULSE source is a breakpoint, and ngspice takes the
  step after a breakpoint at a tenth of the last one (0.2 ps) and at first order, then doubles
  it back: the deck has 3.9 breakpoints a UI far end idle (ck8's two corners, the far clock's
  two; the far data's corners fall on the same instants) and 6.6 with the neighbours
  switching (their pulses add three). The traces' T lines set none (rel=10): with every
  source written as a behavioural source (`B ... V = pwl(time, ...)`, no breakpoints) 968 of
  1026 steps were exactly 2 ps, 1042 time points and 4182 iterations against 1532 and 5601.
  The truncation error never limits a step at 2 ps. The other candidates, on the same deck:
  trtol=1 with 3 or 4 ps allowed, 1736 and 1784 points and errors 1.6 times larger;
  reltol 2e-3, 4 % fewer iterations; reltol 1e-4, the truncation error binds (28 % more);
  vntol 1e-5, 2 % fewer; abstol 1e-9, 0.4 % fewer; `.option klu`, the factor and solve in
  half the time (2.3 to 1.1 s of 21 s on a 0.5 ns deck) with the same waveforms within
  2 uV; the output grid (linearize, wrdata) under 0.2 s.
- Accuracy: against a run at 0.5 ps steps (the 2 ns PRBS deck), the error is spread evenly
  over the UI and grows as the step squared. The receive clock chain carries the timing
  error: ckipad's crossings lie within 0.03 ps of the fine run, ck's 0.5 ps late. With the
  2 ps steps and their breakpoints: line - vref 0.209 mV rms, 1.18 mV worst at the
  decisions, decision instants 0.56 ps; without breakpoints at 2 ps: 0.303 mV, 1.59 mV,
  0.68 ps; at 1.8 ps: 0.237 mV, 1.20 mV, 0.54 ps; at 1.7 ps: 0.209 mV, 1.11 mV, 0.485 ps
  (far end idle: 1.7 ps, 0.26 mV and 0.49 ps at the decisions against 0.38 mV and 0.58 ps).
- Cause: the CPU goes to device evaluation, and a third of the time points were spent
  after the sources' breakpoints, where they bought little accuracy: the steps are set by
  the maximum step, not by the truncation error.
- Fix: the lane deck writes its sources (ck8 and ck8b, the words, the far end's data and
  clock, the neighbours' currents) as behavioural pwl() sources with the same points, at
  most 1.7 ps a step (as accurate as the 2 ps steps with breakpoints, by the figures above),
  and starts from initial conditions with KLU (the operating-point ways keep the default
  solver their record was made with; vdds leaves the .ic list, where KLU cannot hold a node
  with nothing on its diagonal; it is tied to vddl by the 0 V probe). ngspice's pwl()
  carries its first and last segments on as straight lines: a word bit whose last edge was
  at 8.9 ns rose to 18 V by 9.15 ns and lifted the die 0.2 V at the next ck2tx edge (the
  first full run of the fix stopped at the own-bits check); each list now ends with a point
  1 s on at its last value, and every source of both decks equals the PWL or PULSE source it
  replaces within 1e-13 V over the whole run.
- Result (tt, that checkout, 2026-12-20; the lane's transistor runs on the codes of the run
  above, its blocks and training being unchanged: the same figures.json and codes): Newton
  iterations 25306 to 22796 far end idle and 30137 to 25286 with both ends sending (13 %
  fewer in all), time points 14833 to 11903, factor and solve 136 to 60 CPU s. CPU seconds
  of the two runs: 1075 before and 787 after (3.36 and 2.46 a bit), and again an hour
  later, one pair after the other, 1214 and 1088 (3.80 and 3.40): one iteration took 18 to
  21 ms as the other workers' load came and went, so the CPU seconds of one run carry about
  15 %. The figures
  before, after and at 0.5 ps steps with breakpoints (the same decks, 1349 and 1603 CPU s):
  errors 0, 0, 0; eye 192.36, 192.22, 192.77 mV; residual echo 17.99, 18.11, 18.36 mV;
  supply noise 12.142, 12.146, 12.158 mV; transmit skew 1.419, 1.410, 1.397 ps; energy
  0.29567, 0.29565, 0.29555 pJ a bit; sampling offset sa0 0.25, 0, 0.25 and sa1 4.75, 4.75,
  4.5 ps. Eye width 0.760, 0.752, 0.760 UI: the bench reads the width on a 0.5 ps grid
  (0.008 UI); where its edges cross zero, interpolated, the widths are 0.7653, 0.7642 and
  0.7648 UI, the same within 0.001 UI. One grid step moves model_margin_err_pct from 17.8 %
  to 20.2 % (its limit is 20 %).
- Why not 2 CPU s a bit: every step now sits at the maximum step, about 3.9 iterations a
  point and 150 iterations a bit, each evaluating 1160 BSIM-CMG instances. Two CPU seconds a
  bit at 18 ms an iteration needs about 28 % fewer iterations; the step would have to grow
  to 2.3 ps or more, and the error grows as its square (1.8 times the present). Looser
  Newton tolerances save at most 4 %. What is left is the device count (the delay line's
  and the trims' devices, later work's) or a cheaper device evaluation.

## Fourth look (2026-12-21): the training's cost a phase

- Seen: the lane bench's training (the RTL's two-end bring-up on the model, tests/logic/
  train.py, at 16 phases) took about 300 CPU s a corner in the clean-clone CI of 2bb9847, and
  CI runs it five times (the lane bench at tt, ss and ff, the wireload bench's two chains).
  Each phase was its own call of train.py: a Python start, the model's starting codes, an
  Icarus build and the simulation.
- Cause, at tt by hand (2026-12-21, a phase of 2441262 on the tt figures of
  tests/cases/model): 20.6 CPU s a phase, of which the call's own start about 2.3 s (imports
  0.3, the model's starting codes 1.0, the Icarus build 0.6, the cocotb runner 0.3) and the
  simulation the rest: cocotb's profile (this change, the same phase) gave 8.9 s to Python in it (EndModel.words 5.2 s
  with the profiler on, 4712 calls of a chunk of 8 words) and the remainder is Icarus on the
  two kd_top ends (9.8 us simulated).
- Fix (commit c74ddde): train.py takes several phases and runs them one after the other on
  one Icarus build and one set of starting codes, each its own bring-up from reset in its own
  folder, with a result file a phase; the lane deals its 16 phases to one such call a worker
  (as many calls as the cores it may use). EndModel.words checks and builds a chunk's words
  as arrays (the same arithmetic in the same order; the decisions of 4000 chunks with idle
  words, far-idle words, cal and code changes are identical to 2441262's), and the logic
  bench's links pack and unpack bytes by table.
- Result: the lane's training (bench/lane.py's train_codes, 16 phases, seed 1) of 2441262
  and of this change on the figures.json of the blocks bench at tt (2441262, 2026-12-21
  05:05 UTC), CPU s of the training's processes (getrusage):

  | training, corner | workers | CPU s, 2441262 → c74ddde | wall s | codes |
  |---|---|---|---|---|
  | 16 phases, tt (side by side, cores 6 and 7, 05:31 to 05:37 UTC) | 1 | 303.8 → 261.9 | 347 → 290 | identical at every phase, both ends, and the modes |
  | 16 phases, tt (one after the other on cores 6 and 7, 05:58 to 06:03 UTC) | 2 | 327.0 → 269.8 | 187 → 143 | identical, and the same as with one worker |
  | phases 2, 7, 11, 15, ss (model decks of 2441262 at ss; 05:55 UTC) | 1 | 79.4 → 67.7 | | identical, both ends |

  At tt the worst phase (14), its codes (ec 39, ee 3, h1..h4 −3 −7 3 2, g2 3, g3 4, trims
  29 31 24 35, dly 47), the model's residual there (15.036 mV), its least peak and the echo
  gap are the same. The saving is about 3 CPU s for each call of train.py no longer made (15
  of 16 on one worker, 14 on two, 8 on eight, where a call runs two phases): about 40 to 55
  CPU s a training on one or two workers and about 25 on eight; the machine's load moves
  one training's CPU by about 8 % from run to run (304 and 327 s for the same work above).
- The whole lane bench at tt, 2441262 against 64703b6, side by side on one core each
  (`KD_WORKERS=1 KD_CORNER=tt taskset -c 6 (7) python3 bench/lane.py lane`, 2026-12-21
  06:10 to 06:49 UTC): the training's processes 311 → 268 CPU s, the model's decks 422 →
  412 (the supply deck's behavioural sources, the failure note "Blocks bench: 534 CPU s at
  tt against 5 minutes", Fifth look), the two transistor runs 1148 → 1184 (the same decks
  on the same codes: the machine's load), cpu_s 1881 → 1864. The same codes at all 16
  phases (the supply deck's figures moved by 0.0002 to 0.004 mV), and every lane figure the
  same to the last digit printed: errors 0, eye 186.938 mV and 0.810483 UI, sampling offset
  1.23299 ps, skew 2.01494 ps, supply noise 12.9171 mV, energy 0.315997 pJ/bit, residual
  echo 10.8023 mV, model_eye_err_pct 4.62893, model_margin_err_pct 8.52336, echo_gap_mv
  2.53651; the model's residual at the worst phase 15.0364 → 15.0373 mV and
  model_tmargin_ui 0.442581 → 0.44258.
- Not met: what is left is about 16 CPU s a phase in the simulation itself, Icarus on the
  RTL and the model's Python about even, both unchanged (the RTL is the product; the
  model's words were already one call a chunk of 8).
