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
     - ``blocks``: replica tau 4.00 ps against the line's 4.24 ps; ``lane tt`` splits the residual (line, taps, rest)
   * - DR-3
     - delay line shorter than a UI: centring error eats the timing margin
     - serious
     - 6-bit line over a UI; row sampling_offset; margins at the coded phase
     - ``blocks tt``: range 84.8 ps, largest step 1.54 ps, monotonic 1; ``lane tt``: sampling offset of the worse slicer 4.82 ps (unmet, pending); ff range and ss steps pending (dly_range_ff)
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
     - not made yet: retime q0 on a clock edge (the next issue)
     - pending (des8_retime); ``lane tt``: 0 errors through des8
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
     - not made yet: impedance code z (the next issue)
     - pending (drv_impedance_code)
   * - R-7
     - sampling offset hides the second slicer
     - medium
     - sampling_offset is the worse of sa0 and sa1
     - ``lane tt``: sa0 0.11 ps, sa1 4.82 ps
   * - R-8
     - long, supply-sensitive clock path
     - medium
     - the model carries ps/mV times the measured supply noise in sigma_T; shortening is the next issue's
     - ``blocks tt``: -0.288 ps/mV, supply 4.6 mV p-p (short supply deck)
   * - R-9
     - faults in a fixture, rerunning the whole lane; test inputs scattered
     - medium
     - faults aimed at short benches; tests/cases/ and tests/cases/faults/; this table
     - ``signoff`` faults: far_end_low, slicer_latch_one_fin, logic_self_compare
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
