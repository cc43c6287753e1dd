# replica

The cell `cells/rx/replica.sp` (the architecture, §3 Blocks). Ports, in order: `pu pd ec0 ec1 ec2 ec3 ec4 ec5 ee0 ee1 ee2 vref vdd vss`.

The legs and their pre-driver copy are those of the first lane (below). Its load changed with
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
