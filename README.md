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
pad, decap; `cells/tx/` mux2, ser8, predrv, drv, clk_tx; `cells/rx/` replica, slicer, des8;
`cells/clk/` clk_rx, dly, clk_buf; `cells/lane.sp` assembles them with the stated wire loads.
Every size has its reason in a comment beside the device. The logic (RTL), the model and the
OpenROAD flow are not built yet (signoff/pending).

## Results

At the typical corner (tt: TT models, 0.70 V, 25 °C). Every figure below comes from one run,
**the `signoff run signoff/lane.toml` that .ci/run made on a clean clone of commit 1292020, 2026-12-19 23:01 UTC**; the limits are the specification's (signoff/lane.limits.toml).

| figure | value | limit | bench |
|---|---|---|---|
| PRBS7 errors, both ways, 127 bits each, 15 neighbours switching | 0 | 0 | lane |
| bits compared (the direction with fewer) | 127 | ≥ 127 | lane |
| eye height at the slicer input (line − vref) | 181.5 mV | ≥ 60 mV | lane |
| eye width at the calibrated threshold | 0.76 UI | ≥ 0.45 UI | lane |
| coded sampling instant from the eye centre | 2.00 ps | ≤ 3 ps | lane |
| forwarded clock to data skew at the far pad | 1.42 ps | ≤ 3 ps | lane |
| local supply noise, peak to peak | 7.9 mV | ≤ 60 mV | lane |
| energy: this end's TX, RX and clock path / 16 Gb/s | 0.286 pJ/bit | ≤ 0.8 pJ/bit | lane |
| residual echo, far end idle, every phase (**unmet**) | 43.6 mV | ≤ 25 mV | lane |
| echo codes found by the SAR (ec, ee) | 57, 5 |  | lane |
| simulated bits (of them training) / CPU seconds | 1328 (1015) / 2990 s | training ≤ 1,500 bits | lane |
| far pad's reflection at the sampling instants (**unmet**, the project's row) | 17.6 mV (ss 15.1, ff 19.2) | ≤ 4 mV | reflection |
| channel insertion loss at 8 GHz (the trace alone) | 4.106 dB | 4.0–4.2 dB | channel |
| channel pulse against the FFT of S21 | 0.90 % | ≤ 5 % | channel |
| driver output impedance, high / low | 50.0 / 50.0 Ω | 50 Ω ± 10 % (architecture) | blocks |
| own edge at the pad, 10–90 % | 22.7 ps | 20–30 ps (DR-2) | blocks |
| slicer decision, 5 mV at VDD/4 and 3·VDD/4 | 39.2 / 32.2 ps | < 62.5 ps (DR-1) | blocks |
| delay line range, largest step, monotonic | 85.2 ps, 1.44 ps, 1 | ≥ 1 UI + 2 steps, ≤ 2 ps, 1 (DR-3) | blocks |
| ser8 start states that serialise right (tt, ss, ff) | 4, 4, 4 of 4 | 4 (DR-8) | blocks |
| a still wire gives a still clock (clk_rx) | 1 | 1 (DR-6) | blocks |

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI
prints after every run: the lane at ss and ff, residual echo (the far pad's reflection needs
replica taps), slicer offset over seeds, the doubled wire loads, the model, the logic and its
flow. The project's review table is `docs/review.md`; design failures met on the way, each with
its cause and fix, are in `docs/failures/`.

Plots (small PNGs, written by bench/channel.py and bench/lane.py under `make plots`): `docs/img/channel.png` (the trace's |S21|,
its pulse against the FFT of S21, and the near end's step), `docs/img/eye_tt.png` (the slicer
input at tt, PRBS7 both ways).

## The two commands

    make lane     # the whole lane at the typical corner (bench/lane.py lane), by hand
    make test     # the tests: signoff run signoff/lane.toml, then signoff/pending (what .ci/run calls)

`make lane` prints every block's figures and the lane's (errors, bits_checked, eye_height_mv,
eye_width_ui, residual_echo_mv, supply_noise_mv, energy_pj_bit, sampling_offset_ps,
tx_skew_ps, sim_bits, cpu_s and more); it took 16 minutes of wall time and about 50 CPU minutes on 8 cores (bench/lane.py at tt, 2026-12-19).
`python3 bench/lane.py lane --behav` runs the same lane bench on the behavioural models of
bench/behav/ in under a minute.

## Tools the project needs

- **signoff**, the machine's sign-off command (`signoff help`). It is this project's sign-off:
  `make test` runs `signoff run signoff/lane.toml`, which checks the locked limits against
  ../shared/lock and judges every row. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failure is on signoff/pending (the
  state of this work); the test command fails on anything else.
- ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under $PDK_ROOT, Python 3 with
  numpy (matplotlib only for `make plots`), GNU make and patch. `.ci/run` installs the
  packages it uses.

## Layout

    cells/            the transistor blocks (SPICE subcircuits) and cells/lane.sp
    bench/lane.py     the one lane script: benches `blocks` and `lane`
    bench/kd.py       its plumbing: corners, decks, ngspice runs
    bench/blocks/     one measuring deck a block (templates filled by kd.py)
    bench/channel.*   the package trace and its bench `channel`
    bench/reflection.py   the far pad's reflection (bench `reflection`)
    bench/far_end.sp, bench/supply.sp   fixtures; bench/behav/ behavioural models of the blocks
    signoff/          lane.toml (the configuration), lane.limits.toml (locked), pending
    tests/            the test command and the planted faults (tests/faults/)
    docs/             review.md, failures/, img/
