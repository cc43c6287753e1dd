# kapok-duplex

kapok-duplex is a simultaneous bidirectional die-to-die data lane: 16 Gb/s each way on one
package wire, with one forwarded clock wire per direction, for the link between a network
switch's core die and its port I/O chiplet on an organic package. It is transistor-level
SerDes IP on the ASAP7 predictive FinFET kit at 0.7 V ±5 %, 0 to 105 °C: one data bit and its
received clock path built in full in SPICE for ngspice 45. Both ends drive the wire through
50 Ω source-series-terminated drivers; each end cancels its own transmitted echo with a
quarter-scale replica driver and an echo FIR (its own data 1 to 4 UI late) that form the
slicers' reference, and two StrongARM slicers, each with two offset trims, sample on both
edges of the forwarded 8 GHz clock. The lane trains itself: the logic (synthesisable
SystemVerilog) calibrates the slicers and searches the echo codes on a peak-distortion model
made from the blocks' transistor figures, and the transistor lane then runs on exactly the
codes that logic found.

## Block diagram (this end; the far end and the supply are bench fixtures)

```
 core 16b @1G ─▶ kd_gbx_tx (async FIFO) ─▶ d0..d7 @2G ─▶ ser8 (8:4, 4:2, 2:1 @8G) ─▶ predrv ─▶ drv (50 Ω) ─▶ pad ═╗ data wire
                  ▲ ck8 ◀─ ck8_buf ◀─ the switch PLL pair  │ fa, fb (half-rate streams)                          ║ (4.1 dB
                  └─▶ clk_tx (inverter, predrv, drv copies) ─▶ pad ═══════════════════════════▶ clock out         ║  at 8 GHz)
   ser8 dout ─▶ predrv copy ─▶ replica (1/4, line-impedance load, ec, ee) ─┐                                      ║
   fa, fb ─▶ efir (own data 1..4 UI late: data taps h1..h4, edge taps g2, g3) ┴▶ vref ─┐                           ║
                                                              line (pad core side) ─┼─▶ slicer sa0 (ck) ─┐       ║
                                   (two trims tl, th and the cal short each) ──────┴─▶ slicer sa1 (ckb) ─┴▶ des8 ─▶ kd_gbx_rx ─▶ core
 clock in ═▶ pad ─▶ clk_rx (RC mid-level, hysteresis) ─▶ dly (6 b) ─▶ clk_buf (ck, ckb) ─▶ slicers, ÷2 ÷2 ─▶ des8
 logic (rtl/, 1 GHz): kd_seq (two-end bring-up), kd_offset_cal, kd_echo_search, kd_prbs7_gen/chk, kd_clkdet, kd_regs ─▶ every code above
```

One block a file under `cells/` (the architecture's §3 Blocks): `cells/common/` latch, div2,
pad, decap; `cells/tx/` mux2, ser8, predrv, drv, clk_tx; `cells/rx/` replica, efir, slicer,
des8; `cells/clk/` clk_rx, dly, clk_buf, ck8_buf; `cells/lane.sp` assembles them with the stated wire
loads. Every size has its reason in a comment beside the device; each block's longer
description is in `doc/cells/`. The logic is in `rtl/` (kd_top and its modules), the model in
`model/`.

## Results

At the three locked corners: tt (TT models, 0.70 V, 25 °C), ss (SS, 0.665 V, 105 °C, ideal
resistors ×1.15 and capacitors ×1.10) and ff (FF, 0.735 V, 0 °C, ×0.85 and ×0.90), written
tt / ss / ff. Every figure comes from **the `signoff run signoff/lane.toml` that .ci/run made on a
clean clone of commit e09573d on all 8 cores, 2026-12-21 13:32 to 14:30 UTC: SIGNOFF OPEN (rc 0),
faults 3 of 4 caught (logic_self_compare, a listed miss), 3484 s of wall time and 24609 CPU
seconds in all** (the same figures to the last digit as the clean-clone CI of 82691b8 an hour
before, which took 2733 s and 18316 CPU s on the same machine, less loaded), unless its row names another run; the limits are the
specification's (signoff/lane.limits.toml) or, marked "project", the project's own rows in
signoff/lane.toml. "schematic" figures are transistor simulations, "model" figures the
peak-distortion model's, "logic" the RTL's on the model. The datasheet has
the same run's figures in tables generated from its logs, the power by block, the model's
estimates and the logic's layout.

| figure | tt / ss / ff | limit | source, bench |
|---|---|---|---|
| PRBS7 errors, both ways, 127 bits each, 15 neighbours switching | 0 / 0 / 0 | 0 | schematic, lane |
| bits compared (the direction with fewer) | 127 / 127 / 127 | ≥ 127 | schematic, lane |
| eye height at the slicer input (line − vref), mV | 195.8 / 177.2 / 200.2 | ≥ 60 | schematic, lane |
| eye width at each slicer's calibrated threshold, UI | 0.715 / 0.823 / 0.879 | ≥ 0.45 | schematic, lane |
|   at the zero threshold, UI | 0.714 / 0.825 / 0.884 |  | schematic, lane |
| coded sampling instant from the eye centre, the worse slicer, ps | 2.94 / 1.77 / 2.98 | ≤ 3 | schematic, lane |
|   sa0; sa1, ps | 1.99 / 1.77 / 2.21; 2.94 / 0.90 / 2.98 |  | schematic, lane |
|   the model's decision instant after the clock's crossing; each slicer's realised one (sa0; sa1), ps | 4.67 / 6.86 / 3.96; 1.50 / 8.00 / 6.50; 1.25 / 6.75 / 2.75 |  | model and schematic, lane |
| forwarded clock to data skew at the far pad, ps | 1.27 / 0.68 / 1.95 | ≤ 3 | schematic, lane |
| local supply noise, peak to peak, mV | 12.3 / 9.2 / 20.2 | ≤ 60 | schematic, lane |
| energy: this end's TX, RX and clock path (ck8_buf included) / 16 Gb/s, pJ/bit | 0.327 / 0.278 / 0.362 | ≤ 0.8 at tt (stretch ≤ 0.5) | schematic, lane |
| residual echo, far end idle, both slicers' decisions, at the model's worst phase, mV | 16.0 / 9.9 / 9.6 | ≤ 25 | schematic, lane |
|   the model's worst phase; the model's own peak there, mV | 3 / 1 / 1; 16.0 / 16.0 / 16.8 |  | model, lane |
|   each slicer's mean offset from the model, sa0; sa1, mV | 1.42 / 3.33 / 1.39; 1.38 / 2.88 / 1.70 |  | schematic and model, lane |
|   the rails' common mode against the package plane at the decisions, sa0; sa1, mV | −4.33 / −2.66 / −2.78; −0.59 / −2.24 / −2.19 |  | schematic, lane |
| the RTL's echo codes from the model's least peak at that phase (echo_gap) (project; **unmet** at ss: signoff/pending) | 1.49 / 3.16 / 1.94 | ≤ 2 | logic and model, lane |
|   the model's least peak there (model.peak), mV | 14.5 / 12.8 / 14.9 |  | model, lane |
| amplitude residual on steady own bits (no own edge within a UI), the lane; the model's; one ec step, mV (the design review R-12) | −1.09 / 1.50 / 0.35; −2.55 / 2.34 / −0.07; 1.06 / 0.98 / 1.68 | within one step (**unmet** at tt: signoff/pending) | schematic and model, lane |
|   the same on decisions whose next own edge has begun, the lane; the model's, mV | 7.04 / 0.63 / −1.58; 0.66 / 0.89 / −3.27 | (printed) | schematic and model, lane |
| model's eye error against the lane, % | 8.2 / 5.0 / 3.9 | ≤ 20 | model, lane |
| model's margin error against the lane, % | 17.0 / 9.3 / 4.6 | ≤ 20 | model, lane |
| training's outcome, end A; end B (1 = bidirectional) (project) | 1 / 1 / 1; 1 / 1 / 1 | 1 | logic on the model, lane |
| the RTL's codes: ec | 22 / 32 / 47 |  | logic on the model, lane |
|   ee; h1; h2 | 7 / 5 / 2; 15 / −6 / −2; −12 / −13 / −5 |  | logic on the model, lane |
|   h3; h4; g2; g3 | 6 / 11 / 2; −3 / −4 / −1; 1 / 5 / 1; 3 / 0 / 5 |  | logic on the model, lane |
|   trims sa0 tl, th; sa1 tl, th | 28 / 29 / 29, 31 / 31 / 31; 25 / 25 / 25, 35 / 36 / 34 |  | logic on the model, lane |
|   delay code dly (the model's); impedance code z (the drv bench's) | 47 / 17 / 17; 6 / 13 / 1 |  | model and schematic, lane / drv |
| model's timing margin at an estimated BER of 1e-12, UI | 0.443 / 0.430 / 0.456 | ≥ 0.2 | model, blocks |
| model's worst-case eye height (PRBS7 templates), mV | 143.8 / 141.2 / 155.8 | (printed) | model, blocks |
| slicer's window under the lane's clock (clk_buf loaded as in the lane; inputs behind 25 and 100 Ω): setup; hold, ps | −1.10 / −2.87 / −0.68; 8.24 / 10.84 / 7.25 |  | schematic, blocks |
| slicer offset after calibration, worst of 30 seeds and three levels, mV | 7.75 / 9.75 / 7.25 | ≤ 12 | schematic, offset |
| drv: worst distance from 50 Ω over high, low, idle, % (project) | 2.3 / 3.3 / 3.6 | ≤ 10 | schematic, drv |
|   high; low; idle, Ω | 49.6 / 49.9 / 50.1; 49.6 / 48.4 / 50.8; 51.1 / 51.4 / 51.8 |  | schematic, drv |
|   own edge 10–90 %, rise; fall, ps | 22.4 / 24.8 / 23.7; 21.8 / 25.4 / 22.0 | 20–30 | schematic, drv |
| delay line: range, ps; beyond 1 UI and two steps, ps (project) | 81.2 / 89.6 / 76.9; 15.6 / 23.6 / 11.4 | ≥ 0 | schematic, blocks |
|   largest step, ps (project) | 1.55 / 1.73 / 1.50 | ≤ 2 | schematic, blocks |
|   clock path's supply sensitivity, ps/mV (carried by the model as jitter) | −0.167 / −0.215 / −0.140 |  | schematic, blocks |
| ckb's rise from half a period after ck's, ps (project) | 0.35 / −0.57 / 0.53 | ±1 | schematic, blocks |
| ck8_buf: ck8 against ck8b, skew, ps; duty, % (project) | 0.28 / 0.22 / 0.26; 49.7 / 49.8 / 49.8 | ≤ 1; 48–52 | schematic, blocks |
|   its power, µW | 88.9 / 76.7 / 107.7 |  | schematic, blocks |
| clk_rx's still wire: output edges with this end transmitting on the supply network, the far clock held low and at mid-level (project) | 0 / 0 / 0 | 0 | schematic, blocks |
|   clk_rx's hysteresis, up; down, mV | 15.7 / 15.2 / 13.7; −25.7 / −22.2 / −23.7 |  | schematic, blocks |
| the local rails' common mode against the package plane (supply deck), peak to peak; rms, mV; its share at the slicer input | 6.81 / 4.68 / 8.91; 1.21 / 1.07 / 1.32; 0.511 / 0.510 / 0.517 |  | schematic, blocks |
| des8: smallest setup or hold margin at the slicer's measured clock-to-q, ps (project) | 32.25 / 39.25 / 27.00 | ≥ 10 | schematic, blocks |
| forwarded clock's skew at the far pads on the transmit path alone, ps (project) | 2.04 / 1.20 / 2.18 | ≤ 3 | schematic, blocks |
| far pad's raw reflection at the sampling instants (before cancellation), mV | 17.7 / 16.6 / 18.0 | stretch, 4 | schematic, reflection |
| doubled wire loads at ss (summing node and slicer inputs ×2), eye height, mV; width, UI | 168.4; 0.875 | ≥ 60; ≥ 0.45 | schematic, wireload |
|   change in margins against the ordinary loads (same run): vertical, mV; timing, ps | −19.06; +2.77 | (reported) | schematic, wireload |
|   residual echo with the loads doubled (the model's worst phase, 6; ee at its range end 0), mV; the model's peak there; training's outcome, end A; end B (**open**: signoff/pending wireload_echo_range) | 31.5; 15.3; 1; 1 | (reported); 1 | schematic and logic, wireload |
| closed form against a counted Monte Carlo (ideal trigger, sigma 55–70 ps), %; fewest errors | 0.50; 50038 | ≤ 5; ≥ 10,000 | model, model |
| logic: failures / loops closed / beyond trim / modes / time-outs / two-end cases | 0 / 2 / 1 / 3 / 2 / 8 | 0 / 2 / 1 / 3 / 1 / 6 | logic on the model, logic |
| logic: the echo-phases case's gap to the model's least peak, worst of 16 phases, mV | 2.17 |  | logic on the model, logic |
| logic synthesised (yosys read_slang, synth -top kd_top), no latch | 17160 cells |  | logic |
| logic: PRBS errors in the good cases / injected errors counted | 0 / 3 | 0 / ≥ 1 | logic on the model, logic |
| the logic's flow, synthesis: cells (asap7); register clock pins with no clock; endpoints with no constraint (synthesised and routed) (project) | 18996; 0; 0 | –; 0; 0 | flow |
| the logic's whole flow, routed: setup slack at ss / ff with 5 % derate, ps; hold slack at ss / ff, ps; the router's DRC; slew, capacitance and fanout violations; cells, core use | +40.0 / +273.8; +38.8 / +10.4; 0; 0; 19096, 52.0 % | ≥ 0; ≥ 0; 0; 0 | flow |
| channel insertion loss at 8 GHz (the trace alone), dB; pulse against the FFT of S21, % | 4.106; 0.90 | 4.0–4.2; ≤ 5 | schematic, channel |
| transistor lane: simulated bits; CPU s a bit (**unmet** plan: 2) | 320 / 320 / 320; 3.39 / 3.19 / 3.52 (2.30 / 2.17 / 2.45 in the CI of 82691b8) | ≤ 350; 2 | lane |
| bench CPU s: blocks (**unmet** plan: 300); offset; lane; wireload; flow | 693 / 657 / 716; 426 / 431 / 440; 2110 / 2028 / 2156; 3222; 9320 (360 / 349 / 374; 222 / 229 / 258; 1309 / 1258 / 1364; 2310; 8064 in the CI of 82691b8) | 300; 300 | blocks, offset, lane, wireload, flow |
| the whole CI on 8 cores, the flow in it: wall time; CPU seconds in all (**unmet**: signoff/pending ci_cost) | 58.1 min; 24609 s (45.6 min; 18316 s in the CI of 82691b8) | within 30 min on 8 cores | .ci/run |
| the whole CI on 2 cores (**unmet**: signoff/pending ci_cost): not run with the flow in it, whose 18316 to 24609 CPU s need at least 153 minutes there; the clean clone of 2441262 (before the logic's pipelining and the flow), 2026-12-21 05:15 to 07:16 UTC | 120.9 min; 13664 s | under 100 min | .ci/run |

The residual echo is met at every corner, at or under the 20 mV aimed at (the architecture's
design target is 15 mV), with the traces and the far end returning in the package plane (the
design review R-15). The echo search ends 1.49 / 3.16 / 1.94 mV above the model's own least
peak (project row echo_gap, 2 mV): three recorded attempts, and on signoff/pending. At tt the
training now ends at phase 3 with ec 22 and h1 15 (the replica's amplitude traded against the
first tap), where the lane's amplitude residual on steady bits lies 1.46 mV from the model's,
over one ec step (1.06 mV; signoff/pending echo_amplitude_model); the sampling instant is
2.94 / 1.77 / 2.98 ps from the eye centre against the 3 ps limit. The crossed
corners (slow devices at 0 °C; fast devices at 105 °C and 0.665 V; ss devices with fast
passives, ff devices with slow ones) were run by hand with `make crossed`'s script on commit
f042265 (the design of 77f8cd0), 2026-12-21 09:02 to 09:17 UTC: every row of the blocks and
offset benches met at all four; one block target no row judges, the ser8 deck's four start
states (the architecture's DR-8), read 1 of 4 there as at the locked corners, a fault of the
deck's run lengths since mended (c0b96bb; 4 of 4 in the CI below): the document "Crossed
corners".

The logic's flow (flow/; the document "The logic's OpenROAD flow") takes kd_top through the stock OpenROAD flow on asap7 at
1 GHz with a power grid of its own (flow/pdn.tcl), and CI runs it whole (bench `flow`: the
timing check right after synthesis, where the planted SDC fault is caught, then floorplan,
placement, clock tree, routing, extraction and its own timing of the routed layout at ss and
ff with a 5 % derate). On two cores it takes about 68 minutes (run f on 118c722, by hand), so
CI gives it every core. No LVS is claimed: the stock flow's `make lvs` fails as installed.

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI
prints after every run: the echo search's gap to the model's least peak (three recorded
attempts), the cost of a simulated bit, of the blocks bench and of the whole CI (the 30-minute
bar on 8 cores, the 100-minute bar on 2), the replica's ec range at ss, the doubled-wire-load
echo (ee at its range end at ss in CI, and in the model at ff), the lane's amplitude residual
at tt against the model's, the planted logic fault logic_self_compare, which CI no longer
catches (a listed miss), and a statement of the architecture's that the model no longer
follows. The project's review
table is `doc/design_review.rst`; design failures met on the way, each with its cause and fix,
are in `doc/failures/`.

The release bars: `signoff run signoff/lane.toml --release` was run once, on a clean clone of
77f8cd0 on 6 cores (taskset -c 0-5), 2026-12-21 08:40 to 09:37 UTC: **SIGNOFF FAIL**, as it
must be while rows are open: spec 49 of 55 items passed (open: the four routed flow rows, not
in CI, and echo_gap at ff; and logic_failures, the logic bench's echo_phases case timing out
after 900 s of wall time while four crossed-corner runs shared its cores, where it takes 102
to 122 CPU s in the CIs of 2441262 and 77f8cd0), faults 4 of 5 (the release-only fault
far_end_low was not caught: with the far end's data held low the blocks bench's pulse deck,
which uses the same far end, stops with "the step response never crosses", so the lane bench
exits with no value instead of counting errors). Since then the fault's patch holds the far
data low in the lane deck's own far-end source instead (e4e7ad5): on a patched copy the lane
bench at tt, by hand, missed prbs_errors_typical with 63 errors; the release run has not been
made again.

Plots (small PNGs): `doc/img/channel.png` (the trace's |S21|, its pulse against the FFT of S21,
and the near end's step; bench/channel.py); the slicer input's eye and margin scan at tt and ss
(`doc/img/eye_tt.png`, `eye_ss.png`, `margin_tt.png`, `margin_ss.png`: PRBS7 both ways on the
RTL's codes, drawn by `bench/lane.py plot` from the lane runs of the clean-clone CI of 77f8cd0);
the training trace (`doc/img/training.png`: end A's codes, trims and the model's peak through
the bring-up at phase 4 at tt on tests/cases/model/figures_tt.json.gz, by bench/training_plot.py
on the RTL of 43e3405); and the logic's routed layout (`doc/img/logic_layout.png`, by
flow/plot_layout.py from the GDS of the whole flow run f on 118c722, by hand). `make plots`
draws the first three kinds, `make layout_plot` the last.

## The two commands

    make lane     # the whole lane at the typical corner (bench/lane.py lane), by hand
    make test     # the tests: the model's unit tests, signoff run signoff/lane.toml,
                  # then signoff/pending (what .ci/run calls)

`make lane` runs the model's block decks, the model, the logic's training on it at 16
phases, and the transistor lane on the logic's codes at the worst phase; it prints every
figure (errors, bits_checked, eye_height_mv, eye_width_ui, residual_echo_mv and its split,
sampling_offset_ps of each slicer, tx_skew_ps, supply_noise_mv, energy_pj_bit, the model's
eye and margins beside the lane's, the RTL's codes, sim_bits, cpu_s_per_bit and more). In
the clean-clone run above the lane bench took 2110 CPU seconds at tt: 398 for the model's
decks, 1082 for the two transistor runs, the rest mostly the logic's training at 16 phases. Other pieces: `make blocks`, `make offset`, `make logic`, `make model`,
`make units` (the model's unit tests), each for CORNER=tt, ss or ff where a corner applies;
`make flow` (the logic's whole OpenROAD flow, about 70 minutes on two cores) and
`make layout_plot` after it; `make plots`; `make crossed` (the crossed corners), all by hand.

## Tools the project needs

- **signoff**, the machine's sign-off command (`signoff help`). It is this project's sign-off:
  `make test` runs `signoff run signoff/lane.toml`, which checks the locked limits against
  ../shared/lock and judges every row. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failure is on signoff/pending (the
  state of this work); the test command fails on anything else.
- ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under $PDK_ROOT; Icarus Verilog 13
  (iverilog, vvp) and cocotb 2.1.0 for the logic bench; Yosys with read_slang built in (the
  logic bench's synthesis check); the stock OpenROAD flow scripts under $FLOW_HOME with their
  asap7 platform, OpenROAD and Yosys (the logic's flow, flow/: CI's bench flow, and `make
  flow` by hand); KLayout's Python module in
  $PYTHON_EXE (the layout plot only); Python 3 with numpy (matplotlib only for `make plots`);
  GNU make and patch. `.ci/run` installs the packages it uses.

## Layout

    cells/            the transistor blocks (SPICE subcircuits) and cells/lane.sp
    rtl/              the logic: kd_top and its modules (SystemVerilog)
    model/            the peak-distortion model and EndModel, the logic's view of the lane
    bench/lane.py     the one lane script: benches `blocks`, `lane`, `wireload` and `drv`
    bench/kd.py       its plumbing: corners (and a crossed corner by hand), decks, ngspice runs
    bench/crossed.py  the crossed corners, by hand only (`make crossed`)
    bench/blocks/     one measuring deck a block, and readers into figures.json
    bench/offset.py   bench `offset`: slicer offset after calibration over 30 seeds
    bench/logic.py    bench `logic`: synthesis, the reset test and the cocotb cases
    bench/trigger.py  bench `model`: the closed form against a counted Monte Carlo
    bench/channel.*   the package trace and its bench `channel`
    bench/reflection.py   the far pad's raw reflection (bench `reflection`)
    bench/far_end.sp, bench/supply.sp, bench/ck8_load.sp   fixtures
    flow/             the logic's OpenROAD flow: its Makefile over the stock flow, config.mk,
                      kd_top.sdc, the early check, the post-tree repair, the final timing,
                      the layout plot (the document "The logic's OpenROAD flow")
    bench/flow.py     the flow's bench (CI's bench flow; `--through check` stops after synthesis)
    signoff/          lane.toml (the configuration), lane.limits.toml (locked), pending
    tests/            the test command; tests/logic/ (cocotb), tests/model/ (unit tests),
                      tests/cases/ (logic cases, the model's tt figures, planted faults)
    doc/              datasheet.rst (and its generated result tables, datasheet_tables.py),
                      flow.md, design_review.rst, interfaces.md, cells/, failures/, img/
