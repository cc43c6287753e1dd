# kapok-duplex

kapok-duplex is a simultaneous bidirectional die-to-die data lane: 16 Gb/s each way on one
package wire, with one forwarded clock wire per direction, between a network switch's core
die and its port I/O chiplet. It is transistor-level SerDes IP on the ASAP7 predictive
FinFET kit at 0.7 V ±5 %, 0 to 105 °C, in SPICE for ngspice 45. Both ends drive the wire
through 50 Ω source-series-terminated drivers; each end cancels its own echo with a
quarter-scale replica driver and an echo FIR that form the slicers' reference, and two
StrongARM slicers sample on both edges of the forwarded 8 GHz clock. The lane trains itself:
the logic (synthesisable SystemVerilog) calibrates the slicers and searches the echo codes on
a peak-distortion model made from the blocks' transistor figures, and the transistor lane
runs on exactly the codes that logic found.

## Block diagram (this end; the far end and the supply are bench fixtures)

```
core 16b @1G -> kd_gbx_tx -> d0..d7 @2G -> ser8 (8:4, 4:2, 2:1 @8G) -> predrv -> drv (50 ohm) -> pad == data wire
                ck8, ck8b <- ck8_buf <- the switch PLL's 8 GHz pair      | fa, fb (half-rate streams)
                clk_tx (gate on fwden, predrv, drv copies) -> pad =====================> forwarded clock out
ser8 dout -> predrv copy -> replica (1/4 drv, line-impedance load; ec, ee) --+
fa, fb -> efir (own data 1..4 UI late: h1..h4; edge taps g2, g3) ------------+--> vref
                                          line (pad, core side) --+--> slicer sa0 (ck)  --+
               (trims tl, th and the cal short, each slicer) -----+--> slicer sa1 (ckb) --+--> des8 -> kd_gbx_rx -> core
forwarded clock in == pad -> clk_rx (RC mid-level, hysteresis) -> dly (6 b) -> clk_buf (ck, ckb) -> slicers, /2 /2 -> des8
logic (rtl/, 1 GHz): kd_seq, kd_offset_cal, kd_echo_search, kd_prbs7_gen/chk, kd_clkdet, kd_regs -> every code, fwden
```

One block a file under `cells/`, with the reason for each size beside the device and a
note a block in `doc/cells/`; `cells/lane.sp` assembles them with the stated wire loads.
The logic is in `rtl/`, the model in `model/`, the benches in `bench/`.

## Results: the specification's binding rows

Every figure is from **the `signoff run signoff/lane.toml` that .ci/run made on a clean
clone of commit 58183e5 on all 8 cores, 2026-12-22 02:31 to 02:57 UTC: SIGNOFF OPEN (rc 0),
spec 58 of 59 items passed, faults 3 of 4 caught, 1536 s of wall time and 11036 CPU seconds
in all**, at the three locked corners, written tt / ss / ff: tt (TT models, 0.70 V, 25 °C),
ss (SS, 0.665 V, 105 °C, ideal resistors ×1.15 and capacitors ×1.10) and ff (FF, 0.735 V, 0
°C, ×0.85 and ×0.90). "schematic" figures are transistor simulations, "model" the
peak-distortion model's, "logic" the RTL's on the model.

| binding row (signoff/lane.limits.toml) | tt / ss / ff | limit | source |
|---|---|---|---|
| PRBS7 errors both ways, 127 bits each, 15 neighbours switching | 0 / 0 / 0 | 0 | schematic |
| bits compared | 127 / 127 / 127 | ≥ 127 | schematic |
| eye height at the slicer input, mV | 195.5 / 171.5 / 205.1 | ≥ 60 | schematic |
| eye width at the slicer input, UI | 0.822 / 0.835 / 0.883 | ≥ 0.45 | schematic |
| sampling instant from the eye centre, worse slicer, ps | 2.58 / 1.01 / 2.48 | ≤ 3 | schematic |
| forwarded clock to data skew at the far pad, ps | 1.61 / 0.19 / 1.92 | ≤ 3 | schematic |
| local supply noise, peak to peak, mV | 12.7 / 9.2 / 20.2 | ≤ 60 | schematic |
| energy, one end's TX, RX and clock path / 16 Gb/s, pJ/bit | 0.316 at tt | ≤ 0.8 (stretch 0.5) | schematic |
| residual echo, far end idle, after calibration, mV | 7.9 / 16.9 / 10.1 | ≤ 25 | schematic |
| slicer offset after trim, worst of 30 seeds, mV | 7.75 / 9.75 / 7.25 | ≤ 12 | schematic |
| timing margin at an estimated BER of 1e-12, UI | 0.436 / 0.430 / 0.456 | ≥ 0.2 | model |
| worst-case eye height, mV (stretch) | 144.4 / 141.4 / 156.1 | (printed) | model |
| model's eye; margin error against the lane, % | 5.1 / 3.5 / 4.4; 9.3 / 6.4 / 5.1 | ≤ 20 | model |
| closed form against a counted Monte Carlo, %; fewest errors | 0.50; 50038 | ≤ 5; ≥ 10,000 | model |
| wire loads doubled at ss: eye, mV and UI; margins' change, mV and ps; residual echo, mV | 166.6, 0.857; −20.1, +1.16; 32.5 | ≥ 60, ≥ 0.45; (stretch) | schematic |
| package trace's loss at 8 GHz, dB; pulse against the FFT of S21, % | 4.106; 0.90 | 4.0–4.2; ≤ 5 | schematic |
| logic bench: failures; loops closed; beyond trim; modes; time-outs; two-end cases; PRBS errors; injected errors counted | 0; 2; 1; 3; 2; 9; 0; 3 | 0; ≥ 2; ≥ 1; ≥ 3; ≥ 1; ≥ 6; 0; ≥ 1 | logic |
| the logic's routed layout: setup; hold slack, ps (worse of ss and ff, 5 % derate); DRC; slew, capacitance, fanout | +40.0; +10.4; 0; 0 | ≥ 0; ≥ 0; 0; 0 | flow |

The datasheet (doc/datasheet.rst) holds every other figure of the same run, the project's
own rows among them (the forwarded clock's pause at the far end, the echo search's gap to
the model's best, the blocks' rows) and the power by block. What is not met is listed with
its reason in signoff/pending, which CI prints after every run: the echo search's gap to the
model's least peak at ff (a project row, three recorded attempts), the cost of the blocks
bench and of a 2-core CI, the planted logic fault logic_self_compare (a listed miss), the
echo with the wire loads doubled, the replica's ec range at ss, and a statement of the
architecture's that the model no longer follows. The review table is doc/design_review.rst;
design failures, each with its cause and fix, are in doc/failures/.

## The two commands

    make lane     # the whole lane at the typical corner (bench/lane.py lane), by hand
    make test     # the tests: the model's unit tests, signoff run signoff/lane.toml,
                  # then signoff/pending (what .ci/run calls)

`make lane` runs the model's block decks, the model, the logic's training on it at 16
phases and the transistor lane on the logic's codes at the worst phase, and prints every
figure. Other pieces (`make blocks`, `offset`, `logic`, `model`, `units`, `flow`,
`plots`, `crossed`) are in the Makefile.

## Tools the project needs

- **signoff**, the machine's sign-off command (`signoff help`), is this project's sign-off:
  `make test` runs `signoff run signoff/lane.toml`, which checks the locked limits against
  ../shared/lock and judges every row. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure is on
  signoff/pending; the test command fails on anything else.
- ngspice 45 with the ASAP7 kit's OSDI BSIM-CMG model under $PDK_ROOT; Icarus Verilog 13 and
  cocotb 2.1.0 (the logic bench); Yosys with read_slang built in; the stock OpenROAD flow
  scripts under $FLOW_HOME with their asap7 platform (the logic's flow); KLayout's Python
  module in $PYTHON_EXE (the layout plot only); Python 3 with numpy (matplotlib for
  `make plots`); GNU make and patch. `.ci/run` installs the packages it uses.
