* ser8 block deck: the four divider start states, bench words retimed on ck2, power at 8 GHz
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/tx/ser8.sp
.include @ROOT@/bench/ck8_load.sp
* the switch PLL's 8 GHz pair, 0..VDD with 15 ps 20-80 % edges (25 ps 0-100 %), each phase
* behind 100 ohm, into ck8_buf on the bench supply; it drives ser8 and efir's first latches
* here and the rest of the lane's load on ck8 as bare gates (clk_tx's 12 fins and efir's other
* 74 a phase; bench/ck8_load.sp) with the lane's 3 fF of wire. The PLL is low until its first
* rise, through VDD/2 at 110 ps and at 110 ps + n*125 ps after, so that ck8 rises (about
* 20 ps later) near 5 ps + n*125 ps from 130 ps, the instants the reads below are set from:
* one rising edge of ck8 fewer than before at the start, which exchanges the copies' divider
* start states among themselves. The trapezoid is written as an expression: a pulse source's
* corners are breakpoints, where ngspice cuts its step to a tenth (a seventh of this deck's
* time points)
Bpll pll 0 V = {vdd}*u(time - 97.5p)*max(0, min(min(1, (time + 27.5p - 125p*floor((time + 27.5p)/125p))/25p), (87.5p - (time + 27.5p - 125p*floor((time + 27.5p)/125p)))/25p))
Bpllb pllb 0 V = {vdd} - v(pll)
Rpll pll pllin 100
Rpllb pllb pllinb 100
xck8 pllin pllinb ck8 ck8b vddb 0 ck8_buf
xck8l ck8 ck8b vddb 0 ck8_gates fins=86
Cw_ck8 ck8 0 {3f*cscale}
Cw_ck8b ck8b 0 {3f*cscale}
vddb vddb 0 {vdd}     ; bench registers (not counted in the ser8 power)
* The bench's word register, behavioural: eight latches transparent while ck is low, as
* the transistor latches on ck2 were (each word is taken while ck2 is low and held from its
* rising edge past ser8's capture on its falling edge). What ser8 sees of it:
* - on ck2: the latches' and their clock inverter's gates as two MOS capacitors; ck2's
*   edges within 0.7 ps and its buffer's current within 1.6 % of the transistor register's
*   (tt, ss and ff);
* - on each input d0..d7: 6.8 kohm with 0.2 fF at the node, about a latch's 2-fin output
*   inverter: 4.5 ps edges (20-80 %) against 4.2 to 4.4 ps;
* - the word follows a fall of ck2 after about 11 ps (11.6 ps through the transistor
*   latches): ser8's hold margin in the start states where the word changes while ck2 is high.
.subckt kd_wbit d ckd q
Bt d m I = (v(d) - v(m))*(1m*(0.5 - 0.5*tanh(50*(v(ckd) - {vdd/2}))) + 1n)   ; 1 mS while ckd is low, 1 nS while high
Cm m 0 1f
Bq n 0 V = v(m)
Rq n q 6.8k
Cq q 0 0.2f
.ends kd_wbit
.subckt kd_wreg ck d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 vddb
Ncp vddb ck vddb vddb pmos_lvt nfin=14 l=20n   ; 14 fins: the charge of the 18 p-fin gates on ck2 (8 latches' 2, the inverter's 2)
Ncn 0 ck 0 0 nmos_lvt nfin=8 l=20n             ; 8 fins: the charge of the 10 n-fin gates (8 latches' 1, the inverter's 2)
Bck ckr 0 V = v(ck)
Rck ckr ckd 10k    ; with Cck: ck2 to word about 11 ps
Cck ckd 0 1f
xb0 d0 ckd q0 kd_wbit
xb1 d1 ckd q1 kd_wbit
xb2 d2 ckd q2 kd_wbit
xb3 d3 ckd q3 kd_wbit
xb4 d4 ckd q4 kd_wbit
xb5 d5 ckd q5 kd_wbit
xb6 d6 ckd q6 kd_wbit
xb7 d7 ckd q7 kd_wbit
.ends kd_wreg
* ideal words, one every 500 ps, changing at 120 ps + n*500 ps: midway between
* the instants where any of the four ck2 phases can rise, so the bench registers
* take a clean word whatever the start state. Words, d0 first: 10100101 01001101 10110010 00011000 10100100 00001100
vw0 iw0 0 pwl(0 {1*vdd} 615p {1*vdd} 625p {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 1615p {1*vdd} 1625p {0*vdd} 2115p {0*vdd} 2125p {1*vdd} 2615p {1*vdd} 2625p {0*vdd})
vw1 iw1 0 pwl(0 {0*vdd} 615p {0*vdd} 625p {1*vdd} 1115p {1*vdd} 1125p {0*vdd})
vw2 iw2 0 pwl(0 {1*vdd} 615p {1*vdd} 625p {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 1615p {1*vdd} 1625p {0*vdd} 2115p {0*vdd} 2125p {1*vdd} 2615p {1*vdd} 2625p {0*vdd})
vw3 iw3 0 pwl(0 {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 2115p {1*vdd} 2125p {0*vdd})
vw4 iw4 0 pwl(0 {0*vdd} 615p {0*vdd} 625p {1*vdd} 1115p {1*vdd} 1125p {0*vdd} 1615p {0*vdd} 1625p {1*vdd} 2115p {1*vdd} 2125p {0*vdd} 2615p {0*vdd} 2625p {1*vdd})
vw5 iw5 0 pwl(0 {1*vdd} 1115p {1*vdd} 1125p {0*vdd} 2115p {0*vdd} 2125p {1*vdd})
vw6 iw6 0 pwl(0 {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 1615p {1*vdd} 1625p {0*vdd})
vw7 iw7 0 pwl(0 {1*vdd} 1115p {1*vdd} 1125p {0*vdd})
* four copies of ser8, one for each start state of its dividers (xd4, xd2); copy 0 is
* this circuit, copies 1 to 3 are built in turn in the control section below
* copy 0: xd4 state 0, xd2 state 0
vdds0 vs0 0 {vdd}     ; ser8 supply, measured
xs0 w0_0 w0_1 w0_2 w0_3 w0_4 w0_5 w0_6 w0_7 ck8 ck8b dout0 doutb0 ck2_0 fa0 fb0 vs0 0 ser8
cfa0 fa0 0 {1f*cscale}       ; wire to efir
cfb0 fb0 0 {1f*cscale}       ; as above
xla0 fb0 ck8b ck8 la0 vddb 0 latch   ; efir's first latches, the load on fa and fb
xlb0 fa0 ck8 ck8b lb0 vddb 0 latch   ; (on the bench supply)
cdo0 dout0 0 {2.5f*cscale}    ; pre-driver input and wire
cdob0 doutb0 0 {2.5f*cscale}  ; as above
cck0 ck2_0 0 {1f*cscale}       ; wire to the gearbox
xr0 ck2_0 iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 w0_0 w0_1 w0_2 w0_3 w0_4 w0_5 w0_6 w0_7 vddb kd_wreg   ; the bench's word register
.ic v(xs0.xd4.sp)=0 v(xs0.xd4.sn)={vdd} v(xs0.xd4.m)={vdd} v(xs0.xd4.mi)=0
.ic v(xs0.xd2.sp)=0 v(xs0.xd2.sn)={vdd} v(xs0.xd2.m)={vdd} v(xs0.xd2.mi)=0
* every latch (ser8's and efir's) starts with its storage node x low, where the operating
* point put them before they were stated; with every state given, source stepping finds
* the operating point in about 90 iterations (about 500 with gmin stepping)
.ic v(xs0.xlpa.x)=0 v(xs0.xlpb1.x)=0 v(xs0.xlpb2.x)=0 v(xs0.xlqa.x)=0 v(xs0.xlqb1.x)=0 v(xs0.xlqb2.x)=0 v(xs0.xlra.x)=0 v(xs0.xlrb1.x)=0 v(xs0.xlrb2.x)=0 v(xs0.xlsa.x)=0 v(xs0.xlsb1.x)=0 v(xs0.xlsb2.x)=0 v(xs0.xlea.x)=0 v(xs0.xleb1.x)=0 v(xs0.xleb2.x)=0 v(xs0.xloa.x)=0 v(xs0.xlob1.x)=0 v(xs0.xlob2.x)=0 v(xs0.xlfa.x)=0 v(xs0.xlfb1.x)=0 v(xs0.xlfb2.x)=0 v(xla0.x)=0 v(xlb0.x)=0
.option noopiter gminsteps=0

.control
* Each copy runs in its own circuit and only as long as its check needs: copy 0 to 2.7 ns
* for its power, copies 1, 2 and 3 to 2.52, 2.395 and 2.27 ns, past the last bit of their
* third complete word. Each length is derived from the copy's own start state: ck8 rises at
* 130 ps + n*125 ps, each rise advances the dividers' two-bit count by one, and ck2 falls
* (the capture) at every fourth rise, at n = 2 from copy 0's state (xd4 0, xd2 0), one rise
* later from each state that is one count less: n = 3 from copy 3's (1, 1), 4 from copy 2's
* (0, 1), 5 from copy 1's (1, 0). So the first capture the check takes (R > 0.3 ns) is at
* R1 = 130 ps + n*125 ps: 380, 755, 630 and 505 ps; the third word's at R1 + 1 ns, and its
* last bit d7 is read at R1 + 1 ns + 295 ps + 7*62.5 ps = R1 + 1732.5 ps. The run ends at
* R1 + 1765 ps, past the end of that bit (its centre + 31.25 ps, rounded up to 5 ps). The
* capture edges follow these ck8 rises at every corner (ck8_buf's delay moves ck2 by
* picoseconds, not by a ck8 period). A read past a copy's last time point would be clamped
* by ngspice to that point (its warning "upper limit ... should be ..."), a value not read at
* its instant: the check counts such reads, and with any the deck fails (no KD_DONE).
* at most 2 ps steps: with 3 to 4 ps a divider's stacked node (mwp, mwn, sn) stops converging
* at ff ("timestep too small")
tran 2p 2700p 0 2p
let vhalf = v(vddb)[0]/2
let v2 = v(vddb)[0]*0.2
let v8 = v(vddb)[0]*0.8
set vhs = "$&vhalf"
* power of copy 0 over four words (2 ns) after start-up
meas tran ser8_iavg avg i(vdds0) from=0.7n to=2.7n
let ser8_power_uw = -ser8_iavg*v(vddb)[0]*1e6
set pwr = "$&ser8_power_uw"
* the check runs on a uniform time grid
linearize v(ck2_0) v(dout0) v(doutb0) v(w0_0) v(w0_1) v(w0_2) v(w0_3) v(w0_4) v(w0_5) v(w0_6) v(w0_7)
let vh = $vhs
let dt = time[1] - time[0]
let ilast = length(time) - 1
* For each copy: ck2 is read 115 ps after each rising edge of ck8 (R = 5 ps + m*125 ps);
* a fall of ck2 between two reads marks the capture edge, which follows R by the
* dividers' delay. The word at the ser8 inputs is read 10 ps after R (before
* the capture, while the bench register holds it), and dout/doutb at the bit
* centres: d_j from R + 2*125 ps + ~12 ps of mux delay, centre R + 295 ps +
* j*62.5 ps. A copy passes if every complete word (at least three) serialises
* right on both outputs.

let nstates = 0
let nchecked = 0
let nover = 0

* copy 0
let nwords = 0
let nbad = 0
let ix = floor((120e-12 + 125e-12*2)/dt)
let sprev = (v(ck2_0)[ix] gt vh)
let m = 3
while m lt 15
  let r = 5e-12 + 125e-12*m
  let ix = floor((r + 115e-12)/dt)
  if ix gt ilast
    let nover = nover + 1
  end
  let scur = (v(ck2_0)[ix] gt vh)
  if (sprev gt 0.5) and (scur lt 0.5) and (r gt 0.3e-9)
    let nwords = nwords + 1
    let wi = floor((r + 10e-12)/dt)
    if wi gt ilast
      let nover = nover + 1
    end
    let j = 0
    while j lt 8
      let bexp = 0
      if j eq 0
        let bexp = (v(w0_0)[wi] gt vh)
      end
      if j eq 1
        let bexp = (v(w0_1)[wi] gt vh)
      end
      if j eq 2
        let bexp = (v(w0_2)[wi] gt vh)
      end
      if j eq 3
        let bexp = (v(w0_3)[wi] gt vh)
      end
      if j eq 4
        let bexp = (v(w0_4)[wi] gt vh)
      end
      if j eq 5
        let bexp = (v(w0_5)[wi] gt vh)
      end
      if j eq 6
        let bexp = (v(w0_6)[wi] gt vh)
      end
      if j eq 7
        let bexp = (v(w0_7)[wi] gt vh)
      end
      let bi = floor((r + 295e-12 + j*62.5e-12)/dt)
      if bi gt ilast
        let nover = nover + 1
      end
      let bout = (v(dout0)[bi] gt vh)
      let boutb = (v(doutb0)[bi] gt vh)
      if (bout ne bexp) or (boutb eq bexp)
        let nbad = nbad + 1
      end
      let j = j + 1
    end
  end
  let sprev = scur
  let m = m + 1
end
if (nbad eq 0) and (nwords gt 2)
  let nstates = nstates + 1
end
let nchecked = nchecked + nwords
echo "ser8 copy 0: words $&nwords wrong bits $&nbad"
set nst = "$&nstates"
set nck = "$&nchecked"
set nov = "$&nover"

* copy 1: xd4 state 1, xd2 state 0; its own circuit, to 2.52 ns (R1 = 755 ps)
circbyline * ser8 block deck: the four divider start states, bench words retimed on ck2, power at 8 GHz (copy 1)
circbyline .include @HEADER@
circbyline .include @NETLIST@
circbyline .include @ROOT@/cells/tx/ser8.sp
circbyline .include @ROOT@/bench/ck8_load.sp
circbyline Bpll pll 0 V = {vdd}*u(time - 97.5p)*max(0, min(min(1, (time + 27.5p - 125p*floor((time + 27.5p)/125p))/25p), (87.5p - (time + 27.5p - 125p*floor((time + 27.5p)/125p)))/25p))
circbyline Bpllb pllb 0 V = {vdd} - v(pll)
circbyline Rpll pll pllin 100
circbyline Rpllb pllb pllinb 100
circbyline xck8 pllin pllinb ck8 ck8b vddb 0 ck8_buf
circbyline xck8l ck8 ck8b vddb 0 ck8_gates fins=86
circbyline Cw_ck8 ck8 0 {3f*cscale}
circbyline Cw_ck8b ck8b 0 {3f*cscale}
circbyline vddb vddb 0 {vdd}
circbyline .subckt kd_wbit d ckd q
circbyline Bt d m I = (v(d) - v(m))*(1m*(0.5 - 0.5*tanh(50*(v(ckd) - {vdd/2}))) + 1n)
circbyline Cm m 0 1f
circbyline Bq n 0 V = v(m)
circbyline Rq n q 6.8k
circbyline Cq q 0 0.2f
circbyline .ends kd_wbit
circbyline .subckt kd_wreg ck d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 vddb
circbyline Ncp vddb ck vddb vddb pmos_lvt nfin=14 l=20n
circbyline Ncn 0 ck 0 0 nmos_lvt nfin=8 l=20n
circbyline Bck ckr 0 V = v(ck)
circbyline Rck ckr ckd 10k
circbyline Cck ckd 0 1f
circbyline xb0 d0 ckd q0 kd_wbit
circbyline xb1 d1 ckd q1 kd_wbit
circbyline xb2 d2 ckd q2 kd_wbit
circbyline xb3 d3 ckd q3 kd_wbit
circbyline xb4 d4 ckd q4 kd_wbit
circbyline xb5 d5 ckd q5 kd_wbit
circbyline xb6 d6 ckd q6 kd_wbit
circbyline xb7 d7 ckd q7 kd_wbit
circbyline .ends kd_wreg
circbyline vw0 iw0 0 pwl(0 {1*vdd} 615p {1*vdd} 625p {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 1615p {1*vdd} 1625p {0*vdd} 2115p {0*vdd} 2125p {1*vdd} 2615p {1*vdd} 2625p {0*vdd})
circbyline vw1 iw1 0 pwl(0 {0*vdd} 615p {0*vdd} 625p {1*vdd} 1115p {1*vdd} 1125p {0*vdd})
circbyline vw2 iw2 0 pwl(0 {1*vdd} 615p {1*vdd} 625p {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 1615p {1*vdd} 1625p {0*vdd} 2115p {0*vdd} 2125p {1*vdd} 2615p {1*vdd} 2625p {0*vdd})
circbyline vw3 iw3 0 pwl(0 {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 2115p {1*vdd} 2125p {0*vdd})
circbyline vw4 iw4 0 pwl(0 {0*vdd} 615p {0*vdd} 625p {1*vdd} 1115p {1*vdd} 1125p {0*vdd} 1615p {0*vdd} 1625p {1*vdd} 2115p {1*vdd} 2125p {0*vdd} 2615p {0*vdd} 2625p {1*vdd})
circbyline vw5 iw5 0 pwl(0 {1*vdd} 1115p {1*vdd} 1125p {0*vdd} 2115p {0*vdd} 2125p {1*vdd})
circbyline vw6 iw6 0 pwl(0 {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 1615p {1*vdd} 1625p {0*vdd})
circbyline vw7 iw7 0 pwl(0 {1*vdd} 1115p {1*vdd} 1125p {0*vdd})
circbyline vdds1 vs1 0 {vdd}
circbyline xs1 w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 ck8 ck8b dout1 doutb1 ck2_1 fa1 fb1 vs1 0 ser8
circbyline cfa1 fa1 0 {1f*cscale}
circbyline cfb1 fb1 0 {1f*cscale}
circbyline xla1 fb1 ck8b ck8 la1 vddb 0 latch
circbyline xlb1 fa1 ck8 ck8b lb1 vddb 0 latch
circbyline cdo1 dout1 0 {2.5f*cscale}
circbyline cdob1 doutb1 0 {2.5f*cscale}
circbyline cck1 ck2_1 0 {1f*cscale}
circbyline xr1 ck2_1 iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 vddb kd_wreg
circbyline .ic v(xs1.xd4.sp)={vdd} v(xs1.xd4.sn)=0 v(xs1.xd4.m)=0 v(xs1.xd4.mi)={vdd}
circbyline .ic v(xs1.xd2.sp)=0 v(xs1.xd2.sn)={vdd} v(xs1.xd2.m)={vdd} v(xs1.xd2.mi)=0
circbyline .ic v(xs1.xlpa.x)=0 v(xs1.xlpb1.x)=0 v(xs1.xlpb2.x)=0 v(xs1.xlqa.x)=0 v(xs1.xlqb1.x)=0 v(xs1.xlqb2.x)=0 v(xs1.xlra.x)=0 v(xs1.xlrb1.x)=0 v(xs1.xlrb2.x)=0 v(xs1.xlsa.x)=0 v(xs1.xlsb1.x)=0 v(xs1.xlsb2.x)=0 v(xs1.xlea.x)=0 v(xs1.xleb1.x)=0 v(xs1.xleb2.x)=0 v(xs1.xloa.x)=0 v(xs1.xlob1.x)=0 v(xs1.xlob2.x)=0 v(xs1.xlfa.x)=0 v(xs1.xlfb1.x)=0 v(xs1.xlfb2.x)=0 v(xla1.x)=0 v(xlb1.x)=0
circbyline .option noopiter gminsteps=0
circbyline .end
tran 2p 2520p 0 2p
linearize v(ck2_1) v(dout1) v(doutb1) v(w1_0) v(w1_1) v(w1_2) v(w1_3) v(w1_4) v(w1_5) v(w1_6) v(w1_7)
let vh = $vhs
let dt = time[1] - time[0]
let ilast = length(time) - 1
let nstates = $nst
let nchecked = $nck
let nover = $nov
let nwords = 0
let nbad = 0
let ix = floor((120e-12 + 125e-12*2)/dt)
let sprev = (v(ck2_1)[ix] gt vh)
let m = 3
while m lt 15
  let r = 5e-12 + 125e-12*m
  let ix = floor((r + 115e-12)/dt)
  if ix gt ilast
    let nover = nover + 1
  end
  let scur = (v(ck2_1)[ix] gt vh)
  if (sprev gt 0.5) and (scur lt 0.5) and (r gt 0.3e-9)
    let nwords = nwords + 1
    let wi = floor((r + 10e-12)/dt)
    if wi gt ilast
      let nover = nover + 1
    end
    let j = 0
    while j lt 8
      let bexp = 0
      if j eq 0
        let bexp = (v(w1_0)[wi] gt vh)
      end
      if j eq 1
        let bexp = (v(w1_1)[wi] gt vh)
      end
      if j eq 2
        let bexp = (v(w1_2)[wi] gt vh)
      end
      if j eq 3
        let bexp = (v(w1_3)[wi] gt vh)
      end
      if j eq 4
        let bexp = (v(w1_4)[wi] gt vh)
      end
      if j eq 5
        let bexp = (v(w1_5)[wi] gt vh)
      end
      if j eq 6
        let bexp = (v(w1_6)[wi] gt vh)
      end
      if j eq 7
        let bexp = (v(w1_7)[wi] gt vh)
      end
      let bi = floor((r + 295e-12 + j*62.5e-12)/dt)
      if bi gt ilast
        let nover = nover + 1
      end
      let bout = (v(dout1)[bi] gt vh)
      let boutb = (v(doutb1)[bi] gt vh)
      if (bout ne bexp) or (boutb eq bexp)
        let nbad = nbad + 1
      end
      let j = j + 1
    end
  end
  let sprev = scur
  let m = m + 1
end
if (nbad eq 0) and (nwords gt 2)
  let nstates = nstates + 1
end
let nchecked = nchecked + nwords
echo "ser8 copy 1: words $&nwords wrong bits $&nbad"
set nst = "$&nstates"
set nck = "$&nchecked"
set nov = "$&nover"

* copy 2: xd4 state 0, xd2 state 1; its own circuit, to 2.395 ns (R1 = 630 ps)
circbyline * ser8 block deck: the four divider start states, bench words retimed on ck2, power at 8 GHz (copy 2)
circbyline .include @HEADER@
circbyline .include @NETLIST@
circbyline .include @ROOT@/cells/tx/ser8.sp
circbyline .include @ROOT@/bench/ck8_load.sp
circbyline Bpll pll 0 V = {vdd}*u(time - 97.5p)*max(0, min(min(1, (time + 27.5p - 125p*floor((time + 27.5p)/125p))/25p), (87.5p - (time + 27.5p - 125p*floor((time + 27.5p)/125p)))/25p))
circbyline Bpllb pllb 0 V = {vdd} - v(pll)
circbyline Rpll pll pllin 100
circbyline Rpllb pllb pllinb 100
circbyline xck8 pllin pllinb ck8 ck8b vddb 0 ck8_buf
circbyline xck8l ck8 ck8b vddb 0 ck8_gates fins=86
circbyline Cw_ck8 ck8 0 {3f*cscale}
circbyline Cw_ck8b ck8b 0 {3f*cscale}
circbyline vddb vddb 0 {vdd}
circbyline .subckt kd_wbit d ckd q
circbyline Bt d m I = (v(d) - v(m))*(1m*(0.5 - 0.5*tanh(50*(v(ckd) - {vdd/2}))) + 1n)
circbyline Cm m 0 1f
circbyline Bq n 0 V = v(m)
circbyline Rq n q 6.8k
circbyline Cq q 0 0.2f
circbyline .ends kd_wbit
circbyline .subckt kd_wreg ck d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 vddb
circbyline Ncp vddb ck vddb vddb pmos_lvt nfin=14 l=20n
circbyline Ncn 0 ck 0 0 nmos_lvt nfin=8 l=20n
circbyline Bck ckr 0 V = v(ck)
circbyline Rck ckr ckd 10k
circbyline Cck ckd 0 1f
circbyline xb0 d0 ckd q0 kd_wbit
circbyline xb1 d1 ckd q1 kd_wbit
circbyline xb2 d2 ckd q2 kd_wbit
circbyline xb3 d3 ckd q3 kd_wbit
circbyline xb4 d4 ckd q4 kd_wbit
circbyline xb5 d5 ckd q5 kd_wbit
circbyline xb6 d6 ckd q6 kd_wbit
circbyline xb7 d7 ckd q7 kd_wbit
circbyline .ends kd_wreg
circbyline vw0 iw0 0 pwl(0 {1*vdd} 615p {1*vdd} 625p {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 1615p {1*vdd} 1625p {0*vdd} 2115p {0*vdd} 2125p {1*vdd} 2615p {1*vdd} 2625p {0*vdd})
circbyline vw1 iw1 0 pwl(0 {0*vdd} 615p {0*vdd} 625p {1*vdd} 1115p {1*vdd} 1125p {0*vdd})
circbyline vw2 iw2 0 pwl(0 {1*vdd} 615p {1*vdd} 625p {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 1615p {1*vdd} 1625p {0*vdd} 2115p {0*vdd} 2125p {1*vdd} 2615p {1*vdd} 2625p {0*vdd})
circbyline vw3 iw3 0 pwl(0 {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 2115p {1*vdd} 2125p {0*vdd})
circbyline vw4 iw4 0 pwl(0 {0*vdd} 615p {0*vdd} 625p {1*vdd} 1115p {1*vdd} 1125p {0*vdd} 1615p {0*vdd} 1625p {1*vdd} 2115p {1*vdd} 2125p {0*vdd} 2615p {0*vdd} 2625p {1*vdd})
circbyline vw5 iw5 0 pwl(0 {1*vdd} 1115p {1*vdd} 1125p {0*vdd} 2115p {0*vdd} 2125p {1*vdd})
circbyline vw6 iw6 0 pwl(0 {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 1615p {1*vdd} 1625p {0*vdd})
circbyline vw7 iw7 0 pwl(0 {1*vdd} 1115p {1*vdd} 1125p {0*vdd})
circbyline vdds2 vs2 0 {vdd}
circbyline xs2 w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 ck8 ck8b dout2 doutb2 ck2_2 fa2 fb2 vs2 0 ser8
circbyline cfa2 fa2 0 {1f*cscale}
circbyline cfb2 fb2 0 {1f*cscale}
circbyline xla2 fb2 ck8b ck8 la2 vddb 0 latch
circbyline xlb2 fa2 ck8 ck8b lb2 vddb 0 latch
circbyline cdo2 dout2 0 {2.5f*cscale}
circbyline cdob2 doutb2 0 {2.5f*cscale}
circbyline cck2 ck2_2 0 {1f*cscale}
circbyline xr2 ck2_2 iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 vddb kd_wreg
circbyline .ic v(xs2.xd4.sp)=0 v(xs2.xd4.sn)={vdd} v(xs2.xd4.m)={vdd} v(xs2.xd4.mi)=0
circbyline .ic v(xs2.xd2.sp)={vdd} v(xs2.xd2.sn)=0 v(xs2.xd2.m)=0 v(xs2.xd2.mi)={vdd}
circbyline .ic v(xs2.xlpa.x)=0 v(xs2.xlpb1.x)=0 v(xs2.xlpb2.x)=0 v(xs2.xlqa.x)=0 v(xs2.xlqb1.x)=0 v(xs2.xlqb2.x)=0 v(xs2.xlra.x)=0 v(xs2.xlrb1.x)=0 v(xs2.xlrb2.x)=0 v(xs2.xlsa.x)=0 v(xs2.xlsb1.x)=0 v(xs2.xlsb2.x)=0 v(xs2.xlea.x)=0 v(xs2.xleb1.x)=0 v(xs2.xleb2.x)=0 v(xs2.xloa.x)=0 v(xs2.xlob1.x)=0 v(xs2.xlob2.x)=0 v(xs2.xlfa.x)=0 v(xs2.xlfb1.x)=0 v(xs2.xlfb2.x)=0 v(xla2.x)=0 v(xlb2.x)=0
circbyline .option noopiter gminsteps=0
circbyline .end
tran 2p 2395p 0 2p
linearize v(ck2_2) v(dout2) v(doutb2) v(w2_0) v(w2_1) v(w2_2) v(w2_3) v(w2_4) v(w2_5) v(w2_6) v(w2_7)
let vh = $vhs
let dt = time[1] - time[0]
let ilast = length(time) - 1
let nstates = $nst
let nchecked = $nck
let nover = $nov
let nwords = 0
let nbad = 0
let ix = floor((120e-12 + 125e-12*2)/dt)
let sprev = (v(ck2_2)[ix] gt vh)
let m = 3
while m lt 15
  let r = 5e-12 + 125e-12*m
  let ix = floor((r + 115e-12)/dt)
  if ix gt ilast
    let nover = nover + 1
  end
  let scur = (v(ck2_2)[ix] gt vh)
  if (sprev gt 0.5) and (scur lt 0.5) and (r gt 0.3e-9)
    let nwords = nwords + 1
    let wi = floor((r + 10e-12)/dt)
    if wi gt ilast
      let nover = nover + 1
    end
    let j = 0
    while j lt 8
      let bexp = 0
      if j eq 0
        let bexp = (v(w2_0)[wi] gt vh)
      end
      if j eq 1
        let bexp = (v(w2_1)[wi] gt vh)
      end
      if j eq 2
        let bexp = (v(w2_2)[wi] gt vh)
      end
      if j eq 3
        let bexp = (v(w2_3)[wi] gt vh)
      end
      if j eq 4
        let bexp = (v(w2_4)[wi] gt vh)
      end
      if j eq 5
        let bexp = (v(w2_5)[wi] gt vh)
      end
      if j eq 6
        let bexp = (v(w2_6)[wi] gt vh)
      end
      if j eq 7
        let bexp = (v(w2_7)[wi] gt vh)
      end
      let bi = floor((r + 295e-12 + j*62.5e-12)/dt)
      if bi gt ilast
        let nover = nover + 1
      end
      let bout = (v(dout2)[bi] gt vh)
      let boutb = (v(doutb2)[bi] gt vh)
      if (bout ne bexp) or (boutb eq bexp)
        let nbad = nbad + 1
      end
      let j = j + 1
    end
  end
  let sprev = scur
  let m = m + 1
end
if (nbad eq 0) and (nwords gt 2)
  let nstates = nstates + 1
end
let nchecked = nchecked + nwords
echo "ser8 copy 2: words $&nwords wrong bits $&nbad"
set nst = "$&nstates"
set nck = "$&nchecked"
set nov = "$&nover"

* copy 3: xd4 state 1, xd2 state 1; its own circuit, to 2.27 ns (R1 = 505 ps)
circbyline * ser8 block deck: the four divider start states, bench words retimed on ck2, power at 8 GHz (copy 3)
circbyline .include @HEADER@
circbyline .include @NETLIST@
circbyline .include @ROOT@/cells/tx/ser8.sp
circbyline .include @ROOT@/bench/ck8_load.sp
circbyline Bpll pll 0 V = {vdd}*u(time - 97.5p)*max(0, min(min(1, (time + 27.5p - 125p*floor((time + 27.5p)/125p))/25p), (87.5p - (time + 27.5p - 125p*floor((time + 27.5p)/125p)))/25p))
circbyline Bpllb pllb 0 V = {vdd} - v(pll)
circbyline Rpll pll pllin 100
circbyline Rpllb pllb pllinb 100
circbyline xck8 pllin pllinb ck8 ck8b vddb 0 ck8_buf
circbyline xck8l ck8 ck8b vddb 0 ck8_gates fins=86
circbyline Cw_ck8 ck8 0 {3f*cscale}
circbyline Cw_ck8b ck8b 0 {3f*cscale}
circbyline vddb vddb 0 {vdd}
circbyline .subckt kd_wbit d ckd q
circbyline Bt d m I = (v(d) - v(m))*(1m*(0.5 - 0.5*tanh(50*(v(ckd) - {vdd/2}))) + 1n)
circbyline Cm m 0 1f
circbyline Bq n 0 V = v(m)
circbyline Rq n q 6.8k
circbyline Cq q 0 0.2f
circbyline .ends kd_wbit
circbyline .subckt kd_wreg ck d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 vddb
circbyline Ncp vddb ck vddb vddb pmos_lvt nfin=14 l=20n
circbyline Ncn 0 ck 0 0 nmos_lvt nfin=8 l=20n
circbyline Bck ckr 0 V = v(ck)
circbyline Rck ckr ckd 10k
circbyline Cck ckd 0 1f
circbyline xb0 d0 ckd q0 kd_wbit
circbyline xb1 d1 ckd q1 kd_wbit
circbyline xb2 d2 ckd q2 kd_wbit
circbyline xb3 d3 ckd q3 kd_wbit
circbyline xb4 d4 ckd q4 kd_wbit
circbyline xb5 d5 ckd q5 kd_wbit
circbyline xb6 d6 ckd q6 kd_wbit
circbyline xb7 d7 ckd q7 kd_wbit
circbyline .ends kd_wreg
circbyline vw0 iw0 0 pwl(0 {1*vdd} 615p {1*vdd} 625p {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 1615p {1*vdd} 1625p {0*vdd} 2115p {0*vdd} 2125p {1*vdd} 2615p {1*vdd} 2625p {0*vdd})
circbyline vw1 iw1 0 pwl(0 {0*vdd} 615p {0*vdd} 625p {1*vdd} 1115p {1*vdd} 1125p {0*vdd})
circbyline vw2 iw2 0 pwl(0 {1*vdd} 615p {1*vdd} 625p {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 1615p {1*vdd} 1625p {0*vdd} 2115p {0*vdd} 2125p {1*vdd} 2615p {1*vdd} 2625p {0*vdd})
circbyline vw3 iw3 0 pwl(0 {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 2115p {1*vdd} 2125p {0*vdd})
circbyline vw4 iw4 0 pwl(0 {0*vdd} 615p {0*vdd} 625p {1*vdd} 1115p {1*vdd} 1125p {0*vdd} 1615p {0*vdd} 1625p {1*vdd} 2115p {1*vdd} 2125p {0*vdd} 2615p {0*vdd} 2625p {1*vdd})
circbyline vw5 iw5 0 pwl(0 {1*vdd} 1115p {1*vdd} 1125p {0*vdd} 2115p {0*vdd} 2125p {1*vdd})
circbyline vw6 iw6 0 pwl(0 {0*vdd} 1115p {0*vdd} 1125p {1*vdd} 1615p {1*vdd} 1625p {0*vdd})
circbyline vw7 iw7 0 pwl(0 {1*vdd} 1115p {1*vdd} 1125p {0*vdd})
circbyline vdds3 vs3 0 {vdd}
circbyline xs3 w3_0 w3_1 w3_2 w3_3 w3_4 w3_5 w3_6 w3_7 ck8 ck8b dout3 doutb3 ck2_3 fa3 fb3 vs3 0 ser8
circbyline cfa3 fa3 0 {1f*cscale}
circbyline cfb3 fb3 0 {1f*cscale}
circbyline xla3 fb3 ck8b ck8 la3 vddb 0 latch
circbyline xlb3 fa3 ck8 ck8b lb3 vddb 0 latch
circbyline cdo3 dout3 0 {2.5f*cscale}
circbyline cdob3 doutb3 0 {2.5f*cscale}
circbyline cck3 ck2_3 0 {1f*cscale}
circbyline xr3 ck2_3 iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 w3_0 w3_1 w3_2 w3_3 w3_4 w3_5 w3_6 w3_7 vddb kd_wreg
circbyline .ic v(xs3.xd4.sp)={vdd} v(xs3.xd4.sn)=0 v(xs3.xd4.m)=0 v(xs3.xd4.mi)={vdd}
circbyline .ic v(xs3.xd2.sp)={vdd} v(xs3.xd2.sn)=0 v(xs3.xd2.m)=0 v(xs3.xd2.mi)={vdd}
circbyline .ic v(xs3.xlpa.x)=0 v(xs3.xlpb1.x)=0 v(xs3.xlpb2.x)=0 v(xs3.xlqa.x)=0 v(xs3.xlqb1.x)=0 v(xs3.xlqb2.x)=0 v(xs3.xlra.x)=0 v(xs3.xlrb1.x)=0 v(xs3.xlrb2.x)=0 v(xs3.xlsa.x)=0 v(xs3.xlsb1.x)=0 v(xs3.xlsb2.x)=0 v(xs3.xlea.x)=0 v(xs3.xleb1.x)=0 v(xs3.xleb2.x)=0 v(xs3.xloa.x)=0 v(xs3.xlob1.x)=0 v(xs3.xlob2.x)=0 v(xs3.xlfa.x)=0 v(xs3.xlfb1.x)=0 v(xs3.xlfb2.x)=0 v(xla3.x)=0 v(xlb3.x)=0
circbyline .option noopiter gminsteps=0
circbyline .end
tran 2p 2270p 0 2p
linearize v(ck2_3) v(dout3) v(doutb3) v(w3_0) v(w3_1) v(w3_2) v(w3_3) v(w3_4) v(w3_5) v(w3_6) v(w3_7)
let vh = $vhs
let dt = time[1] - time[0]
let ilast = length(time) - 1
let nstates = $nst
let nchecked = $nck
let nover = $nov
let nwords = 0
let nbad = 0
let ix = floor((120e-12 + 125e-12*2)/dt)
let sprev = (v(ck2_3)[ix] gt vh)
let m = 3
while m lt 15
  let r = 5e-12 + 125e-12*m
  let ix = floor((r + 115e-12)/dt)
  if ix gt ilast
    let nover = nover + 1
  end
  let scur = (v(ck2_3)[ix] gt vh)
  if (sprev gt 0.5) and (scur lt 0.5) and (r gt 0.3e-9)
    let nwords = nwords + 1
    let wi = floor((r + 10e-12)/dt)
    if wi gt ilast
      let nover = nover + 1
    end
    let j = 0
    while j lt 8
      let bexp = 0
      if j eq 0
        let bexp = (v(w3_0)[wi] gt vh)
      end
      if j eq 1
        let bexp = (v(w3_1)[wi] gt vh)
      end
      if j eq 2
        let bexp = (v(w3_2)[wi] gt vh)
      end
      if j eq 3
        let bexp = (v(w3_3)[wi] gt vh)
      end
      if j eq 4
        let bexp = (v(w3_4)[wi] gt vh)
      end
      if j eq 5
        let bexp = (v(w3_5)[wi] gt vh)
      end
      if j eq 6
        let bexp = (v(w3_6)[wi] gt vh)
      end
      if j eq 7
        let bexp = (v(w3_7)[wi] gt vh)
      end
      let bi = floor((r + 295e-12 + j*62.5e-12)/dt)
      if bi gt ilast
        let nover = nover + 1
      end
      let bout = (v(dout3)[bi] gt vh)
      let boutb = (v(doutb3)[bi] gt vh)
      if (bout ne bexp) or (boutb eq bexp)
        let nbad = nbad + 1
      end
      let j = j + 1
    end
  end
  let sprev = scur
  let m = m + 1
end
if (nbad eq 0) and (nwords gt 2)
  let nstates = nstates + 1
end
let nchecked = nchecked + nwords
echo "ser8 copy 3: words $&nwords wrong bits $&nbad"
set nst = "$&nstates"
set nck = "$&nchecked"
set nov = "$&nover"
echo "ser8_start_states_ok = $&nstates"
echo "ser8_words_checked = $&nchecked"
setplot tran1
echo "ser8_power_uw = $pwr"
if $nst gt 0
  meas tran ser8_tr20 trig v(dout0) val=$&v2 rise=8 targ v(dout0) val=$&v8 rise=8
  meas tran ser8_tf20 trig v(dout0) val=$&v8 fall=8 targ v(dout0) val=$&v2 fall=8
  let ser8_out_edge_ps = (ser8_tr20 + ser8_tf20)*0.5e12
  echo "ser8_out_edge_ps = $&ser8_out_edge_ps"
end
if $nov gt 0
  echo "ser8: $nov reads past the end of their copy's run: the check did not run"
else
  echo KD_DONE
end
.endc
.end
