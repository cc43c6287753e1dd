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
