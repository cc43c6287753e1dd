* channel: the package trace, one signal conductor between its return planes
*
* The project's own RLGC trace (the architecture, §3 Blocks, bench fixtures):
* 10 mm of thick plated copper on the organic package, a stripline in
* build-up film between two ground planes, Z0 = 50 ohm and 65 ps at 8 GHz,
* 4.1 dB insertion loss at 8 GHz between 50 ohm ports (the trace alone,
* without pads). One subcircuit serves the data wire and both forwarded-clock
* wires. Its return conductor (the planes) is the port ref: on the lane and
* the supply deck the supply network's package plane (the design review R-15),
* on a deck with ideal supplies that deck's ground. It is a package part: it
* does not follow the die's corner (no rscale, cscale).
*
* Line totals (10 mm):
*   Rdc   1.5 ohm   15 um x 12 um plated copper (1.9 uohm.cm) over 7 mm,
*                   0.74 ohm; 1.5 mm at each end necked down to 8 um to
*                   escape between the bumps, 0.59 ohm; the micro-via
*                   stacks at both ends, 0.15 ohm. Why 1.5 ohm: the
*                   architecture's signalling (§2) takes the trace's DC gain
*                   as 1 (this end's own echo VDD/2*d_n); between 50 ohm
*                   ports the gain is 100/(100 + Rdc) = 0.985, and still
*                   0.981 at 105 C (copper +0.39 %/K: 1.97 ohm), against
*                   0.98 asked; 2 ohm would fall to 0.974 hot. Going lower
*                   buys little: the echo beyond the first nanoseconds is
*                   set by the skin resistance, which the 8 GHz loss fixes
*                   whatever Rdc is (below).
*   R(f)  skin effect, with its internal inductance (causal: one analytic
*         function): R + jwLi = Rdc*sqrt(1 + jf/f0), f0 = 4.54 MHz, i.e.
*         R = Rdc*sqrt(f/9.1 MHz) from a few tens of MHz up: 2.5 ohm at
*         20 MHz, 5.1 at 100 MHz, 15.8 at 1 GHz, 44.5 at 8 GHz, 63 at 16 GHz.
*         Li = 0.88 nH at 8 GHz, 7.7 nH at 100 MHz, 24 nH at DC.
*         f0 sets the 8 GHz loss: the specification's 4.1 dB is nearly all
*         conductor loss (44.5 ohm at 8 GHz), more than smooth copper of
*         this section gives; it stands for treated (roughened) copper and
*         the planes' share of the return current.
*   tand  0.02 from 1 to 30 GHz (build-up film), G = w*C*tand: 0.28 dB of
*         the 4.1 dB
*   at 8 GHz: L = 3.25 nH, C = 1.30 pF, sqrt(L/C) = 50 ohm, sqrt(L*C) = 65 ps
*
* This end's echo: a 0.7 V step through 50 ohm into port a (port b into
* 50 ohm) gives 372 mV at port a 30 ps after the step's midpoint, 399 mV
* at 150 ps, 365 mV at 1.5 ns and 355 mV at DC (bench `channel`,
* echo_tail_mv = -7.2 mV). The rise over the first 2-3 bits is the skin
* resistance at 1-3 GHz (15-25 ohm) seen through the line, set by the
* loss at 8 GHz, not by Rdc; a continuous line with the same law gives the
* same curve within 6 mV.
*
* Build: the loss is a delay-free lumped network (skin ladder in series,
* dielectric branches in shunt) at eight points along the line, and the
* delay is carried by ideal lossless T lines between them (rel=10: no
* breakpoints from them):
*
*   a -T .06- [1] -T .23- [2] -T .085- [3] -T .085- [4] -T .08- [5]
*                 -T .085- [6] -T .085- [7] -T .23- [8] -T .06- b
*
* (fractions of the T lines' 54.6 ps). Eight points, not four: a lumped
* series loss of 10-15 ohm at 16 GHz reflects: with four points |S21|
* would lie 0.65 dB under a continuous line at 16 GHz; with eight it lies
* within 0.3 dB of it to 40 GHz. The spacings are uneven so that the points' reflections
* do not add in step: |S21| falls monotonically to 100 GHz.
* The network is a mirror image of itself (the shunt branch sits on the
* outer side of each point), so both ends see the same trace.
*
* The skin ladder is split: the three low steps (corners 17 MHz to
* 0.51 GHz, where 10 mm is electrically short) and Rdc sit at points 1
* and 8 only, half each; the three high steps (2.5 to 100 GHz) at every
* point, an eighth each. The top step at 100 GHz keeps R rising as
* sqrt(f) to 40 GHz (the loss goes on rising to 100 GHz, 22 dB there);
* above it |S21| stays at -22 to -26 dB, which a 0.5 ps step resolves.
*
* T lines: L = 3.25 nH - 0.88 nH (ladder at 8 GHz), C = 1.30 pF - 0.04 pF
* (dielectric branches at 8 GHz): z0 = 43.4 ohm, total td = 54.6 ps.
*
* Values:
*   points 1 and 8 (each): R0 0.75 ohm (Rdc/2) and the low steps
*     R1 || L1   0.737 ohm, 6.76 nH  corner  17 MHz
*     R2 || L2   1.79 ohm,  2.93 nH  corner  97 MHz
*     R3 || L3   4.10 ohm,  1.29 nH  corner 0.51 GHz
*   every point: the high steps
*     R4 || L4   2.19 ohm,  138 pH   corner 2.5 GHz
*     R5 || L5   4.71 ohm,  64.8 pH  corner 11.6 GHz
*     R6 || L6   32.8 ohm,  52.1 pH  corner 100 GHz
*   dielectric, one R-C branch per point, alternating (mirror: 1,3,6,8 high;
*   2,4,5,7 low):
*     low   9.14 kohm + 11.9 fF, corner 1.5 GHz  } G rises with f:
*     high  671 ohm + 11.9 fF,   corner 20 GHz   } tand 0.019-0.021, 1-30 GHz
* The corners and resistances come from a fit of the ladder to Rdc*sqrt(1 +
* jf/f0) over 20 MHz-30 GHz (R within -0.9/+0.6 %, wLi within -2.0/+1.4 %),
* the step resistances then scaled together (x 1.026) to set 4.1 dB at
* 8 GHz in the eight-point network. |S21| (this network; continuous line
* with the same law and tand): 1 GHz 1.31; 1.32 dB, 8 GHz 4.11; 4.10,
* 16 GHz 6.33; 6.20, 30 GHz 9.04; 9.00, 40 GHz 10.5; 10.7.
*
* Elements: 2 x (1 + 3x2) + 8 x (3x2) + 8 x 2 = 78 R, L, C and 9 T lines,
* 48 internal nodes. All linear; the shortest time constant (L6/R6, 1.6 ps)
* is above a 0.5 ps step (pulse_err_pct 0.9 % at 1.5 ps edges). Three traces
* (data and both clocks) in a 12 ns transient at 0.5 ps steps take 1.8 CPU s:
* under 1 % of a lane's run.

.subckt channel a b ref
T0  a    ref p1   ref z0=43.4 td=3.28p rel=10   $ 0.06 of the line's delay
* loss point 1 (with the low-frequency block)
Rg1  p1 g1 671     $ dielectric, high branch: corner 20 GHz
Cg1  g1 ref  11.9f
R01  p1   s1a  0.75    $ Rdc/2
R11  s1a  s1b  0.737   $ skin step 1, corner 17 MHz
L11  s1a  s1b  6.76n
R21  s1b  s1c  1.79    $ skin step 2, corner 97 MHz
L21  s1b  s1c  2.93n
R31  s1c  s1d  4.10    $ skin step 3, corner 0.51 GHz
L31  s1c  s1d  1.29n
R41  s1d  s1e  2.19    $ skin step 4, corner 2.5 GHz
L41  s1d  s1e  138p
R51  s1e  s1f  4.71    $ skin step 5, corner 11.6 GHz
L51  s1e  s1f  64.8p
R61  s1f  q1   32.8    $ skin step 6, corner 100 GHz
L61  s1f  q1   52.1p
T1  q1   ref p2   ref z0=43.4 td=12.57p rel=10   $ 0.23 of the line's delay
* loss point 2
Rg2  p2 g2 9.14k   $ dielectric, low branch: corner 1.5 GHz
Cg2  g2 ref  11.9f
R42  p2   s2a  2.19    $ skin step 4, corner 2.5 GHz
L42  p2   s2a  138p
R52  s2a  s2b  4.71    $ skin step 5, corner 11.6 GHz
L52  s2a  s2b  64.8p
R62  s2b  q2   32.8    $ skin step 6, corner 100 GHz
L62  s2b  q2   52.1p
T2  q2   ref p3   ref z0=43.4 td=4.64p rel=10   $ 0.085 of the line's delay
* loss point 3
Rg3  p3 g3 671     $ dielectric, high branch: corner 20 GHz
Cg3  g3 ref  11.9f
R43  p3   s3a  2.19    $ skin step 4, corner 2.5 GHz
L43  p3   s3a  138p
R53  s3a  s3b  4.71    $ skin step 5, corner 11.6 GHz
L53  s3a  s3b  64.8p
R63  s3b  q3   32.8    $ skin step 6, corner 100 GHz
L63  s3b  q3   52.1p
T3  q3   ref p4   ref z0=43.4 td=4.64p rel=10   $ 0.085 of the line's delay
* loss point 4
Rg4  p4 g4 9.14k   $ dielectric, low branch: corner 1.5 GHz
Cg4  g4 ref  11.9f
R44  p4   s4a  2.19    $ skin step 4, corner 2.5 GHz
L44  p4   s4a  138p
R54  s4a  s4b  4.71    $ skin step 5, corner 11.6 GHz
L54  s4a  s4b  64.8p
R64  s4b  q4   32.8    $ skin step 6, corner 100 GHz
L64  s4b  q4   52.1p
T4  q4   ref p5   ref z0=43.4 td=4.37p rel=10   $ 0.08 of the line's delay
* loss point 5
R45  p5   s5a  2.19    $ skin step 4, corner 2.5 GHz
L45  p5   s5a  138p
R55  s5a  s5b  4.71    $ skin step 5, corner 11.6 GHz
L55  s5a  s5b  64.8p
R65  s5b  q5   32.8    $ skin step 6, corner 100 GHz
L65  s5b  q5   52.1p
Rg5  q5 g5 9.14k   $ dielectric, low branch: corner 1.5 GHz
Cg5  g5 ref  11.9f
T5  q5   ref p6   ref z0=43.4 td=4.64p rel=10   $ 0.085 of the line's delay
* loss point 6
R46  p6   s6a  2.19    $ skin step 4, corner 2.5 GHz
L46  p6   s6a  138p
R56  s6a  s6b  4.71    $ skin step 5, corner 11.6 GHz
L56  s6a  s6b  64.8p
R66  s6b  q6   32.8    $ skin step 6, corner 100 GHz
L66  s6b  q6   52.1p
Rg6  q6 g6 671     $ dielectric, high branch: corner 20 GHz
Cg6  g6 ref  11.9f
T6  q6   ref p7   ref z0=43.4 td=4.64p rel=10   $ 0.085 of the line's delay
* loss point 7
R47  p7   s7a  2.19    $ skin step 4, corner 2.5 GHz
L47  p7   s7a  138p
R57  s7a  s7b  4.71    $ skin step 5, corner 11.6 GHz
L57  s7a  s7b  64.8p
R67  s7b  q7   32.8    $ skin step 6, corner 100 GHz
L67  s7b  q7   52.1p
Rg7  q7 g7 9.14k   $ dielectric, low branch: corner 1.5 GHz
Cg7  g7 ref  11.9f
T7  q7   ref p8   ref z0=43.4 td=12.57p rel=10   $ 0.23 of the line's delay
* loss point 8 (with the low-frequency block)
R08  p8   s8a  0.75    $ Rdc/2
R18  s8a  s8b  0.737   $ skin step 1, corner 17 MHz
L18  s8a  s8b  6.76n
R28  s8b  s8c  1.79    $ skin step 2, corner 97 MHz
L28  s8b  s8c  2.93n
R38  s8c  s8d  4.10    $ skin step 3, corner 0.51 GHz
L38  s8c  s8d  1.29n
R48  s8d  s8e  2.19    $ skin step 4, corner 2.5 GHz
L48  s8d  s8e  138p
R58  s8e  s8f  4.71    $ skin step 5, corner 11.6 GHz
L58  s8e  s8f  64.8p
R68  s8f  q8   32.8    $ skin step 6, corner 100 GHz
L68  s8f  q8   52.1p
Rg8  q8 g8 671     $ dielectric, high branch: corner 20 GHz
Cg8  g8 ref  11.9f
T8  q8   ref b    ref z0=43.4 td=3.28p rel=10   $ 0.06 of the line's delay
.ends channel
