# replica

The cell `cells/rx/replica.sp` (the architecture, §3 Blocks). Ports, in order: `pu pd ec0 ec1 ec2 ec3 ec4 ec5 ee0 ee1 ee2 z0 z1 z2 z3 zb0 zb1 zb2 zb3 vref vdd vss`.

The legs follow drv's impedance code z (the design review R-6): a quarter of drv's base and of
its four trim bits, slice by slice (fins / 4, resistors x 4, the same shared enables on the
static code), on the same z and zb straps, so R_S stays a quarter-scale copy of drv's at every
code and corner. The dummy legs grew with drv's gate load (below). The legs and their pre-driver
copy are otherwise those of the first lane (below). Its load changed with
the echo FIR (the architecture, §2; the review of the first lane, R-4):

- Line-impedance load. The trace's input resistance into 50 ohm, fitted on its real part over
  1-10 GHz, is 47.4 ohm + 23 ohm || 1.8 pF; at quarter scale 190 ohm + 92 ohm || 451 fF (530 fF
  over 1-8 GHz; 500 fF taken, 46 ps). With the echo FIR's slices, which put 941 ohm to the
  mid-level on vref, the replica's own network is 238 ohm + 165 ohm || 318 fF at the nominal code.
- It is built as 7 parallel sections, each a scaled copy (R/f, C f) with its own R2 || C2 and
  2 R1 to each rail, so that ec scales the whole load and keeps its shape (with one fixed R2 the
  +-20 % range gave steps of 1 to 6 mV). Conductance k = 0.4267 + 0.02278 (63 - ec): nominal
  near ec 38; the amplitude range is -19.7 % to +19.2 % of ec 38 at tt (echo block deck).
- Cref 0.8 fF, so that ee = 4 matches the line's node time constant at tt (DR-2).
- Measured (replica block deck, tt): high / low 558.3 / 142.0 mV, mid-level 350.3 mV at ec 0, 38
  and 63, node resistance 118 ohm at DC and 90.4 ohm at 20 GHz, time constant 4.00 ps against the
  line's 4.24 ps, reference crossing +1.2 ps (rise) and -2.3 ps (fall) from the line's, power
  1443 uW with its pre-driver copy (the architecture's budget is 0.6 mW: over, as before this
  change, 1.57 mW).

The first lane's description of the legs:

replica: the 1/4-scale replica driver of the echo reference (the architecture, §2 Signalling;
the design review DR-2). Two legs of 400 ohm (R_S = 200 ohm), each a quarter of a drv leg:
a quarter of its fins, four times its resistors and its gate resistor, slice by slice, so the
switch share (a quarter of every path), the slice stagger and the spread over corners are
drv's. Their gates are pu/pd of a second predrv instance fed with the same din, dinb and
idle as the transmit path.
Load R_L = 200 ohm to VMID = VDD/2, built as 2 R_L to vdd in parallel with 2 R_L to vss,
each side the same switched conductance, so the trim moves the amplitude and not the mid-level:
  v_ref = (VDD d_n R_L + VMID R_S)/(R_S + R_L) = VDD/2 d_n + VDD/4 at R_L = R_S.
Amplitude code ec[5:0] (mid code 32 nominal): each side is G0 + g (63 - code), g = G_nom/112,
so a higher code gives a larger v_ref swing: R_L from 0.78 to 1.38 of nominal, swing -12 % to
+16 % (covers the line's own drv spread against a 50 ohm far end). Every R_L path has the same
quarter switch share as the legs, so R_L tracks R_S over corners and mid code stays centred.
Binary segments: ideal resistor on the vref side, switch on the rail side, so the switch
drains sit behind kilohms and add almost nothing to the node.
Edge code ee[2:0] (mid code 4 nominal): 3, 6, 12 fF switched to vss, so that
100 ohm x C_ref = 25 ohm x C_line (C_line: 150 fF pad, ~6 fF drv, 1 + 10 fF wire, 4 fF slicer
gates; C_ref: these devices, 5 + 10 fF wire and 4 fF gates added in the assembly, and the
capacitors here); +-12 fF of range covers the doubled wire loads (the wireload bench).
The predrv copy sees the load of a whole drv: the quarter legs load it with a quarter of the
gate charge, and dummy legs (the rest of a drv leg's gates, split into a direct half and a half
behind a gate resistor as drv's two slices are, on a node of their own, no DC path even in
idle) add the rest, so pu/pd ramp as in the transmit path and the reference edge keeps the
line's shape. A dummy drain swings rail to rail (a drv drain is held by the line), so the
dummies are sized by the line and reference crossings (within 0.15 ps at tt), not by fin count.
The price is the transmit predrv's gate power again plus the dummies' overlap current. A
scaled-down copy was not taken: predrv is one cell, and its slew is what the replica matches.

## With the impedance code z

- Dummies: drv's pu now carries 292 P and 204 N fins directly and 112 / 84 behind its gate
  resistor; the replica's quarter legs 73 / 51 and 28 / 21. The dummies are 160 / 112 fins on pu
  (behind 200 ohm each to their node, 400 ohm on the first lane's 105 fins) and 82 / 62 behind
  1361 ohm (1 kohm x 196 / 144 fins), set by the crossings at tt, z = 6: a first scaling by fin
  count (213 / 151) made the reference 3 ps late (skew +4.3 / +0.2 ps).
- The ec range after z: R_S now holds its value over corners while R_L (the load, a quarter switch
  share like the old legs) still spreads with rscale, so the swing's share R_L / (R_S + R_L), and
  with it ec's range, moves with the corner. The deck prints the range ends against ec 38
  (`replica_ec_gain_min_pct`, `_max_pct`) and `replica_ec_need_pct`, the swing change from ec 38
  that matches the line's settled swing with efir's taps at 0 (the taps' settled share comes on
  top, so the model's ec at tt is 40, not the code this figure alone points to); its spread over
  corners is what ec has to take up once z holds drv at 50 ohm.

Measured (replica deck by hand at the drv deck's code, branch zdrv (merged in 1a63f30), 2026-12-20; before: 89ab22c):

| corner | z | ec range (%) | need (%) | tau / line (ps) | skew rise / fall (ps) | power (uW) | echo pp (mV) |
|---|---|---|---|---|---|---|---|
| tt | 6 | -19.6 / +19.0 | -14.2 | 4.49 / 4.53 | +1.48 / -2.13 | 1499 | 44.1 |
| ss | 13 | -17.6 / +16.1 | -19.8 | 4.63 / 4.76 | +1.55 / -3.39 | 1230 | 41.3 |
| ff | 1 | -21.6 / +22.1 | -7.4 | 4.42 / 4.33 | +1.84 / -1.17 | 1930 | 60.3 |
| tt before | - | -19.7 / +19.2 | -14.2 | 4.00 / 4.24 | +1.20 / -2.27 | 1443 | 33.8 |
| ss before | - | -19.7 / +19.1 | -22.2 | 4.84 / 5.18 | +2.15 / -3.10 | 1121 | 32.7 |
| ff before | - | -19.7 / +19.2 | -6.7 | 3.39 / 3.46 | +0.88 / -1.68 | 1928 | 57.2 |

The corner spread ec takes up falls from -8.0 / +7.5 points (ss / ff against tt) to -5.6 / +6.8;
at ss the range's low end narrows from -19.7 % to -17.6 % of the corner's own ec-38 swing (the
load's share grows with R_L), still 12 points beyond the corner spread. The range is not
widened: a wider ec span makes every step coarser (its share of the residual echo), and
+-20 % stays at tt. The line's node time constant grew from 4.24 to 4.53 ps at tt (the trim's
drains on the pad); the replica's follows (4.49 ps at ee = 4). The uncancelled own edge at ee = 4
and ec 38 (echo pp) is larger at every corner: this end's edge is 2 ps later and its shape differs
a little; the model's ee and taps take it up (the echo deck and the model, blocks bench).

## With the wider h1 and h2 of the echo FIR

efir's data slices grew from 941 to 623 ohm to the mid-level on vref (the echo FIR's cell note
has the reason: its h1 and h2 full scales are 2.4 and 1.5 times the first). The load network
stays their complement: the sum must still be 190 + 92 ohm || 500 fF at quarter scale at the
nominal code, so the network is now 252 + 192 ohm || 284 fF there. Only the fixed section
changed: it gave up the 0.542 mS that the slices took. A section R1 + R2 || C2 less a
conductance is again such a section with the same pole (R1 R2 C2 / (R1 + R2) = 31.0 ps):
2 R1 1116 -> 1600 ohm a side, R2 386.7 -> 1136.4 ohm, C2 135.69 -> 66.01 fF, its switches
26 / 19 -> 18 / 13 fins (a quarter of the side, as before). The six ec sections keep their
sizes, so each ec step moves the same conductance and ec's range and steps are those of the
table above; the composite's shape is exact at the nominal code and, as before, within the
sections' scaled copies elsewhere. No device was added or removed.

Measured (replica deck in the blocks bench by hand, branch efir (merged in 2e280cb), 2026-12-20):

| corner | z | ec range (%) | need (%) | tau (ps) | skew rise / fall (ps) | power (uW) | echo pp (mV) |
|---|---|---|---|---|---|---|---|
| tt | 6 | -19.6 / +19.0 | -14.0 | 4.48 | +1.46 / -2.16 | 1433 | 45.4 |
| ss | 13 | -17.5 / +16.0 | -19.3 | 4.60 | +1.45 / -3.44 | 1183 | 41.3 |
| ff | 1 | -21.6 / +22.0 | -7.3 | 4.41 | +1.85 / -1.20 | 1842 | 60.7 |

ec's range is within 0.1 point of the table before at every corner; the power falls by the fixed
section's share of the overlap current (66 / 47 / 88 uW), about what efir's larger slices add.
