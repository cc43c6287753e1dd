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
  about 30 mV (doc/failures/slicer-cal-short-offset.md). Input capacitance at tt: inn 1.21 fF
  with ck low and 1.85 fF with ck high (cal = 0); with cal = 1, 0.18 fF on inn and 3.5 fF on inp.
- Mismatch: dv = 27 mV / sqrt(nfin) * z, z from numpy's default_rng(seed).standard_normal(85),
  in the file's device order (bench/blocks/slicer.py). The offset bench takes seeds 1 to 30; the
  lane takes seed 1, its instances 1001 (sa0) and 1002 (sa1). At ss the NMOS pair refers at
  about 0.5 / 1.0 / 1.0 of its threshold shift at VDD/4, VDD/2, 3 VDD/4, the PMOS pair at about
  0.55 / 0 / 0 and the latch at about 0.44 / 0.35 / 0.75, so no pair of trims cancels
  everything at VDD/2: about 3 mV rms is left there, which sets the VDD/2 worst.
- Window: a +-50 mV step (15 ps ramp) swept across the clock edge counts as inside the window
  when the decision is wrong or later than a static 5 mV input's; at tt the window runs from
  1.4 to 7.5 ps after the clock's rising crossing (setup -1.42, hold 7.5 ps), and the slicer
  samples at its centre (doc/failures/sampling-at-the-clock-edge.md).
- Noise: an estimate, not a transient noise run: the input switches' thermal noise from a .noise
  run through a 10 ps integrating window (1.43 mV rms at tt), root-sum-square with a stated
  1 mV for the StrongARM core: 1.74 mV at tt. The series pass gates alone are above the
  architecture's 1 mV budget for the whole slicer.

| figure (block deck, tt / ss / ff, by hand 2026-12-20) | tt | ss | ff |
|---|---|---|---|
| 5 mV decision, VDD/4 / VDD/2 / 3 VDD/4 (ps) | 41.2 / 39.9 / 39.0 | 56.3 / 54.5 / 59.3 | 32.1 / 30.7 / 29.9 |
| clock-to-q at 50 mV (ps) | 38.4 | 52.1 | 29.9 |
| setup / hold (ps) | -1.42 / 7.5 | -1.5 / 9.0 | 0 / 6.57 |
| noise estimate (mV rms) | 1.74 | 2.07 | 1.59 |
| power (uW) | 61 | 56 | 72 |
