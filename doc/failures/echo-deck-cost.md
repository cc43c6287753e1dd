# Echo deck: CPU cost

## Cost (2026-12-20)

- Seen: the echo block deck took 93.0 CPU s at tt in the blocks bench (92.1 at ss, 96.1 at
  ff; ngspice by wait4, commit ad77906, 2026-12-20), and CI runs it six times. Newton
  iterations of its circuits, each run alone at tt: copies 2,825 on 1,319 transistors,
  lags 3,020 on 480, data-tap staircase 2,630 on 340, line 10,435 on 76, ec staircase
  4,867 on 90; the copies run was half of the deck's CPU.
- Cause: the line and copies runs stepped at 1 ps over their whole spans, though only
  their steps' edges need it (at 2 ps everywhere the edge-tap waves moved by 0.34 mV and
  vref by 1.3 mV through the edges, less than 0.05 mV between them); the staircases,
  read settled, stepped at 20 ps; the data-tap copies ran on through the falling step,
  which is never read for them; the copies' and lags' operating points spent 100
  iterations on a plain Newton run that failed before source stepping; the sparse
  solver reordered the copies' matrix (2 s).
- Fix: a step pacer (four 1 pF capacitors on sines, switched on by tanh envelopes, on
  their own sources) holds the step at 1.2 ps from 10 ps before each of the copies'
  steps to 112 ps after (line: 12 ps before to 230 ps after), 4 ps elsewhere; the
  data-tap copies run alone until the falling step reaches them; the staircases step at
  up to 100 ps, the ec staircase with Gear's rule (the trapezoidal rule rang after a
  code step: 0.29 mV off at 50 ps, 0.36 mV at 100 ps); the lags run at 3 ps; the
  staircase, copies and lags circuits go straight to gmin or source stepping and solve
  with KLU; one two-point DC sweep of the data slices where two ran. The same runs alone
  at tt: 4.34 M transistor-iterations against 7.30 M.
- Result (blocks bench, branch cost-echo on ad77906, merged in 172ee7c, 2026-12-20): echo 52.7 CPU s at
  tt, 44.1 at ss, 48.1 at ff; the other decks of the same runs took 1.02, 0.86 and 0.85
  times their earlier CPU, so the deck's own cut is to about 0.55 at tt and ss, 0.59 at
  ff. Every entry of the echo section and every echo_ figure stays within 0.2 mV or 1 %
  of the unchanged deck's at its corner: at most 0.15 mV on the edge-tap waves, 0.50 mV
  on the line's and vref's absolute waves (ff), 0.22 mV on the ec table (ss), 0.92 uW
  on efir's power (ff, 0.3 %). model_tmargin_ui did not move at any corner;
  model_eye_height_mv moved -0.039 (tt), +0.010 (ss), +0.014 mV (ff).
- Not kept: ngspice's own truncation-error control (chgtol 1e-16, 1e-17) put the
  edge-tap kick 0.5 to 0.8 mV off; two pacer sines in quadrature had one step in six
  rejected; 8 ps between the copies' edges stopped ff's run ("timestep too small" at
  77 ps, node xmo0.ap), 4 ps in the lags run did too (141 ps, latch a1's hold race),
  with Gear's rule or 50 Newton iterations a step as well; 8 ps in the line put it
  35 mV off; 80 ps ramps in the staircases stopped tt's ec staircase; KLU in the line
  made its own-1 operating point take 1,648 iterations against 389; reltol 2e-3 or
  vntol 1e-5 saved under 3 % of the iterations.
- Open: the target of 45 CPU s at tt is not met. What remains is the copies' 1,034
  transistors through their edges, the lags run's clock and data breakpoints at 3 ps, and
  the staircases' 14 points a level after each code step; cutting further means fewer
  transistors on the measured nodes (the tap copies' static replicas), which would
  change what the deck measures.
