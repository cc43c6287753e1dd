# Crossed corners

Before the corners count as closed, each block's shortest bench runs once, outside CI, at
the crossings that the specification's ranges allow; where a block stops working or misses a
row there, it is mended and the case kept as a row, or listed. The locked corners stay as
they are.

## The crossings

The locked corners pair slow devices with the hot, low-supply end of the ranges and fast
devices with the cold, high-supply end, and move the ideal resistors and capacitors with the
devices (ss: 0.665 V, 105 C, rscale 1.15, cscale 1.10; ff: 0.735 V, 0 C, rscale 0.85, cscale
0.90). Three crossings are studied here: slow devices at 0 C; fast devices at 105 C and
0.665 V; passives against transistors. What a crossing does not name is taken from the locked
corner of its devices:

| crossing | devices | VDD | T | rscale | cscale | crossed against its locked corner |
|---|---|---|---|---|---|---|
| slow_cold | ss | 0.665 V | 0 C | 1.15 | 1.10 | temperature |
| fast_hot_low | ff | 0.665 V | 105 C | 0.85 | 0.90 | temperature and supply |
| ss_passives_fast | ss | 0.665 V | 105 C | 0.85 | 0.90 | resistors and capacitors |
| ff_passives_slow | ff | 0.735 V | 0 C | 1.15 | 1.10 | resistors and capacitors |

The package trace and the bench far end do not move with the die's corner, as at the
locked corners.

## How it is run

`make crossed`, or `python3 bench/crossed.py --work DIR`, by hand only: CI and signoff never
run it. For each crossing, one after another, it runs the blocks bench (`bench/lane.py
blocks`: every block deck, then the model) and the offset bench (`bench/offset.py`), each in
its own folder under DIR, with two ngspice processes at a time (KD_WORKERS=2, the offset
bench's two groups). The crossing reaches the benches as KD_CROSS
(`name=...,process=...,vdd=...,temp=...,rscale=...,cscale=...`), which bench/kd.py's
corner() takes by hand only: under signoff (any of SIGNOFF_CORNER, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR set) it is ignored, so that it can never change a CI run; by
hand a malformed value, a value outside the span of the locked corners, a locked corner's
name, or KD_CROSS beside KD_CORNER fails the run. The header that kd.py writes names the
crossing and its values.

The script writes DIR/crossed.json (every figure, each bench's state and CPU seconds) and
DIR/crossed.md: every figure that a locked or project row judges at ss or ff on these two
benches, with the row's bar and met or not per crossing (a row bound to ss or ff alone is
judged at the crossings of those devices); then the architecture's block targets that no row
judges yet (its section 3, Blocks, and the reviews' findings); then each bench's state and
cost. A bench that fails is a finding: its cells say CRASH, the block decks are read one by
one from their logs as kd.run judges them, and the script exits 2 (1 if every bench ran and a
row or target was missed). `--table-only` writes crossed.md again from crossed.json. The
rows are read from signoff/lane.limits.toml and signoff/lane.toml when the table is made, so
rows added later (drv, des8, the delay line) enter the table of the next run.

## First look: the design of 89ab22c

Run: `python3 bench/crossed.py --work /tmp/kd_cross/first` at commit be3173a (the design
of 89ab22c; be3173a adds only KD_CROSS and the script), 2026-12-20 16:46 to 17:12 UTC, on 8
cores shared with other runs. The tables are its crossed.md.

| row | figure | bar | slow_cold | fast_hot_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|---|
| model_eye_height (locked, stretch) | blocks.model_eye_height_mv | printed | CRASH | -318.8 printed | -352.1 printed | CRASH |
| timing_margin (locked) | blocks.model_tmargin_ui | >= 0.2 UI | CRASH | 0 MISSED | 0 MISSED | CRASH |
| slicer_offset (locked) | offset.offset_trimmed_mv | <= 12 mV | 8.75 met | 9.75 met | 9.75 met | 7.75 met |
| slicer_offset_samples (locked) | offset.samples | >= 30 samples | 30 met | 30 met | 30 met | 30 met |
| timing_margin_slow (project) | blocks.model_tmargin_ui | >= 0.2 UI | CRASH | (not at this corner's devices) | 0 MISSED | (not at this corner's devices) |

Block targets that no row judges yet:

| target | figure | bar | slow_cold | fast_hot_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|---|
| drv 50 ohm +-10 % at every corner (R-6) | blocks.drv_zout_hi_ohm | 45 to 55 | 59.12 MISSED | 43.8 MISSED | 52.47 met | 51.9 met |
| drv 50 ohm +-10 % at every corner (R-6) | blocks.drv_zout_lo_ohm | 45 to 55 | 58.52 MISSED | 43.91 MISSED | 50.49 met | 52.57 met |
| own edges 20 to 30 ps (predrv) | blocks.drv_edge_rise_ps | 20 to 30 | 24.38 met | 22.93 met | 23.53 met | 26.2 met |
| own edges 20 to 30 ps (predrv) | blocks.drv_edge_fall_ps | 20 to 30 | 24.39 met | 23.27 met | 24.14 met | 25.89 met |
| clock and data within 3 ps at every corner (DR-9) | blocks.clk_tx_skew_ps | abs <= 3 | 3.387 MISSED | 2.489 met | 3.545 MISSED | 2.646 met |
| delay line >= 66 ps at ff (DR-3) | blocks.dly_range_ps | >= 66 | 123.6 met | 66.62 met | 108.5 met | 66.73 met |
| delay step <= 2 ps at ss (DR-3) | blocks.dly_step_max_ps | <= 2 | 2.21 MISSED | 1.17 met | 2.03 MISSED | 1.2 met |
| delay line monotonic (DR-3) | blocks.dly_monotonic | = 1 | 1 met | 1 met | 1 met | 1 met |
| clk_buf skew <= 1 ps | blocks.clkbuf_skew_ps | abs <= 1 | 0.86 met | 0.23 met | 0.72 met | 0.23 met |
| clk_buf duty 50 +- 2 % | blocks.clkbuf_duty_pct | 48 to 52 | 50.38 met | 50.68 met | 49.67 met | 51.17 met |
| a still wire gives a still clock (DR-6) | blocks.clkrx_still_ok | = 1 | 1 met | 1 met | 1 met | 1 met |
| every delay code measured | blocks.clkpath_meas_ok | = 1 | 1 met | 1 met | 1 met | 1 met |
| 5 mV decided within a UI at VDD/4 (DR-1) | blocks.slicer_ok_lo | = 1 | 1 met | 1 met | 1 met | 1 met |
| 5 mV decided within a UI at VDD/2 (DR-1) | blocks.slicer_ok_mid | = 1 | 1 met | 1 met | 1 met | 1 met |
| 5 mV decided within a UI at 3VDD/4 (DR-1) | blocks.slicer_ok_hi | = 1 | 1 met | 1 met | 1 met | 1 met |
| ser8 from all four start states (DR-8) | blocks.ser8_start_states_ok | = 4 | 4 met | 4 met | 4 met | 4 met |
| des8 keeps both slicers' bits (R-2) | blocks.des8_ok | = 1 | 1 met | 1 met | 1 met | 1 met |
| efir tap 1 is own data 1 UI late (R-10) | blocks.echo_lag1_ok | = 1 | 1 met | 1 met | 1 met | 1 (CRASH: deck echo failed) |
| efir tap 2 is own data 2 UI late (R-10) | blocks.echo_lag2_ok | = 1 | 1 met | 1 met | 1 met | 1 (CRASH: deck echo failed) |
| efir tap 3 is own data 3 UI late (R-10) | blocks.echo_lag3_ok | = 1 | 1 met | 1 met | 1 met | 1 (CRASH: deck echo failed) |
| efir tap 4 is own data 4 UI late (R-10) | blocks.echo_lag4_ok | = 1 | 1 met | 1 met | 1 met | 1 (CRASH: deck echo failed) |

Cost (CPU seconds of ngspice and Python, children included; wall seconds):

| crossing | blocks | offset | both | wall |
|---|---|---|---|---|
| slow_cold | 363 (stopped in the model) | 357 | 720 | 422 |
| fast_hot_low | 346 | 286 | 631 | 417 |
| ss_passives_fast | 383 | 307 | 690 | 372 |
| ff_passives_slow | 355 (echo deck failed) | 325 | 680 | 347 |
| all four | | | 2721 | 1558 |

## What failed, and the mends

Three failures stop the timing margin's row at every crossing; none is in a circuit. Each
has a failure note. The first two are mended in the model (below, each to be confirmed by the
script's rerun on the merged design); the third is proposed and not made, because it changes
the echo deck that every corner's figures pass through. The diagnostics below were runs by
hand on this run's folders, not benches of the project.

1. **slow_cold: the blocks bench stops in the model's check** ('slicer.trim_mv.tl.hi does
   not fall with the code'). tl does nothing at 3VDD/4 by design; the slicer deck's 2.5 mV
   bins at codes 0 and 63 read its ~1 mV drift (0.25 mV bins, by hand: −2.1 to −3.1 mV over
   codes 0 to 63, not monotonic) as a 2.5 mV rise. Mended in the model, to be confirmed by
   the rerun: at a trim's other levels the check allows a rise up to the deck's bin (at its
   own level it stays strict); on this run's figures.json the model gives 0.381 UI (eye
   179.6 mV), and 0.441 UI with the delay code's mend of the failure note "Lane: the sampling
   instant early at ss" (code 21 for 22). The failure note "Model: a trim that does nothing,
   refused for a one-bin rise".
2. **fast_hot_low and ss_passives_fast: timing_margin 0** with the delay code 0.17 and
   1.27 ps from the eye centre. The model books the centred sampling instant to the far bit
   whose pulse began last (after its 1 % onset), and the pulse's peak lies 62 to 63 ps after
   that onset at every corner: the centred instant sits on the window's edge (1.17 ps inside
   at tt, 1.12 and 0.02 ps beyond it at these two crossings), and beyond it the main cursor
   becomes a post-cursor. This was the most important finding: at tt the same instant is
   only 1.17 ps from the edge, so a change of the clock path (the delay line's redesign)
   could move the typical corner across it too. Mended in the model, to be confirmed by the
   rerun: the instant is booked within half a UI of the pulse's peak. Run by hand on the
   figures.json of tt (the logic's figures), of ss and ff (the lane runs by hand of 89ab22c)
   and of slow_cold and ff_passives_slow it moves no instant; here it gives 0.269 and
   0.238 UI, and 0.269 and 0.294 UI with the delay code's mend (ss_passives_fast: code 30
   for 31). The failure note "Model: the centred sampling instant booked to the next far
   bit".
3. **ff_passives_slow: the echo deck's two copy runs abort** on a collapsed trapezoidal step
   at 453.5 ps (a replica switch node; without noopiter a mux2 node). Proposed mend:
   method=gear in the copy runs (or a 2 ps maximum step), to be judged against tt, ss and ff
   first; with gear the deck finishes and the model gives 0.408 UI. The failure note "Echo
   deck: the copy runs stop on a collapsed time step at ff_passives_slow".

Listed, in blocks then under redesign on other branches (retaken on the merged design
with the same script):

- drv: 59.1 / 58.5 ohm at slow_cold and 43.8 / 43.9 ohm at fast_hot_low against 50 ohm
  +-10 % (R-6, the impedance code; signoff/pending drv_impedance_code). Both lie between the
  locked corners' 63.1 / 61.1 (ss) and 40.9 / 41.6 ohm (ff; the clean-clone CI of 90c7172).
- clk_tx: skew 3.39 ps at slow_cold and 3.54 ps at ss_passives_fast against 3 (DR-9;
  tx_skew_corners); 4.47 ps at ss in the same CI.
- dly: largest step 2.21 ps at slow_cold and 2.03 ps at ss_passives_fast against 2 (DR-3;
  dly_range_ff); 2.75 at ss in the same CI. The range is 66.6 and 66.7 ps at fast_hot_low and
  ff_passives_slow against 66: met with under 1 ps to spare, where ff gives 54.4.

Met at all four crossings: the slicer's trimmed offset (7.75 to 9.75 mV against 12, no
calibration failure), des8 (des8_ok 1, where the locked ss gives 0), ser8's four start states,
the efir's lags (three crossings; the fourth printed them before its deck failed), the slicer's
decisions within a UI, the clock receiver's still wire, clk_buf's skew and duty, the own
edges.

Not run here: the lane bench (closed at tt only), the reflection and wireload benches, and
the locked corners themselves (their figures above are the CI's). The timing margins of the
proposed mends are diagnostics by hand, not the rows' figures: the rows stay missed until
the mends are made and the script is run again.

## The run on the merged design: commit 6bfb801

`python3 bench/crossed.py --work build/hand/crossed` on a clone of commit 6bfb801
(2026-12-20, 18:42 to 19:00 UTC; every branch of that round
merged: drv's impedance code z, the new delay line and clk_buf, des8's retime, the forwarded
clock's first stage, mux2 and predrv, the widened echo FIR taps, the model's mends of
findings 1 and 2). Every row and every block target is met at all four crossings; no bench
failed. The tables as the script wrote them:

| row | figure | bar | slow_cold | fast_hot_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|---|
| model_eye_height (locked, stretch) | blocks.model_eye_height_mv | printed | 140 printed | 150.6 printed | 156.4 printed | 155.8 printed |
| timing_margin (locked) | blocks.model_tmargin_ui | >= 0.2 UI | 0.3963 met | 0.292 met | 0.2585 met | 0.4006 met |
| slicer_offset (locked) | offset.offset_trimmed_mv | <= 12 mV | 8.75 met | 9.75 met | 9.75 met | 7.75 met |
| slicer_offset_samples (locked) | offset.samples | >= 30 samples | 30 met | 30 met | 30 met | 30 met |
| timing_margin_slow (project) | blocks.model_tmargin_ui | >= 0.2 UI | 0.3963 met | (not at this corner's devices) | 0.2585 met | (not at this corner's devices) |
| des8_words (project) | blocks.des8_ok | >= 1  | 1 met | 1 met | 1 met | 1 met |
| des8_margin (project) | blocks.des8_margin_ps | >= 10 ps | 32.25 met | 30.5 met | 32.25 met | 28.75 met |
| tx_clock_skew_corners (project) | blocks.clk_tx_skew_ps | <= 3 ps | 1.249 met | 1.227 met | 0.7784 met | 1.559 met |
| drv_impedance (project) | blocks.drv_z_err_pct | <= 10 % | 2.322 met | 1.744 met | 7.183 met | 1.991 met |
| drv_z_monotonic (project) | blocks.drv_z_step_min_pct | >= 1 % | 2.844 met | (not at this corner's devices) | 2.75 met | (not at this corner's devices) |
| dly_range_margin (project) | blocks.dly_range_margin_ps | >= 0 ps | 18.45 met | 18.61 met | 26.88 met | 9.532 met |
| dly_step_max (project) | blocks.dly_step_max_ps | <= 2 ps | 1.8 met | 1.673 met | 1.783 met | 1.487 met |
| dly_monotonic (project) | blocks.dly_monotonic | >= 1  | 1 met | 1 met | 1 met | 1 met |
| clkbuf_ckb_offset (project) | blocks.clkbuf_ckb_offset_ps | -1 to 1 ps | 0.465 met | 0.075 met | -0.44 met | 0.704 met |
| clkbuf_skew (project) | blocks.clkbuf_skew_ps | <= 1 ps | 0.3 met | 0.26 met | 0.09 met | 0.204 met |
| clkbuf_duty (project) | blocks.clkbuf_duty_pct | 48 to 52 % | 50.32 met | 50.24 met | 49.68 met | 50.73 met |

Block targets that no row judges yet (the architecture, section 3, and the reviews):

| target | figure | bar | slow_cold | fast_hot_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|---|
| drv 50 ohm +-10 % at every corner (R-6) | blocks.drv_zout_hi_ohm | 45 to 55 | 49.37 met | 49.18 met | 49.31 met | 49 met |
| drv 50 ohm +-10 % at every corner (R-6) | blocks.drv_zout_lo_ohm | 45 to 55 | 48.86 met | 49.17 met | 47.39 met | 49.61 met |
| own edges 20 to 30 ps (predrv) | blocks.drv_edge_rise_ps | 20 to 30 | 22.42 met | 24.28 met | 23.49 met | 24.54 met |
| own edges 20 to 30 ps (predrv) | blocks.drv_edge_fall_ps | 20 to 30 | 22.22 met | 23.28 met | 23.7 met | 23.84 met |
| delay line >= 66 ps at ff (DR-3) | blocks.dly_range_ps | >= 66 | 84.55 met | 84.46 met | 92.94 met | 75.01 met |
| a still wire gives a still clock (DR-6) | blocks.clkrx_still_ok | = 1 | 1 met | 1 met | 1 met | 1 met |
| every delay code measured | blocks.clkpath_meas_ok | = 1 | 1 met | 1 met | 1 met | 1 met |
| 5 mV decided within a UI at VDD/4 (DR-1) | blocks.slicer_ok_lo | = 1 | 1 met | 1 met | 1 met | 1 met |
| 5 mV decided within a UI at VDD/2 (DR-1) | blocks.slicer_ok_mid | = 1 | 1 met | 1 met | 1 met | 1 met |
| 5 mV decided within a UI at 3VDD/4 (DR-1) | blocks.slicer_ok_hi | = 1 | 1 met | 1 met | 1 met | 1 met |
| ser8 from all four start states (DR-8) | blocks.ser8_start_states_ok | = 4 | 4 met | 4 met | 4 met | 4 met |
| efir tap 1 is own data 1 UI late (R-10) | blocks.echo_lag1_ok | = 1 | 1 met | 1 met | 1 met | 1 met |
| efir tap 2 is own data 2 UI late (R-10) | blocks.echo_lag2_ok | = 1 | 1 met | 1 met | 1 met | 1 met |
| efir tap 3 is own data 3 UI late (R-10) | blocks.echo_lag3_ok | = 1 | 1 met | 1 met | 1 met | 1 met |
| efir tap 4 is own data 4 UI late (R-10) | blocks.echo_lag4_ok | = 1 | 1 met | 1 met | 1 met | 1 met |

Benches: state and CPU seconds (ngspice and Python, children included)

| crossing | bench | state | CPU s | wall s |
|---|---|---|---|---|
| slow_cold | blocks | finished | 266 | 148 |
| slow_cold | offset | finished | 227 | 114 |
| slow_cold | both | | 493 | 263 |
| fast_hot_low | blocks | finished | 289 | 166 |
| fast_hot_low | offset | finished | 244 | 124 |
| fast_hot_low | both | | 532 | 290 |
| ss_passives_fast | blocks | finished | 249 | 143 |
| ss_passives_fast | offset | finished | 199 | 102 |
| ss_passives_fast | both | | 448 | 245 |
| ff_passives_slow | blocks | finished | 254 | 141 |
| ff_passives_slow | offset | finished | 200 | 102 |
| ff_passives_slow | both | | 454 | 243 |

What this run shows against the first look:

- Findings 1 and 2 (the model's far-bit booking, its trim check): mended in the model; the
  timing margin is 0.396 / 0.292 / 0.259 / 0.401 UI at the four crossings (0 or a crash at
  every crossing in the first look).
- Finding 3 (the echo deck's copy runs at ff_passives_slow, a collapsed time step): not seen
  on this design; the proposed method=gear was not made. The deck's circuits changed under
  it (the widened h1 and h2 slices, mux2 as transmission gates, the impedance code), so the
  instant that collapsed is gone; nothing shows that the integration cannot collapse
  elsewhere.
- Listed blocks: drv now sits 1.7 to 7.2 % from 50 ohm (the impedance code per crossing,
  picked by the blocks bench's sweep as at the locked corners); clk_tx's skew at the far pads
  0.78 to 1.56 ps; the delay line's largest step 1.49 to 1.80 ps and its range 75.0 to
  92.9 ps.
- A failure of this design met on the way: on commit a019155 the clk_tx deck's operating
  point failed at slow_cold ("timestep too small", node xc.cd) with gmin stepping switched
  off, and with it on, its twelfth transition reached the far pad after the deck's end
  (2250 ps). Mended in the deck (gmin stepping allowed, 200 ps longer; commit 9cc0b1f); the row held at the locked
  corners. The case is kept: the crossing runs with the same script.

Not run here: the lane and wireload benches at the crossings (their cost: about 1200 and
1800 CPU s a run), the reflection bench, and the locked corners (the CI's).

## Third run: the design of f042265 (the review of the corners and the pipelined logic)

Run: `python3 bench/crossed.py --work build/NAME --only NAME`, one crossing a process on a
clone of f042265 (the design of 77f8cd0; the commits between change only the documents and
the layout plot), 2026-12-21 09:02 to 09:17 UTC, two cores each (slow_cold on cores 6 and 7,
the others on 0 to 5 beside a signoff run). The tables join the four runs' crossed.md.

| row | figure | bar | slow_cold | fast_hot_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|---|
| model_eye_height (locked, stretch) | blocks.model_eye_height_mv | printed | 137.8 printed | 139.2 printed | 141.8 printed | 152.2 printed |
| timing_margin (locked) | blocks.model_tmargin_ui | >= 0.2 UI | 0.4219 met | 0.4598 met | 0.3874 met | 0.4424 met |
| slicer_offset (locked) | offset.offset_trimmed_mv | <= 12 mV | 8.75 met | 9.75 met | 9.75 met | 7.75 met |
| slicer_offset_samples (locked) | offset.samples | >= 30 samples | 30 met | 30 met | 30 met | 30 met |
| timing_margin_slow (project) | blocks.model_tmargin_ui | >= 0.2 UI | 0.4219 met | (not at this corner's devices) | 0.3874 met | (not at this corner's devices) |
| des8_words (project) | blocks.des8_ok | >= 1 | 1 met | 1 met | 1 met | 1 met |
| des8_margin (project) | blocks.des8_margin_ps | >= 10 ps | 41 met | 30.5 met | 39.25 met | 27 met |
| tx_clock_skew_corners (project) | blocks.clk_tx_skew_ps | <= 3 ps | 1.848 met | 1.656 met | 1.457 met | 1.866 met |
| dly_range_margin (project) | blocks.dly_range_margin_ps | >= 0 ps | 18.45 met | 18.61 met | 26.88 met | 9.532 met |
| dly_step_max (project) | blocks.dly_step_max_ps | <= 2 ps | 1.8 met | 1.673 met | 1.783 met | 1.487 met |
| dly_monotonic (project) | blocks.dly_monotonic | >= 1 | 1 met | 1 met | 1 met | 1 met |
| clkbuf_ckb_offset (project) | blocks.clkbuf_ckb_offset_ps | -1 to 1 ps | 0.465 met | 0.075 met | -0.44 met | 0.704 met |
| clkbuf_skew (project) | blocks.clkbuf_skew_ps | <= 1 ps | 0.3 met | 0.26 met | 0.09 met | 0.204 met |
| clkbuf_duty (project) | blocks.clkbuf_duty_pct | 48 to 52 % | 50.32 met | 50.24 met | 49.68 met | 50.73 met |
| ck8buf_skew (project) | blocks.ck8buf_skew_ps | <= 1 ps | 0.3844 met | 0.2629 met | 0.3217 met | 0.2933 met |
| ck8buf_duty (project) | blocks.ck8buf_duty_pct | 48 to 52 % | 49.65 met | 50.21 met | 50.27 met | 49.73 met |
| clkrx_still_wire (project) | blocks.clkrx_still_toggles | <= 0 edges | 0 met | 0 met | 0 met | 0 met |

Block targets that no row judges yet (the architecture, section 3, and the reviews):

| target | figure | bar | slow_cold | fast_hot_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|---|
| drv 50 ohm +-10 % at every corner (R-6) | blocks.drv_zout_hi_ohm | 45 to 55 | 49.37 met | 49.18 met | 49.31 met | 49 met |
| drv 50 ohm +-10 % at every corner (R-6) | blocks.drv_zout_lo_ohm | 45 to 55 | 48.86 met | 49.17 met | 47.39 met | 49.61 met |
| own edges 20 to 30 ps (predrv) | blocks.drv_edge_rise_ps | 20 to 30 | 22.42 met | 24.28 met | 23.49 met | 24.54 met |
| own edges 20 to 30 ps (predrv) | blocks.drv_edge_fall_ps | 20 to 30 | 22.22 met | 23.28 met | 23.7 met | 23.84 met |
| delay line >= 66 ps at ff (DR-3) | blocks.dly_range_ps | >= 66 | 84.55 met | 84.46 met | 92.94 met | 75.01 met |
| a still wire gives a still clock (DR-6) | blocks.clkrx_still_ok | = 1 | 1 met | 1 met | 1 met | 1 met |
| every delay code measured | blocks.clkpath_meas_ok | = 1 | 1 met | 1 met | 1 met | 1 met |
| 5 mV decided within a UI at VDD/4 (DR-1) | blocks.slicer_ok_lo | = 1 | 1 met | 1 met | 1 met | 1 met |
| 5 mV decided within a UI at VDD/2 (DR-1) | blocks.slicer_ok_mid | = 1 | 1 met | 1 met | 1 met | 1 met |
| 5 mV decided within a UI at 3VDD/4 (DR-1) | blocks.slicer_ok_hi | = 1 | 1 met | 1 met | 1 met | 1 met |
| ser8 from all four start states (DR-8) | blocks.ser8_start_states_ok | = 4 | 1 MISSED | 1 MISSED | 1 MISSED | 1 MISSED |
| efir tap 1 is own data 1 UI late (R-10) | blocks.echo_lag1_ok | = 1 | 1 met | 1 met | 1 met | 1 met |
| efir tap 2 is own data 2 UI late (R-10) | blocks.echo_lag2_ok | = 1 | 1 met | 1 met | 1 met | 1 met |
| efir tap 3 is own data 3 UI late (R-10) | blocks.echo_lag3_ok | = 1 | 1 met | 1 met | 1 met | 1 met |
| efir tap 4 is own data 4 UI late (R-10) | blocks.echo_lag4_ok | = 1 | 1 met | 1 met | 1 met | 1 met |

| crossing | bench | state | CPU s | wall s |
|---|---|---|---|---|
| slow_cold | blocks | finished | 648 | 394 |
| slow_cold | offset | finished | 367 | 190 |
| slow_cold | both |  | 1015 | 585 |
| fast_hot_low | blocks | finished | 601 | 461 |
| fast_hot_low | offset | finished | 366 | 242 |
| fast_hot_low | both |  | 967 | 703 |
| ss_passives_fast | blocks | finished | 607 | 467 |
| ss_passives_fast | offset | finished | 364 | 245 |
| ss_passives_fast | both |  | 972 | 712 |
| ff_passives_slow | blocks | finished | 628 | 470 |
| ff_passives_slow | offset | finished | 353 | 240 |
| ff_passives_slow | both |  | 981 | 710 |

What this run shows: every locked and project row of the two benches is met at all four
crossings, on the design with the traces on the package plane, ck8_buf, the slicer under the
lane's clock and the echo search's refinement. One block target is missed at every crossing,
as at the locked corners in the clean-clone CIs of 2441262 and 77f8cd0: the ser8 deck's four
divider start states read 1 of 4 (copies 1 to 3 each one wrong bit of the three words they
check), where the run of 6bfb801 read 4 at every crossing; the deck changed with ck8_buf
(0e5fef1: the PLL's first edge, which exchanges the copies' start states). It is on
signoff/pending (ser8_start_states), not yet studied then. The cause was the deck's: copies 1
to 3 stopped before the last bit of their third word, whose read ngspice clamped to the run's
last point (the failure note 'ser8 deck: one of four divider start states since ck8_buf
drives it'); mended in c0b96bb, 4 of 4 at tt, ss and ff by hand. The crossings were not run
again.

