kapok-duplex: the project's review table
========================================

One row for each finding of the design review of the plan (DR-1 to DR-9), each
case of the second review of the plan (cases 1 to 6) and each finding of the
review of the first lane and of the revised plan (R-1 to R-14). A cell holds a
phrase and the run that covers it. Runs are named by bench and corner
(``lane tt`` is ``python3 bench/lane.py lane`` at the typical corner, the
``lane`` bench of ``signoff run signoff/lane.toml``); unless a cell says
otherwise every figure comes from the clean-clone ``signoff run signoff/lane.toml`` of commit 1fec32e (.ci/run, 2026-12-20 15:19 to 15:44 UTC). "Pending" means the row is in
signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 30 28

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and where it stands
   * - DR-1
     - slicer inputs ride on own data at VDD/4 or 3VDD/4; an NMOS StrongARM does not resolve; offset trimmed where no decision is made
     - serious
     - complementary StrongARM; offset cal at own 0 and own 1; offset row over three levels
     - ``blocks``: 5 mV decided in 41.2 / 39.0 ps at tt and 56.3 / 59.3 ps at ss (VDD/4, 3VDD/4); ``offset``: trimmed worst 7.75 / 9.75 / 7.25 mV at tt / ss / ff
   * - DR-2
     - replica node time constant unlike the line's: spikes at own edges
     - serious
     - 1/4 replica, node C sized to the line's tau, ee trim, slew-limited edges
     - ``blocks``: replica tau 4.00 ps against the line's 4.24 ps; ``lane tt`` splits the residual (line, taps, rest); ``wireload ss`` (by hand, commit 2084ab0, 2026-12-20): at ss vref's edge lags the line's at ee 0 by 2.9 ps, 5.0 ps with the wire loads doubled, h1 runs out of range and the residual is 33.4 mV at x2 (pending: wireload_echo_range); after the impedance code z (model decks and model by hand at wlx 1 and 2, 1a63f30, 2026-12-20): ee at 0 at four of tt / ss / ff x1 and x2, h1 at -15 or -14 at four, residual 22.8 / 19.5 / 21.9 mV at x1 and 23.5 / 18.5 / 30.1 mV at x2: ee, h1 and the ec scale trade off in the fit, and a second reference knob or a wider h1 is open; h1 and h2 widened to 26 and 23 mV at tt (blocks bench and model decks at wlx 1 and 2 by hand, worktree efir, 2026-12-20): model h1 / h2 -3 / -8, -9 / -12, -2 / -6 at tt / ss / ff, -6 / -13 and -6 / -6 at ss and ff x2, residual 22.3 / 19.4 / 21.7 and 18.0 / 29.6 mV; the logic's training bidirectional at all 16 phases at ss x1 and x2; ee still at 0 at three of five and ff x2's residual over 25 mV (pending: wireload_echo_range)
   * - DR-3
     - delay line shorter than a UI: centring error eats the timing margin
     - serious
     - 6-bit line over a UI and two steps at every corner, its units switched SLVT gate capacitance (ss/ff 1.1 where a capacitor gave 2.4); rows dly_range_margin, dly_step_max, dly_monotonic and sampling_offset; margins at the coded phase
     - clock-path deck by hand (2026-12-20, branch clk): range 81.2 / 89.6 / 76.9 ps, largest step 1.56 / 1.73 / 1.50 ps, smallest 1.02 / 1.07 / 0.44 ps at tt / ss / ff (84.8 / 130.3 / 54.4 and 1.54 / 2.75 / 0.99 before); ``lane tt``: sampling offset of the worse slicer 4.82 ps before this change (unmet, pending)
   * - DR-4
     - model and transistor eyes not comparable; ISI undercounted
     - serious
     - measured pulse, 32 far and 32 own templates; agreement over the lane's own sequences at the coded phase
     - ``lane tt``: eye error 10.5 %, margin error 19.97 % (limit 20 %; met by 0.03 %)
   * - DR-5
     - calibration on transistors blows the CI budget
     - serious
     - training on the model by the RTL (R-5); each bench prints its bits and CPU
     - ``lane tt``: 320 simulated bits, 2.85 CPU s a bit (the plan: 2; pending); CI 5985 CPU s (the plan: 80 CPU minutes; pending), 25 min on 8 cores
   * - DR-6
     - two ends running one sequencer cannot coordinate
     - serious
     - kd_clkdet and clk_rx hysteresis, start pattern, fixed slots, status words, one rule
     - ``logic``: two-end cases agreed 8 (reset skews 0, 1, 20 us both signs, cal fail, echo fail, late clock)
   * - DR-7
     - a self-synchronising checker passes a dead lane
     - serious
     - runs over 7 equal bits are errors, non-zero seed, polarity by role; lane compares with the launched bits
     - ``logic``: the four DR-7 cases; fault far_end_low caught by prbs_errors_typical
   * - DR-8
     - divider start state sets the word clock phase
     - medium
     - async FIFO in kd_gbx_tx; ser8 from all four start states
     - ``blocks``: ser8 start states 4, 4, 4 of 4 (tt, ss, ff); ``logic`` case gbx_phases (four 125 ps offsets)
   * - DR-9
     - forwarded clock bypasses the data path's last stages
     - serious
     - clock through predrv and drv copies with the data path's loads (the echo reference's predrv, the slicer wires), its first stage an inverter about 5 ps ahead of ser8's mux2 to take back the unterminated clock wire's lag; mux2 keeps no charge from earlier bits; predrv's rise and fall delays within 1 ps; row tx_clock_skew, project row tx_clock_skew_corners
     - ``lane tt``: skew 1.41 ps at the far pad (limit 3 ps; before these fixes), 0.27 ps after them (by hand on branch txskew, 2026-12-20); ``blocks`` clk_tx deck (the transmit path and wires to the far end's pads, twelve edges, the lane's reading): 0.27 / 1.50 / 0.06 ps at tt / ss / ff (by hand on branch txskew, 2026-12-20; 1.69 / 0.93 / 1.62 ps for the earlier cells); the lane at ss and ff pending
   * - case 1
     - a rotated PRBS7 checks clean at every bit slip
     - serious
     - marker word unlike its rotations; kd_gbx_rx slips until it matches
     - ``logic`` case rotations: all 16 rotations
   * - case 2
     - the sending end cannot learn a one-way fallback
     - serious
     - framed Manchester status words, one rule at both ends (with R-13, R-14)
     - ``logic`` cases beyond_trim, dead_wire
   * - case 3
     - the edge search runs to a range end on a good lane
     - medium
     - ee keeps the model's code at a range end whose correlation keeps its sign
     - ``logic`` case echo_phases (8 phases); converged at all 16 phases at both ends
   * - case 4
     - training starts before software writes the corner's codes
     - serious
     - start bit; clock off until it is set
     - ``logic`` case start_bit
   * - case 5
     - A's start pattern can pass before B listens
     - serious
     - B starts its clock only after accepting A's
     - ``logic`` cases skew_p1, skew_m1, skew_p20, skew_m20
   * - case 6
     - the far pad's reflection is four times its budget share
     - serious
     - echo FIR data taps 1 to 4 and edge taps 2 and 3 (R-4)
     - ``reflection``: raw reflection 17.6 / 15.1 / 19.2 mV (tt / ss / ff) (stretch row); cancelled reflection inside residual_echo
   * - R-1
     - one trim cannot centre the slicer at both common modes
     - serious
     - two trims, tl on the PMOS half, th on the NMOS half, calibrated in turn
     - ``offset``: trimmed worst 7.75 / 9.75 / 7.25 mV at tt / ss / ff (30 seeds, 27 mV/sqrt(nfin))
   * - R-2
     - des8 loses sa0's bits at ss (fixed q0 delay)
     - serious
     - q0 retimed by a latch on ck (shut by ck's rise); stage 1 on ck4 through two inverters (q1's setup); the des8 deck driven at the corner's measured slicer clock-to-q, early and late interleaved, with a bisection of each input's setup and hold margin; rows des8_words and des8_margin at tt, ss, ff
     - ``blocks`` des8 deck (by hand, 2026-12-20, branch des8): des8_ok 1 / 1 / 1, des8_margin_ps 34.0 / 25.25 / 27.0 at tt / ss / ff; the lane not rerun with it
   * - R-3
     - the lane ran ideal slicers with no offset calibration
     - serious
     - one stated mismatch seed on both slicers; trims by the RTL on the model
     - ``lane tt``: slicer seed 1 (instances 1001, 1002), trims sa0 26/33, sa1 26/34
   * - R-4
     - a one-tap replica cannot meet the residual-echo limit
     - serious
     - echo FIR (cells/rx/efir.sp) and the replica's line-impedance load
     - ``lane tt``: residual echo 19.9 mV (limit 25) at phase 3 at the model's worst phase; split printed
   * - R-5
     - training on transistors
     - serious
     - the RTL trains on the model of the run's block figures; the lane runs its codes
     - ``lane tt`` prints the RTL's codes beside the model's; 320 bits
   * - R-6
     - driver impedance leaves +-10 % at ss and ff
     - serious
     - impedance code z[3:0] on drv (a 0.78 base and four binary slices on shared static enables), the replica's quarter legs and clk_tx; the blocks bench picks it per corner (drv_z deck, the code nearest 50 ohm) and the lane deck ties it; rows drv_impedance, drv_z_monotonic
     - ``blocks`` drv deck by hand (worktree zdrv, 2026-12-20): z = 6 / 13 / 1, worst 2.3 / 3.3 / 3.6 % from 50 ohm over high, low and idle at tt / ss / ff; clk_tx skew at ss 5.93 ps (4.47 before; the predrv's sizing, doc/cells/clk_tx.md)
   * - R-7
     - sampling offset hides the second slicer
     - medium
     - sampling_offset is the worse of sa0 and sa1; clk_buf's ckb pull-up one fin larger, so that ckb rises half a period after ck under the lane's loads; row clkbuf_ckb_offset
     - ``lane tt``: sa0 0.11 ps, sa1 4.82 ps (before this change; pending); clock-path deck by hand (2026-12-20, branch clk): ckb's rise +0.36 / -0.58 / +0.53 ps from half a period after ck's at tt / ss / ff; on the lane's loads and clock wire (a dev deck) +0.77 / -0.18 / +0.90 ps, against +1.30 / +0.60 / +1.31 before
   * - R-8
     - long, supply-sensitive clock path
     - medium
     - the model carries ps/mV times the measured supply noise in sigma_T; the new delay line shortens the path at code 0 to 87.4 / 120.6 / 67.6 ps at tt / ss / ff (125.3 / 179.0 / 93.3 before)
     - ``blocks tt``: -0.288 ps/mV, supply 4.6 mV p-p (short supply deck); clock-path deck by hand (2026-12-20, branch clk): -0.167 / -0.215 / -0.140 ps/mV at tt / ss / ff (-0.288 / -0.445 / -0.198 before)
   * - R-9
     - faults in a fixture, rerunning the whole lane; test inputs scattered
     - medium
     - faults aimed at short benches; tests/cases/ and tests/cases/faults/; this table
     - ``signoff`` faults: far_end_low, slicer_latch_one_fin, logic_self_compare, drv_z_bits_reversed (the second circuit fault: drv_z_monotonic at ss, -60.7 % with the patch and 2.81 % without, drv deck by hand, worktree zdrv, 2026-12-20)
   * - R-10
     - half-rate latches cannot delay full-rate data by a UI
     - serious
     - latch chains on alternating ck8 phases and mux2 copies: lag k exactly k UI
     - ``blocks``: echo_lag1..4_ok = 1 at tt (ss, ff by hand)
   * - R-11
     - offset calibration absorbs the echo amplitude error
     - serious
     - the slicer's inputs shorted during calibration (cal)
     - ``logic`` case echo_away; ``lane tt``: amplitude residual 0.41 mV against the model's −0.19 mV (one ec step 1.37 mV)
   * - R-12
     - segment superposition misplaces ec
     - serious
     - all 64 ec codes and every tap code measured as tables; the model interpolates
     - ``blocks``: echo deck tables; ``lane tt`` amplitude residual within one ec step
   * - R-13
     - status runs unframed; slots offset by more than a run
     - serious
     - start pattern before each status word, Manchester bits, guards of at least 200 UI
     - ``logic`` case far_late_100ui
   * - R-14
     - a dead data wire is declared one-way
     - serious
     - one-way transmit needs a clock-pause acknowledgement
     - ``logic`` case dead_wire (both ends idle)
