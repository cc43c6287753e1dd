# slicer

The cell `cells/rx/slicer.sp` (the architecture, §3 Blocks). Ports, in order:
`inp inn ck tl0 tl1 tl2 tl3 tl4 tl5 th0 th1 th2 th3 th4 th5 cal q qb vdd vss`, then one
threshold-mismatch parameter a transistor, `dv_<name>=0` (delvtrand in volts; 85 transistors).

- Core: a complementary StrongARM (DR-1). A PMOS pair onto dpp/dpn drives Ndp/Ndn into the
  integration nodes xp/xn on their own tail; an NMOS pair on a 6-fin tail; the latch (12-fin
  NMOS), inverters and a NOR SR latch that holds q for a whole clock period. q = 1 when
  inp - inn is above the threshold at the rising edge of ck.
- Two trims (R-1). Each bit's plate is held at VDD and dropped by a clock inverter when its bit
  is set; bits 0 to 4 kick one side and bit 5 clear kicks 32 units onto the other, so code 32
  kicks nothing and the net kick is (code - 32) units, monotonic. th (18 aF units) kicks xp/xn:
  about 2.0 mV a code at 3 VDD/4 and 1.6 at VDD/4 (ss). tl (16 aF units) kicks dpp/dpn: about
  1.4 mV a code at VDD/4, 0.35 at VDD/2, under 0.1 at 3 VDD/4; small cancelling capacitors (0.16
  of each plate) onto the far x node keep tl from acting at 3 VDD/4. At ss, 3 VDD/4, th spans
  +74 / -46 mV, about four sigma of that level.
- cal (R-11). 4-fin pass gates on both inputs; with cal = 1, inp reaches the inn-side gate
  through an identical gate, with an always-off twin on the other side so both gates carry the
  same load. The short is not a minimum switch: a 1-fin short shifted the cal-mode offset by
  about 30 mV (the failure note 'Slicer: the calibration short gave its own offset'). Input capacitance at tt: inn 1.21 fF
  with ck low and 1.85 fF with ck high (cal = 0); with cal = 1, 0.18 fF on inn and 3.5 fF on inp.
- Mismatch: dv = 27 mV / sqrt(nfin) * z, z from numpy's default_rng(seed).standard_normal(85),
  in the file's device order (bench/blocks/slicer.py). The offset bench takes seeds 1 to 30; the
  lane takes seed 1, its instances 1001 (sa0) and 1002 (sa1). At ss the NMOS pair refers at
  about 0.5 / 1.0 / 1.0 of its threshold shift at VDD/4, VDD/2, 3 VDD/4, the PMOS pair at about
  0.55 / 0 / 0 and the latch at about 0.44 / 0.35 / 0.75, so no pair of trims cancels
  everything at VDD/2: about 3 mV rms is left there, which sets the VDD/2 worst.
- Window: a +-50 mV step (15 ps ramp) swept across the clock edge counts as inside the window
  when the decision is wrong or later than a static 5 mV input's; a level whose static 5 mV
  decision misses the 62.5 ps evaluation phase has the whole phase as its window
  (the failure note 'Slicer: the planted latch fault slipped past the timing margin under the lane's clock'). The slicer samples at the window's
  centre (the failure note 'Model and lane: sampling at the clock's edge, not where the slicer samples'). The window is measured under the
  lane's clock (R-17, below): at ss it runs from 2.87 to 10.84 ps after ck's rising crossing,
  the own-bit-0 level (VDD/4) from 8.84 to 10.84 and the own-bit-1 level (3 VDD/4) from 2.87
  to 4.93, so the two levels sample about 6 ps apart.
- Bench fixture (bench/blocks/slicer.sp, written by bench/blocks/slicer.py): the slicer under
  test on ck from clk_buf, which a copy of dly's output stage drives from a 20 ps (10-90 %)
  stand-in for dly's last node; ck and ckb carry the lane's loads (the second slicer on ckb,
  nominal and on the same inputs, the receive divider, des8's retiming latch on q and on both
  clocks, the 3 fF clock wires). Against the real dly at code 32 with the same loads (a deck
  by hand, 2026-12-20) ck's 10-90 % rise is within 0.1 ps (15.7 / 23.0 / 12.2 ps at tt / ss /
  ff) and its delay from clk_buf's input within 0.3 ps; ck's high time is 1.1 ps shorter (61.0
  against 62.1 ps at tt). The clock's reference instant is ck's rising VDD/2 crossing at
  clk_buf's output, which bench/lane.py's Lane.decisions reads: a first short run shifts the
  stand-in so that ck crosses at 55 ps + n x 125 ps (within 0.11 ps), and every time is taken
  from ck's own crossing. The line is driven through 25 ohm (drv against the trace) into the
  pad cell, 6 fF of drv, 11 fF of wire and both slicers' gates; vref through 100 ohm into the
  replica's share of C_ref = C_line / 4 (23.75 fF), 15 fF of wire and the gates. A probe of the
  same sources into the stated time constants (4.3 ps) without slicers times each setup/hold
  step where the slicer inputs would cross without the kickback. Offsets and trims are
  measured in the same fixture; input capacitance and the switches' noise on the slicer alone
  with ideal sources (part D, its own circuit). The offset bench keeps its ideal clock and
  inputs (its own deck; it shares the control-language pieces only).
- Under the lane's clock, against the ideal 10 ps clock (the slicer deck alone, tt, by hand,
  2026-12-20): clock to q at 50 mV 32.3 against 38.5 ps, the trims weaker at 3 VDD/4 (th at
  codes 0 / 63: -56.3 / +36.3 mV against -66.3 / +43.8) and at VDD/4 (tl at 63: +33.8 against
  +38.8), the untrimmed offsets within one bisection bin.
- Noise: an estimate, not a transient noise run: the input switches' thermal noise from a .noise
  run through a 10 ps integrating window (1.43 mV rms at tt), root-sum-square with a stated
  1 mV for the StrongARM core: 1.74 mV at tt. The series pass gates alone are above the
  architecture's 1 mV budget for the whole slicer.

| figure (block deck under the lane's clock, blocks bench by hand on the design of 358177f, 2026-12-20) | tt | ss | ff |
|---|---|---|---|
| ck's rise, 10-90 % / high time (ps) | 16.1 / 61.0 | 23.4 / 60.7 | 12.4 / 61.2 |
| 5 mV decision, VDD/4 / VDD/2 / 3 VDD/4 (ps) | 35.1 / 33.4 / 32.0 | 47.5 / 44.9 / 46.1 | 27.9 / 26.3 / 25.1 |
| clock-to-q at 50 mV, slowest / fastest (ps) | 32.3 / 22.6 | 43.1 / 30.7 | 25.8 / 17.9 |
| setup / hold (ps) | -1.10 / 8.24 | -2.87 / 10.84 | -0.68 / 7.25 |
| aperture centre after ck's crossing (ps) | 4.67 | 6.85 | 3.97 |
| noise estimate (mV rms; the slicer alone) | 1.74 | 2.07 | 1.59 |
| power: own supply and clock input (uW) | 55 | 51 | 66 |
| deck CPU (s, wait4) | 118 | 93 to 112 | 127 |

Before (the ideal 10 ps clock and ideal inputs, 2026-12-20): setup / hold -1.42 / 7.5, -1.5 /
9.0 and 0 / 6.57 ps at tt / ss / ff (centre 4.46, 5.25, 3.29 ps); deck CPU 30 to 50 s.
