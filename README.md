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
                  ▲ ck8 (the switch PLL; a bench source)   │ fa, fb (half-rate streams)                          ║ (4.1 dB
                  └─▶ clk_tx (mux2, predrv, drv copies) ─▶ pad ═══════════════════════════════▶ clock out         ║  at 8 GHz)
   ser8 dout ─▶ predrv copy ─▶ replica (1/4, line-impedance load, ec, ee) ─┐                                      ║
   fa, fb ─▶ efir (own data 1..4 UI late: data taps h1..h4, edge taps g2, g3) ┴▶ vref ─┐                           ║
                                                              line (pad core side) ─┼─▶ slicer sa0 (ck) ─┐       ║
                                   (two trims tl, th and the cal short each) ──────┴─▶ slicer sa1 (ckb) ─┴▶ des8 ─▶ kd_gbx_rx ─▶ core
 clock in ═▶ pad ─▶ clk_rx (RC mid-level, hysteresis) ─▶ dly (6 b) ─▶ clk_buf (ck, ckb) ─▶ slicers, ÷2 ÷2 ─▶ des8
 logic (rtl/, 1 GHz): kd_seq (two-end bring-up), kd_offset_cal, kd_echo_search, kd_prbs7_gen/chk, kd_clkdet, kd_regs ─▶ every code above
```

One block a file under `cells/` (the architecture's §3 Blocks): `cells/common/` latch, div2,
pad, decap; `cells/tx/` mux2, ser8, predrv, drv, clk_tx; `cells/rx/` replica, efir, slicer,
des8; `cells/clk/` clk_rx, dly, clk_buf; `cells/lane.sp` assembles them with the stated wire
loads. Every size has its reason in a comment beside the device; each block's longer
description is in `doc/cells/`. The logic is in `rtl/` (kd_top and its modules), the model in
`model/`.

## Results

At the typical corner (tt: TT models, 0.70 V, 25 °C) unless a row says otherwise. Every
figure comes from **the `signoff run signoff/lane.toml` that .ci/run made on a clean clone of commit 1fec32e, 2026-12-20 15:19 to 15:44 UTC (25 minutes on 8 cores, 5985 CPU seconds in all, SIGNOFF OPEN; the commits after it change documents and, byte for byte in the decks it writes, how bench/lane.py wraps a PWL line)**, unless its row names another run; the limits are the
specification's (signoff/lane.limits.toml). "schematic" figures are transistor simulations,
"model" figures the peak-distortion model's, "logic" the RTL's on the model.

| figure | value | limit | source, bench |
|---|---|---|---|
| PRBS7 errors, both ways, 127 bits each, 15 neighbours switching | 0 | 0 | schematic, lane |
| bits compared (the direction with fewer) | 127 | ≥ 127 | schematic, lane |
| eye height at the slicer input (line − vref) | 190.9 mV | ≥ 60 mV | schematic, lane |
| eye width at the zero threshold (edges interpolated between 0.5 ps shifts) | 0.753 UI | ≥ 0.45 UI | schematic, lane |
| coded sampling instant from the eye centre, sa0 / sa1 (**unmet**: the worse) | 0.11 / 4.82 ps | ≤ 3 ps | schematic, lane |
| forwarded clock to data skew at the far pad | 1.41 ps | ≤ 3 ps | schematic, lane |
| local supply noise, peak to peak | 12.1 mV | ≤ 60 mV | schematic, lane |
| energy: this end's TX, RX and clock path / 16 Gb/s (4.72 mW) | 0.295 pJ/bit | ≤ 0.8 (stretch ≤ 0.5) pJ/bit | schematic, lane |
| residual echo, far end idle, both slicers' decisions, the model's worst phase (3) | 19.9 mV | ≤ 25 mV | schematic, lane |
|   its split (model at the worst decision): line less replica, h1, h2, h3, h4, g2, g3; the rest (measured less the model's peak) | −7.3, 4.5, −13.4, 3.5, −1.6, −0.03, 0.08 mV; 16.9 mV |  | model and schematic, lane |
| amplitude residual, measured / model (one ec step) | 0.41 / −0.19 mV (1.37 mV) | within one step (R-12) | schematic and model, lane |
| the RTL's codes at the worst phase: ec, ee, h1..h4, g2, g3, trims sa0 tl/th, sa1 tl/th, dly | 42, 2, −8 −13 5 −4, −1, 4, 26/33, 26/34, 18 |  | logic on the model, lane |
| model's eye height and width over the lane's own sequences, error against the lane | 186.7 mV, 0.832 UI; 10.5 % | ≤ 20 % | model, lane |
| model's voltage and timing margins over the same, error against the lane | 159.9 mV, 0.477 UI; 19.97 % (met by 0.03 %) | ≤ 20 % | model, lane |
| model's timing margin at an estimated BER of 1e-12, tt / ss / ff | 0.355 / 0.489 / 0.393 UI | ≥ 0.2 UI | model, blocks |
| model's worst-case eye height (PRBS7 templates), tt / ss / ff | 173.6 / 175.9 / 150.9 mV | (printed) | model, blocks |
| model's noise and jitter at tt: sigma_A (slicer, supply), sigma_T (0.8 ps a edge, supply jitter) | 1.75 mV, 1.15 ps |  | model, blocks |
| closed form against a counted Monte Carlo (ideal trigger, sigma 55–70 ps) | 0.50 %; ≥ 50,038 errors each | ≤ 5 %; ≥ 10,000 | model, model |
| slicer offset after calibration, worst of 30 seeds and three levels, tt / ss / ff | 7.75 / 9.75 / 7.25 mV | ≤ 12 mV | schematic, offset |
| logic: failures / loops closed / beyond trim / modes / time-outs / two-end cases | 0 / 2 / 1 / 3 / 2 / 8 | 0 / 2 / 1 / 3 / 1 / 6 | logic on the model, logic |
| logic: PRBS errors in the good cases / injected errors counted | 0 / 3 | 0 / ≥ 1 | logic on the model, logic |
| logic synthesised (yosys read_slang, synth -top kd_top), no latch | 14,298 cells |  | logic |
| channel insertion loss at 8 GHz (the trace alone); pulse against the FFT of S21 | 4.106 dB; 0.90 % | 4.0–4.2 dB; ≤ 5 % | schematic, channel |
| driver output impedance, high / low; own edge 10–90 % | 50.0 / 50.0 Ω; 22.7 ps | 50 Ω ± 10 %; 20–30 ps | schematic, blocks |
| slicer decision, 5 mV at VDD/4 and 3·VDD/4 (tt; ss) | 41.2 / 38.9 ps; 56.2 / 59.1 ps | < 62.5 ps (DR-1) | schematic, blocks |
| delay line range, largest step, monotonic (tt) | 84.8 ps, 1.54 ps, 1 | ≥ 1 UI + 2 steps, ≤ 2 ps | schematic, blocks |
| echo FIR: lags 1–4 exactly k UI late (tt, ss, ff); power at tt | all right; 237 µW | (R-10); 0.3 mW | schematic, blocks |
| far pad's raw reflection at the sampling instants, tt / ss / ff (before cancellation) | 17.6 / 15.1 / 19.2 mV | stretch, 4 mV | schematic, reflection |
| simulated bits / CPU s a bit of the transistor lane (**unmet** plan: 2) | 320 / 2.85 | ≤ 350 / 2 | lane |
| the whole CI: wall time on 8 cores / CPU seconds (**unmet**: 80 CPU minutes) | 25 min / 5985 s | 30 min / 4800 s | .ci/run |

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI
prints after every run: above all the lane at ss and ff (the next issue), the worse slicer's
sampling offset at tt, the doubled wire loads, the logic's flow, the datasheet and the cost of
a simulated bit. The project's review table is `doc/design_review.rst`; design failures met on
the way, each with its cause and fix, are in `doc/failures/`.

Plots (small PNGs, written under `make plots` by bench/channel.py and bench/lane.py):
`doc/img/channel.png` (the trace's |S21|, its pulse against the FFT of S21, and the near
end's step) and `doc/img/eye_tt.png` (the slicer input at tt, PRBS7 both ways, on the RTL's
codes; drawn by `bench/lane.py plot` from the lane run of the clean-clone CI of 1fec32e named
above).

## The two commands

    make lane     # the whole lane at the typical corner (bench/lane.py lane), by hand
    make test     # the tests: the model's unit tests, signoff run signoff/lane.toml,
                  # then signoff/pending (what .ci/run calls)

`make lane` runs the model's block decks, the model, the logic's training on it at 16
phases, and the transistor lane on the logic's codes at the worst phase; it prints every
figure (errors, bits_checked, eye_height_mv, eye_width_ui, residual_echo_mv and its split,
sampling_offset_ps of each slicer, tx_skew_ps, supply_noise_mv, energy_pj_bit, the model's
eye and margins beside the lane's, the RTL's codes, sim_bits, cpu_s_per_bit and more). In
the clean-clone run above the lane bench took 1339 CPU seconds: 196 for the model's decks, 910
for the two transistor runs, the rest mostly the logic's training at 16 phases. Other pieces: `make blocks`, `make offset`, `make logic`, `make model`,
`make units` (the model's unit tests), each for CORNER=tt, ss or ff where a corner applies.

## Tools the project needs

- **signoff**, the machine's sign-off command (`signoff help`). It is this project's sign-off:
  `make test` runs `signoff run signoff/lane.toml`, which checks the locked limits against
  ../shared/lock and judges every row. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failure is on signoff/pending (the
  state of this work); the test command fails on anything else.
- ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under $PDK_ROOT; Icarus Verilog 13
  (iverilog, vvp) and cocotb 2.1.0 for the logic bench; Yosys with read_slang built in (the
  logic bench's synthesis check); Python 3 with numpy (matplotlib only for `make plots`); GNU
  make and patch. `.ci/run` installs the packages it uses.

## Layout

    cells/            the transistor blocks (SPICE subcircuits) and cells/lane.sp
    rtl/              the logic: kd_top and its modules (SystemVerilog)
    model/            the peak-distortion model and EndModel, the logic's view of the lane
    bench/lane.py     the one lane script: benches `blocks` and `lane`
    bench/kd.py       its plumbing: corners, decks, ngspice runs
    bench/blocks/     one measuring deck a block, and readers into figures.json
    bench/offset.py   bench `offset`: slicer offset after calibration over 30 seeds
    bench/logic.py    bench `logic`: synthesis, the reset test and the cocotb cases
    bench/trigger.py  bench `model`: the closed form against a counted Monte Carlo
    bench/channel.*   the package trace and its bench `channel`
    bench/reflection.py   the far pad's raw reflection (bench `reflection`)
    bench/far_end.sp, bench/supply.sp   fixtures
    signoff/          lane.toml (the configuration), lane.limits.toml (locked), pending
    tests/            the test command; tests/logic/ (cocotb), tests/model/ (unit tests),
                      tests/cases/ (logic cases, the model's tt figures, planted faults)
    doc/              design_review.rst, cells/, failures/, img/
