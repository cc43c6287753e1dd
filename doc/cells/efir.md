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
  10.5, 15, 10.5 and 7.5 mV, from the reflection fit of R-10 (-16.9, +11.8, +3.4 mV at lags 2
  to 4); steps 0.725, 1.036, 0.725 and 0.518 mV a code at tt; the worst quantisation sum 1.45 mV.
- Edge taps 2 and 3: the same halves driving capacitor pairs (12 ps each), full scale 12 fF at
  lag 2 and 2 fF at lag 3; g2 at +7 kicks vref by 30.0 mV peak at tt.
- Measured (echo block deck): lags 1 to 4 right at tt, ss and ff; vref's mid-level moves at most
  0.076 mV over all tap codes (0.096 at ss); vref's node resistance changes by at most 0.045 %
  over the codes (121.2 ohm at idle); efir's slices present 940, 1111 and 791 ohm to the
  mid-level at tt, ss and ff; power 237, 194 and 297 uW at tt, ss and ff (codes h = 5, -9, 11,
  -3, g = 3, -5 on an 18-bit pattern).
