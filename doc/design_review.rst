kapok-duplex: the project's review table
========================================

One row for each finding of the design review of the plan (DR-1 to DR-9), each
case of the second review of the plan (cases 1 to 6) and each finding of the
review of the first lane and of the revised plan (R-1 to R-14) and of the review of the
corners (R-15 to R-20), and one for the forwarded clock's enable. A cell holds a
phrase and the run that covers it. Runs are named by bench and corner
(``lane tt`` is ``python3 bench/lane.py lane`` at the typical corner, the
``lane`` bench of ``signoff run signoff/lane.toml``); unless a cell says
otherwise every figure comes from the clean-clone ``signoff run signoff/lane.toml`` of commit 2bb9847 (.ci/run on all 8 cores, 2026-12-21 02:55 to 03:24 UTC, SIGNOFF OPEN); the crossed corners were run by hand with ``make crossed`` on commit 6bfb801, before the review of the corners. "Pending" means the row is in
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
     - ``blocks``: 5 mV decided within a UI at VDD/4, VDD/2, 3VDD/4 at tt, ss, ff and at the four crossed corners (6bfb801); ``offset``: trimmed worst 7.75 / 9.75 / 7.25 mV at tt / ss / ff
   * - DR-2
     - replica node time constant unlike the line's: spikes at own edges
     - serious
     - 1/4 replica, node C sized to the line's tau, ee trim, slew-limited edges
     - ``lane``: residual echo 13.5 / 20.2 / 10.7 mV at tt / ss / ff at the model's worst phase (met, with the traces on the package plane, R-15), split printed (line, taps, rails' common mode, rest); ``wireload ss``: with the summing node's and slicer inputs' wire loads doubled both ends train bidirectional (ee 0, h1 -5, h2 -13), residual 33.7 mV at phase 6 against the model's 16.1 (printed; pending: wireload_echo_range)
   * - DR-3
     - delay line shorter than a UI: centring error eats the timing margin
     - serious
     - 6-bit line over a UI and two steps at every corner, its units switched SLVT gate capacitance (ss/ff 1.1 where a capacitor gave 2.4); rows dly_range_margin, dly_step_max, dly_monotonic and sampling_offset; margins at the coded phase
     - ``blocks``: delay line range 81.2 / 89.6 / 76.9 ps, 15.6 / 23.6 / 11.4 ps beyond a UI and two steps, largest step 1.55 / 1.73 / 1.50 ps, monotonic (rows dly_range_margin, dly_step_max, dly_monotonic); ``lane``: sampling offset of the worse slicer 2.80 / 1.04 / 1.90 ps (row ≤ 3; the model centres the far pulse's eye and times the clock wire on a running clock, the failure note 'Lane: the coded sampling instant early at ss and late at ff')
   * - DR-4
     - model and transistor eyes not comparable; ISI undercounted
     - serious
     - measured pulse, 32 far and 32 own templates; agreement over the lane's own sequences at the coded phase
     - ``lane``: eye error 1.7 / 3.1 / 4.1 %, margin error 2.9 / 5.7 / 4.7 % at tt / ss / ff (limit 20 %)
   * - DR-5
     - calibration on transistors blows the CI budget
     - serious
     - training on the model by the RTL (R-5); each bench prints its bits and CPU
     - ``lane``: 342 / 342 / 342 simulated bits (the forwarded clock's pause added 22), 1.82 / 1.76 / 1.88 CPU s a bit in the clean-clone CI of 58183e5 on 8 cores (the plan: 2; 3.07 / 3.03 / 3.21 on 8 shared cores before); the whole CI's cost in signoff/pending (ci_cost)
   * - DR-6
     - two ends running one sequencer cannot coordinate
     - serious
     - kd_clkdet and clk_rx hysteresis, start pattern, fixed slots, status words, one rule
     - ``logic``: two-end cases agreed 8 (reset skews 0, 1, 20 us both signs, cal fail, echo fail, late clock)
   * - DR-7
     - a self-synchronising checker passes a dead lane
     - serious
     - runs over 7 equal bits are errors, non-zero seed, polarity by role; lane compares with the launched bits
     - ``logic``: the four DR-7 cases; the fault far_end_low (the far end's data held low) is caught by prbs_errors_typical: it reruns the whole lane, so it runs with ``--release`` only since commit 7ee49ab (not caught in the release run on 77f8cd0, where it held the shared fixture low and stopped the blocks' pulse deck first; since e4e7ad5 it holds the lane deck's far-end source low, and the lane bench at tt on a patched copy by hand missed prbs_errors_typical with 63 errors; the release run was not made again); the lane's own comparison with the launched bits is not exercised by a planted fault in CI
   * - DR-8
     - divider start state sets the word clock phase
     - medium
     - async FIFO in kd_gbx_tx; ser8 from all four start states
     - ``blocks``: ser8 start states 4 of 4 at tt, ss and ff by hand on c0b96bb (1 of 4 in the CIs of 2441262 and 77f8cd0: the deck's copies 1 to 3 ran shorter than their last read, which ngspice clamped; the failure note 'ser8 deck: one of four divider start states since ck8_buf drives it'), and in the clean-clone CI of 82691b8; ``logic`` case gbx_phases (four 125 ps offsets)
   * - DR-9
     - forwarded clock bypasses the data path's last stages
     - serious
     - clock through predrv and drv copies with the data path's loads (the echo reference's predrv, the slicer wires), its first stage an inverter about 5 ps ahead of ser8's mux2 to take back the unterminated clock wire's lag; mux2 keeps no charge from earlier bits; predrv's rise and fall delays within 1 ps; row tx_clock_skew, project row tx_clock_skew_corners
     - ``lane``: skew at the far pad 1.36 / 0.20 / 1.97 ps at tt / ss / ff (limit 3 ps), ck8_buf driving ser8 and clk_tx (R-18); ``blocks`` clk_tx deck (the transmit path and wires to the far end's pads, the lane's reading): 2.05 / 1.20 / 2.17 ps (project row tx_clock_skew_corners); first stage 4 / 3 fins after the lane read 3.14 ps at ss with 5 / 4 (the failure note 'Forwarded clock: 3.1 ps early at ss in the lane')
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
     - ``logic`` case echo_phases (16 phases); the lane's training converged at all 16 phases at both ends at tt, ss and ff (the range-end rule judged where the LMS ends, the failure note 'Echo search: g3 starts at its range end at ff and fails at phase 12')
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
     - ``blocks`` des8 deck: des8_ok 1 at tt, ss and ff, des8_margin_ps 32.25 / 39.25 / 27.00 at the slicer's clock-to-q under the lane's clock (rows des8_words, des8_margin); the lane's errors 0 at every corner
   * - R-3
     - the lane ran ideal slicers with no offset calibration
     - serious
     - one stated mismatch seed on both slicers; trims by the RTL on the model
     - ``lane tt``: slicer seed 1 (instances 1001, 1002), trims sa0 29/31, sa1 24/35
   * - R-4
     - a one-tap replica cannot meet the residual-echo limit
     - serious
     - echo FIR (cells/rx/efir.sp) and the replica's line-impedance load
     - ``lane``: residual echo 13.5 / 20.2 / 10.7 mV at tt / ss / ff (limit 25, met); h1 and h2 widened to 26 and 23 mV full scale at tt so training ends inside them
   * - R-5
     - training on transistors
     - serious
     - the RTL trains on the model of the run's block figures; the lane runs its codes
     - ``lane`` prints the RTL's codes beside the model's at tt, ss and ff; 320 bits a corner
   * - R-6
     - driver impedance leaves +-10 % at ss and ff
     - serious
     - impedance code z[3:0] on drv (a 0.78 base and four binary slices on shared static enables), the replica's quarter legs and clk_tx; the blocks bench picks it per corner (drv_z deck, the code nearest 50 ohm) and the lane deck ties it; rows drv_impedance, drv_z_monotonic
     - ``drv`` (the code's sweep and drv alone, bench/lane.py drv): z = 6 / 13 / 1, worst 2.3 / 3.3 / 3.6 % from 50 ohm over high, low and idle at tt / ss / ff (row drv_impedance); smallest code step 2.81 % at ss (row drv_z_monotonic, the planted fault drv_z_bits_reversed's row); 1.7 to 7.2 % at the four crossed corners (6bfb801)
   * - R-7
     - sampling offset hides the second slicer
     - medium
     - sampling_offset is the worse of sa0 and sa1; clk_buf's ckb pull-up one fin larger, so that ckb rises half a period after ck under the lane's loads; row clkbuf_ckb_offset
     - ``lane``: sa0 0.88 / 1.04 / 1.44 ps, sa1 2.80 / 0.10 / 1.90 ps at tt / ss / ff (row ≤ 3 for the worse); ``blocks``: ckb's rise 0.36 / -0.58 / 0.53 ps from half a period after ck's (row clkbuf_ckb_offset)
   * - R-8
     - long, supply-sensitive clock path
     - medium
     - the model carries ps/mV times the measured supply noise in sigma_T; the new delay line shortens the path at code 0 to 87.4 / 120.6 / 67.6 ps at tt / ss / ff (125.3 / 179.0 / 93.3 before)
     - ``blocks``: -0.167 / -0.215 / -0.140 ps/mV at tt / ss / ff (-0.288 / -0.445 / -0.198 before the new delay line), carried in sigma_T with the supply deck's noise
   * - R-9
     - faults in a fixture, rerunning the whole lane; test inputs scattered
     - medium
     - faults aimed at short benches; tests/cases/ and tests/cases/faults/; this table
     - ``signoff`` faults in CI: slicer_latch_one_fin (timing_margin_slow, blocks at ss), drv_z_bits_reversed (drv_z_monotonic, the drv bench at ss: 13 CPU s where the blocks bench took about 600), logic_self_compare (logic_prbs_injected); far_end_low with ``--release`` only (not caught in the release run on 77f8cd0; its patch moved into the lane deck's far-end source in e4e7ad5); the layout fault sdc_without_ck2rx (flow_clocked, bench flow, which stops after synthesis: 181 of 3395 register clock pins unclocked in the clean-clone CI of 82691b8); logic_self_compare not caught in that CI (a listed miss: pending lane:faults:logic_self_compare)
   * - R-10
     - half-rate latches cannot delay full-rate data by a UI
     - serious
     - latch chains on alternating ck8 phases and mux2 copies: lag k exactly k UI
     - ``blocks``: echo_lag1..4_ok = 1 at tt, ss and ff and at the four crossed corners
   * - R-11
     - offset calibration absorbs the echo amplitude error
     - serious
     - the slicer's inputs shorted during calibration (cal)
     - ``logic`` case echo_away; ``lane`` (the clean-clone CI of 58183e5): amplitude residual on steady own bits 1.31 / −2.82 / 2.03 mV against the model's 1.15 / −2.30 / 1.52 mV at tt / ss / ff (one ec step 1.42 / 1.07 / 1.61 mV): within one step at every corner; 1.4 steps at tt in that of 82691b8
   * - R-12
     - segment superposition misplaces ec
     - serious
     - all 64 ec codes and every tap code measured as tables; the model interpolates
     - ``blocks``: echo deck tables; ``lane``: the amplitude residual on steady own bits (no own edge's crossing within a UI either side, e685ff2; the failure note 'Lane: the amplitude residual read on the next own edge') within one ec step of the model's at every corner in the clean-clone CI of 58183e5 (0.11 / 0.49 / 0.32 steps at tt / ss / ff), as in that of 77f8cd0; 1.37 steps at tt in that of 82691b8; on the decisions whose next own edge has begun, printed apart, −0.84 / 4.04 / −0.92 against −1.71 / 2.24 / −2.50 mV (the reference's edge timing, not the amplitude)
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
   * - R-15
     - the package trace and the far end return through the board's ground: the rails bounce in common mode, the slicers sit +7.6 and −3.6 mV apart, 25.03 mV residual echo at ss
     - serious
     - the channels' reference conductor and every far-end part on the supply network's package-plane node (bench/supply.sp's pks, a port), the board source alone on node 0, the network's values kept; every deck with a channel or the far end follows; the supply deck measures the rails' common mode against the plane and its share at the slicer input, which the model adds to the residual peak (share × half the peak to peak) and to sigma_A (share × rms)
     - ``blocks``: the rails' common mode 6.80 / 4.68 / 8.92 mV peak to peak, share 0.511 / 0.510 / 0.517 at tt / ss / ff; ``lane``: residual echo 13.5 / 20.2 / 10.7 mV (was 18.8 / 25.03 / 12.0); 16.6 / 17.9 / 10.0 mV in the clean-clone CI of 77f8cd0, each slicer's mean offset from the model sa0 2.74 / 3.81 / 1.56, sa1 0.19 / 3.39 / 1.43 mV (split 2.6 / 0.4 / 0.1 mV, was 11.5 at ss); ``units``: tests/model/test_rail_cm.py
   * - R-16
     - the RTL's echo codes leave 5 to 7 mV on the model's own tables
     - serious
     - model.peak searches the model's tables for the least peak at a phase (with the rails' common mode, as the RTL's peak is judged); kd_echo_search goes on from its sign-sign LMS to a peak refinement (each slicer's th trim moved off its calibrated value as a threshold, a dead-zone LMS on the decisions beyond it, the last blocks' codes averaged) and judges ee's frame again at the LMS's codes; the lag search judges neighbouring lags in pairs; the range-end rule is judged where the LMS ends; the held h1 steps up while ee rests at its slow range end, and ee's frame is chosen by the sense its loop steps against; project row echo_gap
     - ``lane`` (the clean-clone CI of 58183e5): echo_gap 1.97 / 1.92 / 2.99 mV at tt / ss / ff against 2 (**unmet** at ff; 1.49 / 3.16 / 1.94 in the clean-clone CI of 82691b8, 2.54 / 1.24 / 4.01 in that of 77f8cd0; pending after three recorded attempts: 4908ea5 and 1682319; 348572d and 46f686e; 4a47874 and 23c0f9f, the last giving 2.54 / 2.62 / 2.35 mV in the clean-clone CI of 2441262; 3.19 / 6.77 / 4.38 before the first); ``logic`` case echo_phases: worst 2.17 mV over 16 phases; ``units``: tests/model/test_peak.py
   * - R-17
     - the slicer's aperture, setup and hold come from an ideal clock and ideal inputs
     - medium
     - the slicer deck clocks the slicer through clk_buf driven by a copy of dly's output stage and loaded as in the lane (the second slicer, the receive divider, des8's latch, the 3 fF wires), its inputs behind 25 and 100 ohm with their node capacitances; the lane prints the model's decision instant beside each slicer's realised one
     - ``blocks``: setup −1.10 / −2.87 / −0.68 ps, hold 8.24 / 10.84 / 7.25 ps; ``lane``: the model's instant 4.67 / 6.86 / 3.97 ps after the clock's crossing, realised sa0 4.50 / 6.25 / 2.50, sa1 2.75 / 8.75 / −1.50 ps (read from the far-idle decisions, a few ps of spread); sampling_offset 2.80 / 1.04 / 1.90 ps
   * - R-18
     - ck8 and ck8b are ideal sources with no source impedance driving about 120 fins a phase
     - medium
     - ck8_buf (cells/clk/ck8_buf.sp) inside the lane on the local rails, counted in the energy, fed by the switch PLL's pair (15 ps edges behind 100 ohm a phase) in every deck that clocks ser8, clk_tx or efir; listed as a cell; project rows ck8buf_skew, ck8buf_duty
     - ``blocks`` ck8buf deck: skew 0.28 / 0.23 / 0.25 ps, duty 49.7 / 49.8 / 49.8 %, 88.8 / 76.6 / 107.5 uW; ``lane``: energy 0.311 / 0.275 / 0.362 pJ/bit with ck8_buf
   * - R-19
     - clk_rx's still-wire test is weaker than the lane's own disturbance
     - medium
     - a still-wire case in the supply deck: this end transmitting PRBS on the stated network, the traces on the package plane, the far clock held low and at mid-level through its 50 ohm, trace and pad; clk_rx's hysteresis by dc sweeps at every corner; project row clkrx_still_wire
     - ``blocks``: clk_rx's output edges 0 / 0 / 0 (row clkrx_still_wire); hysteresis +15.7 / +15.2 / +13.7 and −25.7 / −22.2 / −23.7 mV at tt / ss / ff
   * - R-20
     - stale or untrue statements: reset codes, the pulse deck's line load, the eye width's threshold, predrv's enable comment, files naming an issue
     - low
     - kd_regs' reset codes are the model's tt codes on tests/cases/model/figures_tt.json.gz, regenerated by its generator (dly 47); the pulse deck's line carries the two slicers' 4 fF of input gates; eye_width_ui is read at each slicer's calibrated threshold (eye_width_zero_ui at zero); predrv's enable comment gives its size's reason; no project file names an issue
     - ``logic`` reset test and cases on the regenerated figures; ``blocks``: pulse deck with the gates; ``lane``: eye width 0.854 / 0.846 / 0.861 UI at the calibrated threshold (0.853 / 0.847 / 0.855 at zero)
   * - clock enable
     - no lane port took fwd_clk_en_o: two ends on reset registers ended idle
     - serious
     - clk_tx idles the wire at mid-level while fwden is low
     - ``logic`` case reset_regs; ``lane`` rows fwd_clock_*, met in the CI of 58183e5
