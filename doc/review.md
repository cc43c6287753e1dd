# kapok-duplex: the project's review table

Each finding of the design review of the plan (the design review, DR-1 to DR-9) and each case
of the second review of the plan, with the test or run in this project that answers it and
where it stands. "Met" means the named run printed the figure within its limit; "pending" rows
are in signoff/pending with their reasons; "not built yet" means the part that would answer it
does not exist yet. Figures name the run that made them; all come from the `signoff run signoff/lane.toml` that .ci/run made on a clean clone of commit 1292020, 2026-12-19 23:01 UTC: `lane tt` is
`python3 bench/lane.py lane` at the typical corner (the `lane` bench of `signoff run
signoff/lane.toml`), `blocks tt` the `blocks` bench, and so on.

## The design review (DR-1 to DR-9)

| finding | test or run here | state |
|---|---|---|
| DR-1 slicer common mode follows own data | cells/rx/slicer.sp is a complementary StrongARM (NMOS and PMOS pairs into one latch). `blocks tt` prints slicer_tdec_lo_ps and slicer_tdec_hi_ps: a 5 mV input decided at VDD/4 and 3·VDD/4 within the 62.5 ps evaluation phase. | Met at tt: 39.2 ps at VDD/4 and 32.2 ps at 3·VDD/4 (`blocks tt`); at ff 30.6 and 24.5 ps, at ss 54.5 and 46.0 ps (`blocks ff`, `blocks ss`). The `offset` bench (30 seeds at VDD/4, VDD/2, 3·VDD/4) and the offset calibration (far end idle, own driver at 0 then 1) are not built yet; `lane` at ss is the next issue's. |
| DR-2 replica edge does not match the line's | cells/rx/replica.sp is 1/4 scale, its node capacitance sized so that 100 Ω·C_ref = 25 Ω·C_line (replica_tau_ps against replica_line_tau_ps in `blocks tt`), with ec[5:0] and ee[2:0]; own edges 20–30 ps (drv_edge_rise_ps, drv_edge_fall_ps in `blocks tt`). `lane tt` prints residual_echo_mv, residual_amp_mv and residual_at_sample_mv. | Replica node 4.30 ps against the line's 4.29 ps, own edges 22.7 ps (`blocks tt`). Residual echo unmet: 43.6 mV over every phase, 22.3 mV at the sampling instants (`lane tt`; limit 25 mV): the far pad's reflection (case 6 below) and the trace's skin-effect creep. Pending (residual_echo); the split into amplitude, edge and reflection at every corner is pending too (residual_echo_split). |
| DR-3 delay line shorter than one UI | cells/clk/dly.sp: 6 bits, switched load. `blocks tt` sweeps all 64 codes through the clock path (clkpath_d0 … clkpath_d63, dly_range_ps, dly_step_max_ps, dly_monotonic); `lane tt` prints sampling_offset_ps, the coded instant's distance from the eye centre. | Met at tt: range 85.2 ps, largest step 1.44 ps, monotonic 1 (`blocks tt`); the coded instant is 2.00 ps from the eye centre (`lane tt`, limit 3 ps). At ff the range is 54.7 ps (`blocks ff`), short of 66 ps: pending (dly_range_ff). The largest step at ss is 2.75 ps (`blocks ss`, limit 2 ps): pending too. |
| DR-4 model and transistor eyes not comparable | The model is not built yet. | Not built yet (pending: model_eye_agreement, model_margin_agreement). |
| DR-5 calibration would blow the CI budget | The echo search runs the planned SAR in Python around ngspice, each trial one short transient (32 decisions); `lane tt` prints train_bits, sim_bits and cpu_s, and the CI log prints the lane's sim_bits and cpu_s. | The echo search took 1015 simulated bits at tt (of the 1,500 allowed; the speculative trials of the SAR counted), the lane 1328 bits and 2990 CPU s (`lane tt`): about 3 CPU s a bit, not the planned one (docs/failures/lane-simulation-cost.md). The whole `signoff run` on 8 cores, the planted fault's second lane included, took 32 minutes in .ci/run (23:01 to 23:33 UTC), within the 60-minute aim. |
| DR-6 two ends running the same sequencer | clk_rx has hysteresis: `blocks tt` prints clkrx_still_ok (a still wire gives a still clock). The sequencer, kd_clkdet and the two-end cocotb cases are not built yet. | clk_rx part met in `blocks tt`; the rest not built yet (pending: logic_two_ends and the RTL). |
| DR-7 a self-synchronising PRBS checker passes a dead lane | `lane` compares received bits with the launched sequences (never with themselves); the far end sends role B's inverted PRBS7. The planted fault tests/faults/far_end_low.patch holds the far end's data low and must fail prbs_errors_typical. | Met at tt: 0 errors over 127 bits each way (`lane tt`). The planted fault is caught: signoff's faults check planted tests/faults/far_end_low.patch and prbs_errors_typical went from pass to fail with 62 errors (the same run). The cocotb cases (all-zero, all-one, own echo, zero seed) are not built yet. |
| DR-8 divider start state sets the transmit clock phase | bench/blocks/ser8.sp runs ser8 with its dividers from each of the four start states (.ic) and checks the serial words: ser8_start_states_ok in `blocks tt`. | Met: ser8_start_states_ok = 4 at tt, 4 at ss, 4 at ff (`blocks tt`, `blocks ss`, `blocks ff`). The gearbox's async FIFO (RTL) and the cocotb case of each 125 ps offset are not built yet. |
| DR-9 forwarded clock does not follow the data path | cells/tx/clk_tx.sp sends the clock through copies of mux2, predrv and drv; `lane tt` samples this end's data at the far pad with its forwarded clock plus UI/2 and prints tx_errors and tx_skew_ps (bench/blocks/clk_tx.sp prints clk_tx_skew_ps into matched loads). | Met at tt: 0 transmit errors with the clock-derived sampler, skew 1.42 ps at the far pad (`lane tt`, limit 3 ps); 2.51 ps into matched loads (`blocks tt`). The lane at ss and ff is the next issue's. |

## The second review of the plan (cases 1 to 6)

Each case was read against the plan and the specification; where a part exists, the shortest
run that would show it was made.

| case | what it says, briefly | state |
|---|---|---|
| 1 PRBS7 cannot find the word boundary | A rotated PRBS7 is still PRBS7, so the checker is clean at every bit slip and words arrive rotated. Rule for the RTL: before its status word each end sends a fixed marker word unlike any of its own rotations; kd_gbx_rx slips until it matches and holds; the logic bench tests all 16 rotations. | Holds for the plan. Not built yet (pending: review2_word_marker). |
| 2 one-way fallback cannot be learnt by the sending end | The end that must keep sending learns it only from a status word that travels the failed direction. Rule: each status bit goes as a 64-bit run while the other end idles (readable through a failed calibration), and an end that receives no valid word takes a defined mode; the logic bench checks that both ends reach the same one-way mode, not idle. | Holds for the plan. Not built yet (pending: review2_status_runs). |
| 3 the echo edge search reports failure on a good lane | When own edges are not near the sampling instant, ee has no effect, the correlation keeps its sign and the SAR runs to a range end. Rule: an ee search that ends at a range end tries the other end; if the correlation keeps its sign there too, ee keeps the model's code and the search reports success. | The lane bench's search (bench/lane.py) applies the rule and prints echo_ee_flat. The RTL and the logic bench's search at phases across a full UI are not built yet (pending: review2_echo_phases). |
| 4 bring-up starts with the typical delay code | Training starts before software can write the corner's codes. Rule: each end keeps its forwarded clock off and its sequencer waiting until the codes are written and a start bit is set. | Holds for the plan. Not built yet (pending: review2_start_bit). |
| 5 A can send its start pattern before B can receive it | The start pattern may pass while B's clk_rx and kd_clkdet are still settling. Rule: B starts its forwarded clock only after its kd_clkdet has accepted A's clock; the logic bench tests reset skews of both signs. | Holds for the plan. Not built yet (pending: review2_clock_order). |
| 6 the far-pad reflection is four times its budget | The far pad's 150 fF reflects own edges back 2.1 UI later; ec and ee act on the current bit only. `bench/reflection.py` (two copies of the transmit path, far pad 150 fF against none; run by hand at tt and ss) gives 17.6 mV at tt, 15.1 mV at ss and 19.2 mV at ff at the slicers' sampling instants, 16.5 mV after an isolated edge at tt, 2.08 UI after it (bench `reflection`). | Holds: still open and listed (pending: residual_echo, with this reason). The fix, replica taps on own data 2 and 3 UI late, is not built yet; docs/failures/far-pad-reflection.md. |
