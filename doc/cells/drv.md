# drv

The cell `cells/tx/drv.sp` (the architecture, §3 Blocks). Ports, in order: `pu pd z0 z1 z2 z3 zb0 zb1 zb2 zb3 pad vdd vss`.

drv: source-series-terminated voltage-mode driver, 50 ohm (the architecture, §2 Signalling
and §3 Blocks). Two equal legs of 100 ohm; leg U is driven by pu, leg D by pd.
  data: pu = pd = NOT data, both legs together: 50 ohm to the rail, the pad follows data.
  idle: pu low, pd high: leg U to vdd, leg D to vss, 50 ohm to VDD/2 (mid-level drive).
Each leg is two equal slices in parallel (200 ohm each), each slice an inverter-like pair of
switches, each switch with its own series resistor to the pad (the resistors bound the
overlap current while a slice changes state; P and N of a slice share one gate net, no
break-before-make). Slice a takes the gate net directly, slice b through a series gate
resistor (1000 ohm on ~15 fF, ~14 ps): the pad edge is two fast steps a few ps apart, so the
gates can swing fully within a bit (no data-dependent edge timing) while the pad edge stays
20-30 ps (own edges slew-limited, the design review DR-2).
Split: a quarter switch, three quarters ideal resistor in every path (147 ohm + ~50 ohm a
slice path). The resistor share keeps the impedance near the rscale spread (+-15 %); the
switch share costs gate charge: 1000 fins, ~58 fF, on pu and pd together.

## The impedance code z (the design review R-6)

Without a code drv was 50.0 / 50.0 ohm (high / low) at tt, 63.1 / 61.1 at ss and 40.9 / 41.6 at
ff (blocks, the clean-clone CI of 90c7172): three quarters of every path is ideal resistor
(rscale +-15 %) and a quarter switch (about +60 % / -28 % at ss / ff). The code z[3:0] trims it
back to 50 ohm +-10 % in high, low and idle at every corner.

- Base: the two slices a leg scaled to 0.78 of the first design (112 / 84 fins, 188.5 ohm), the
  weakest driver the ff corner wants: 52.7 / 53.5 / 54.6 ohm (high / low / idle) at ff with z = 0.
- Trim: four binary slices a leg, weights 1, 2, 4, 8, LSB 0.045 of a 50 ohm driver's conductance
  at tt (a 2250 ohm path a leg a side at bit 0). Each bit is a slice in each leg (a P and an N
  switch on the leg's gate net, pu or pd, each with its resistor to the pad, as in the base) whose
  switches take their rail through an enable device, one a side a bit, shared by the two legs.
- Why enables on the rail side: the code is static, so the enable's gate never moves; the
  switches' gates sit on pu / pd with no logic in front of them, and every slice is switched
  by the same predrv edge whatever the code, so the pad edge's timing does not depend on z
  (gating the switches' gates with z would put a NAND / NOR on the fast path of every edge).
- Why shared: in data mode both legs switch together; in idle each enable carries one leg, so
  the idle impedance sees half the enable's resistance: it lowers idle, the highest of the three,
  by a little. The enables are twice a leg's switch fins on the pair (about an eighth of the path).
- Why a quarter switch share in the trim too: a first trim with about half of each path in its
  stacked switch and enable (fewer gate fins) left idle 10 % above high at tt (the failure note
  'drv: a stacked trim raised the idle impedance').
- Gate charge: pu and pd each carry 496 fins directly (base slice a 196, the trim 300) and 196
  behind Rgu / Rgd, against 250 and 250 before: 1.38 times the first design's gate fins on the
  predrv, 298 uW of predrv power at tt against 244. Rgu stays 1000 ohm: on slice b's fewer gates
  it delays b by about 11 ps, which keeps the pad edge at 23 ps at tt behind the slower pu.
- Why a strap, not a register: z depends on the part's process, voltage and temperature, not on
  the link partner or on training; the logic never reads or changes it, so it is not held in
  kd_regs as the delay code is (which the training's model sets). It comes to the lane as a
  static strap, each bit and its complement (ties, or the part's trim fuses), so drv, clk_tx and
  the replica carry no code inverters. The bench sets it as a tester would: the blocks bench's drv
  deck picks the corner's code (below) and the lane deck ties that code to lane.sp's z and zb
  ports, which reach drv, clk_tx's drv and the replica's legs.

Picking the code (bench/lane.py z_pick): the drv_z deck (bench/blocks/drv_z.sp) measures the high,
low and idle impedances at every code (three static copies, one small-signal analysis a code,
`drv_z<k>_hi_ohm` etc.); the corner's code is the one whose worst distance from 50 ohm over the
three is least (the lower code on a tie). The drv deck then measures drv at that code:
`drv_z_code`, `drv_zout_*_ohm`, `drv_z_err_pct` (the worst distance from 50 ohm in %, row
drv_impedance, max 10, every corner) and `drv_z_step_min_pct` (the least fall of an impedance from
one code to the next, row drv_z_monotonic, min 1 %, at ss).

Measured (drv and drv_z decks by hand, branch zdrv (merged in 1a63f30), 2026-12-20):

| corner | z | high / low / idle (ohm) | worst | edges rise / fall (ps) | delay (ps) | power (uW, predrv) |
|---|---|---|---|---|---|---|
| tt | 6 | 49.62 / 49.60 / 51.15 | 2.3 % | 23.6 / 22.6 | 39.0 / 38.1 | 1699 (298) |
| ss | 13 | 49.95 / 48.36 / 51.45 | 3.3 % | 26.8 / 27.1 | 46.3 / 47.4 | 1544 (230) |
| ff | 1 | 50.14 / 50.80 / 51.81 | 3.6 % | 24.3 / 22.4 | 34.3 / 33.0 | 1958 (376) |

Before (the same decks on 89ab22c, by hand): tt 50.0 / 50.0 / 52.1 ohm, edges 22.7 / 22.8 ps, delay
36.8 / 35.9 ps, 1674 uW (244); ss 63.1 / 61.1 / 65.9, 26.7 / 27.6 ps, 1312 uW; ff 40.9 / 41.6 /
42.6, 21.0 / 20.7 ps, 2172 uW. Each code step lowers each impedance by 2.8 to 6 % (2.81 % least at
ss), so the picked code lands within half a step plus the spread of the three (idle is 3 to 6 %
above high and low): ss stays two codes from the top of the range (z = 15: 47.1 / 45.8 / 48.6 ohm).
The predrv was sized for the first design's 29 fF a leg: with the trim's gates its pu / pd edges are
slower, which costs 2 ps of delay at tt and clk_tx's skew at ss (its note, clk_tx.md).

What the code does to the lane at ss (the blocks bench at ss, branch zdrv (merged in 1a63f30), 2026-12-20, against
the model decks of 89ab22c at ss by hand the same day): the line's own swing grows from 306 to
345 mV and this end, idle, now terminates the far end's signal in 50 ohm instead of about 66, so
the far pulse's peak falls from 283 to 250 mV; the model's codes move from ec 28, ee 0, h1 -7,
h2 -15 to ec 34, ee 5, h1 -15, h2 -15 (ec is back inside its range, ee off its end, but h1 now at
its end beside h2), its residual echo from 14.9 to 19.5 mV (row 25), eye height from 176 to 144 mV
(row 60) and timing margin from 0.49 to 0.44 UI (row 0.2).
