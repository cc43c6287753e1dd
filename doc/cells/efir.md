# efir

The cell `cells/rx/efir.sp` (the architecture, §3 Blocks). Ports, in order: `e o ck8 ck8b h1_0..h1_4 h2_0..h2_4 h3_0..h3_4 h4_0..h4_4 g2_0..g2_3 g3_0..g3_3 vref vdd vss`.

The echo FIR of the architecture, §2 Signalling (the review of the first lane, R-4 and R-10):
own serial data 1 to 4 UI late, each lag a signed tap into vref, built from latches, mux2
copies, inverters and ideal R and C only.

- Delays. ser8's two half-rate streams (e = fa, o = fb) run through two chains of latches on
  alternating phases of ck8: e -> b1 -> a2 -> b3 -> a4 and o -> a1 -> b2 -> a3 -> b4. Tap k is a
  mux2 copy of (a_k, b_k) on ck8, so it is own data exactly k UI late; lags 1 and 3 take the
  streams crossed. No ideal delay.
- Sign. Applied before each tap's mux, by a pair of transmission gates choosing a or not-a.
- Magnitude. Each bit is two equal halves, each a tri-state inverter and a holder: on, both halves
  follow the data; off, one half is held at vdd and one at vss, so the node conductance and the
  mid-level do not move with the code and code 0 adds no data term (0.000 mV at tt).
- Data taps 1 to 4: resistor slices (the ideal resistor 9/10 of each half's path), full scale
  26, 23, 10.5 and 7.5 mV at tt (h1 and h2 widened, below; the first lane's were 10.5, 15, 10.5
  and 7.5 mV, from the reflection fit of R-10: -16.9, +11.8, +3.4 mV at lags 2 to 4); steps
  1.71, 1.53, 0.72 and 0.51 mV a code at tt; the worst quantisation sum 2.2 mV (1.45 before).
- Edge taps 2 and 3: the same halves driving capacitor pairs (12 ps each), full scale 12 fF at
  lag 2 and 2 fF at lag 3; g2 at +7 kicks vref by 30.0 mV peak at tt.
- Measured (echo block deck): lags 1 to 4 right at tt, ss and ff; vref's mid-level moves at most
  0.076 mV over all tap codes (0.096 at ss); vref's node resistance changes by at most 0.045 %
  over the codes (121.2 ohm at idle); efir's slices present 940, 1111 and 791 ohm to the
  mid-level at tt, ss and ff; power 237, 194 and 297 uW at tt, ss and ff (codes h = 5, -9, 11,
  -3, g = 3, -5 on an 18-bit pattern).

## Wider h1 and h2 (the echo range at every corner and with doubled wire loads)

- Why: with the first full scales the model's starting codes and the logic's training ended with
  h1 at -15 (ss x1, ss x2, tt x2) or -14 (ff x2) and h2 at -15 at ss (the failure note 'Wireload:
  at ss the reference's edge lags the line's at every edge code', its second look); on the lane
  at ss both ends then stayed idle. ee, h1 and the ec scale trade off along a shallow valley of the
  residual, so h1's code follows wherever ee ends: at ss x1 the search ends at ee 6 to 7 with h1
  near -19 mV. h2 takes the far pad's reflection, 16 to 17 mV at ss.
- Sizing: a study on the model (each corner's figures with h1's and h2's dv tables scaled; the
  earlier study's figures at tt, ss, ff and wlx 1 and 2) put h1 within two codes of its end at ss
  up to 2.3 times the first full scale and h2 up to 1.4 times; taken 2.4 and 1.5: h1 26 mV and h2
  23 mV at tt (22.3 and 19.9 mV at ss). Each bit's half is 2.4 (1.5) times the conductance, its
  driver as many fins, so the driver stays about a tenth of the path and the weights' corner
  spread is unchanged. h3 and h4 are as they were.
- The tap muxes: h1's slices now hang 154 data-gate fins on z1 and h2's 138 on z2 (64 and 92
  before); each has a second mux2 in parallel on the same inputs, so each mux drives at most
  77 fins, less than z2's one mux did before.
- The replica's load: efir's slices now put 623 ohm to the mid-level on vref (941 before); the
  replica's fixed load section gave up the same 0.542 mS, exactly at every frequency, so the
  complement (190 + 92 ohm || 500 fF at quarter scale, the replica's note) holds at the nominal
  code and ec's steps and range are as before.
- Cost: two mux2 (+20 transistors, 78 fins) and 202 / 105 more fins in h1's / h2's slices;
  efir's power 323 / 262 / 408 uW at tt / ss / ff (237 / 195 / 298 before, the lags run's codes),
  while the replica's smaller fixed section saves 66 / 47 / 88 uW (replica deck).

Measured (blocks bench by hand, branch efir (merged in 2e280cb), 2026-12-20; before: the same model on the
earlier study's echo section, 1a63f30):

| corner | rt (ohm) | h1 / h2 full scale (mV) | mid shift (mV) | lags | model ee, h1, h2 | before |
|---|---|---|---|---|---|---|
| tt | 623.6 | 25.70 / 22.96 | 0.075 | 1 to 4 right | 2, -3, -8 | 2, -7, -13 |
| ss | 736.9 | 22.31 / 19.93 | 0.082 | 1 to 4 right | 6, -9, -12 | 5, -15, -15 |
| ff | 524.9 | 29.83 / 26.65 | 0.079 | 1 to 4 right | 0, -2, -6 | 0, -6, -9 |
