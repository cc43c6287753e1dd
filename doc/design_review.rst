kapok-duplex: the project's review table
========================================

One row for each finding of the design review of the plan (DR-1 to DR-9), each
case of the second review of the plan (cases 1 to 6) and each finding of the
review of the first lane and of the revised plan (R-1 to R-14). A cell holds a
phrase and the run that covers it. Runs are named by bench and corner
(``lane tt`` is ``python3 bench/lane.py lane`` at the typical corner, the
``lane`` bench of ``signoff run signoff/lane.toml``); unless a cell says
otherwise every figure comes from the clean-clone ``signoff run signoff/lane.toml`` of commit 7ee49ab (.ci/run on 6 of 8 cores, 2026-12-20 19:05 to 19:30 UTC). "Pending" means the row is in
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
     - ``blocks``: 5 mV decided within a UI at VDD/4, VDD/2, 3VDD/4 at tt, ss, ff and at the four crossed corners; ``offset``: trimmed worst 7.75 / 9.75 / 7.25 mV at tt / ss / ff
   * - DR-2
     - replica node time constant unlike the line's: spikes at own edges
     - serious
     - 1/4 replica, node C sized to the line's tau, ee trim, slew-limited edges
     - ``lane``: residual echo 18.8 / 25.0 / 12.0 mV at tt / ss / ff at the model's worst phase (ss over 25 mV, pending: the rails' common-mode bounce, the failure note 'Lane: the residual echo at ss over the model's'), split printed (line, taps, rest); ``wireload ss``: with the summing node's and slicer inputs' wire loads doubled both ends train bidirectional (h1 -8, h2 -13, ee 1), residual 27.5 mV (printed); the edge code ee still ends at a range end in the model at ff x2 (pending: wireload_echo_range)
   * - DR-3
     - delay line shorter than a UI: centring error eats the timing margin
     - serious
     - 6-bit line over a UI and two steps at every corner, its units switched SLVT gate capacitance (ss/ff 1.1 where a capacitor gave 2.4); rows dly_range_margin, dly_step_max, dly_monotonic and sampling_offset; margins at the coded phase
     - ``blocks``: delay line range 81.2 / 89.6 / 76.9 ps, 15.6 / 23.6 / 11.4 ps beyond a UI and two steps, largest step 1.55 / 1.73 / 1.50 ps, monotonic (rows dly_range_margin, dly_step_max, dly_monotonic); ``lane``: sampling offset of the worse slicer 2.83 / 2.62 / 2.71 ps (row ≤ 3)
   * - DR-4
     - model and transistor eyes not comparable; ISI undercounted
     - serious
     - measured pulse, 32 far and 32 own templates; agreement over the lane's own sequences at the coded phase
     - ``lane``: eye error 5.3 / 7.4 / 2.2 %, margin error 9.9 / 9.2 / 3.1 % at tt / ss / ff (limit 20 %)
   * - DR-5
     - calibration on transistors blows the CI budget
     - serious
     - training on the model by the RTL (R-5); each bench prints its bits and CPU
     - ``lane``: 320 / 320 / 320 simulated bits, 2.47 / 2.31 / 2.60 CPU s a bit (the plan: 2; pending); the whole CI's cost in the README and signoff/pending (ci_cost)
   * - DR-6
     - two ends running one sequencer cannot coordinate
     - serious
     - kd_clkdet and clk_rx hysteresis, start pattern, fixed slots, status words, one rule
     - ``logic``: two-end cases agreed 8 (reset skews 0, 1, 20 us both signs, cal fail, echo fail, late clock)
   * - DR-7
     - a self-synchronising checker passes a dead lane
     - serious
     - runs over 7 equal bits are errors, non-zero seed, polarity by role; lane compares with the launched bits
     - ``logic``: the four DR-7 cases; the fault far_end_low (the bench far end's data held low) is caught by prbs_errors_typical: it reruns the whole lane, so it runs with ``--release`` only since commit 7ee49ab (last caught in the clean-clone CI of 90c7172); the lane's own comparison with the launched bits is not exercised by a planted fault in CI
   * - DR-8
     - divider start state sets the word clock phase
     - medium
     - async FIFO in kd_gbx_tx; ser8 from all four start states
     - ``blocks``: ser8 start states 4, 4, 4 of 4 (tt, ss, ff); ``logic`` case gbx_phases (four 125 ps offsets)
   * - DR-9
     - forwarded clock bypasses the data path's last stages
     - serious
     - clock through predrv and drv copies with the data path's loads (the echo reference's predrv, the slicer wires), its first stage an inverter about 5 ps ahead of ser8's mux2 to take back the unterminated clock wire's lag; mux2 keeps no charge from earlier bits; predrv's rise and fall delays within 1 ps; row tx_clock_skew, project row tx_clock_skew_corners
     - ``lane``: skew at the far pad 1.12 / 0.51 / 1.65 ps at tt / ss / ff (limit 3 ps); ``blocks`` clk_tx deck (the transmit path and wires to the far end's pads, the lane's reading): 1.60 / 0.44 / 1.91 ps (project row tx_clock_skew_corners); first stage 4 / 3 fins after the lane read 3.14 ps at ss with 5 / 4 (the failure note 'Forwarded clock: 3.1 ps early at ss in the lane')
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
     - ``reflection``: raw reflection 17.7 / 16.6 / 18.0 mV (tt / ss / ff) (stretch row); cancelled reflection inside residual_echo
   * - R-1
     - one trim cannot centre the slicer at both common modes
     - serious
     - two trims, tl on the PMOS half, th on the NMOS half, calibrated in turn
     - ``offset``: trimmed worst 7.75 / 9.75 / 7.25 mV at tt / ss / ff (30 seeds, 27 mV/sqrt(nfin))
   * - R-2
     - des8 loses sa0's bits at ss (fixed q0 delay)
     - serious
     - q0 retimed by a latch on ck (shut by ck's rise); stage 1 on ck4 through two inverters (q1's setup); the des8 deck driven at the corner's measured slicer clock-to-q, early and late interleaved, with a bisection of each input's setup and hold margin; rows des8_words and des8_margin at tt, ss, ff
     - ``blocks`` des8 deck: des8_ok 1 at tt, ss and ff, des8_margin_ps 34.00 / 25.25 / 27.00 (rows des8_words, des8_margin); the lane's errors 0 at every corner
   * - R-3
     - the lane ran ideal slicers with no offset calibration
     - serious
     - one stated mismatch seed on both slicers; trims by the RTL on the model
     - ``lane tt``: slicer seed 1 (instances 1001, 1002), trims sa0 26/33, sa1 26/34
   * - R-4
     - a one-tap replica cannot meet the residual-echo limit
     - serious
     - echo FIR (cells/rx/efir.sp) and the replica's line-impedance load
     - ``lane``: residual echo 18.8 / 25.0 / 12.0 mV at tt / ss / ff (limit 25; ss pending after three attempts); h1 and h2 widened to 26 and 23 mV full scale at tt so training ends inside them
   * - R-5
     - training on transistors
     - serious
     - the RTL trains on the model of the run's block figures; the lane runs its codes
     - ``lane`` prints the RTL's codes beside the model's at tt, ss and ff; 320 bits a corner
   * - R-6
     - driver impedance leaves +-10 % at ss and ff
     - serious
     - impedance code z[3:0] on drv (a 0.78 base and four binary slices on shared static enables), the replica's quarter legs and clk_tx; the blocks bench picks it per corner (drv_z deck, the code nearest 50 ohm) and the lane deck ties it; rows drv_impedance, drv_z_monotonic
     - ``blocks``: z = 6 / 13 / 1, worst 2.3 / 3.3 / 3.6 % from 50 ohm over high, low and idle at tt / ss / ff (row drv_impedance); smallest code step 2.81 % at ss (row drv_z_monotonic, the planted fault drv_z_bits_reversed's row); 1.7 to 7.2 % at the four crossed corners
   * - R-7
     - sampling offset hides the second slicer
     - medium
     - sampling_offset is the worse of sa0 and sa1; clk_buf's ckb pull-up one fin larger, so that ckb rises half a period after ck under the lane's loads; row clkbuf_ckb_offset
     - ``lane``: sa0 2.83 / 2.62 / 1.89 ps, sa1 1.07 / 2.31 / 2.71 ps at tt / ss / ff (row ≤ 3 for the worse); ``blocks``: ckb's rise 0.35 / -0.57 / 0.53 ps from half a period after ck's (row clkbuf_ckb_offset)
   * - R-8
     - long, supply-sensitive clock path
     - medium
     - the model carries ps/mV times the measured supply noise in sigma_T; the new delay line shortens the path at code 0 to 87.4 / 120.6 / 67.6 ps at tt / ss / ff (125.3 / 179.0 / 93.3 before)
     - ``blocks``: -0.167 / -0.215 / -0.140 ps/mV at tt / ss / ff (-0.288 / -0.445 / -0.198 before the new delay line), carried in sigma_T with the supply deck's noise
   * - R-9
     - faults in a fixture, rerunning the whole lane; test inputs scattered
     - medium
     - faults aimed at short benches; tests/cases/ and tests/cases/faults/; this table
     - ``signoff`` faults in CI: slicer_latch_one_fin (timing_margin_slow, blocks at ss), drv_z_bits_reversed (drv_z_monotonic, blocks at ss), logic_self_compare (logic_prbs_injected); far_end_low with ``--release`` only; the layout fault with the flow (pending)
   * - R-10
     - half-rate latches cannot delay full-rate data by a UI
     - serious
     - latch chains on alternating ck8 phases and mux2 copies: lag k exactly k UI
     - ``blocks``: echo_lag1..4_ok = 1 at tt, ss and ff and at the four crossed corners
   * - R-11
     - offset calibration absorbs the echo amplitude error
     - serious
     - the slicer's inputs shorted during calibration (cal)
     - ``logic`` case echo_away; ``lane tt``: amplitude residual −3.89 mV against the model's −3.09 mV (one ec step 1.43 mV)
   * - R-12
     - segment superposition misplaces ec
     - serious
     - all 64 ec codes and every tap code measured as tables; the model interpolates
     - ``blocks``: echo deck tables; ``lane tt``: amplitude residual within one ec step of the model's (−3.89 against −3.09 mV, step 1.43 mV)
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
