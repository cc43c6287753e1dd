* ser8 block deck: the four divider start states, bench words retimed on ck2, power at 8 GHz
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/tx/ser8.sp
* ideal differential 8 GHz clocks, 10 ps edges; ck8 crosses vdd/2 rising at 5 ps + n*125 ps
vck8 ck8 0 pulse(0 {vdd} 0 10p 10p 52.5p 125p)
vck8b ck8b 0 pulse({vdd} 0 0 10p 10p 52.5p 125p)
vddb vddb 0 {vdd}     ; bench registers (not counted in the ser8 power)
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
* four copies of ser8, one for each start state of its dividers (xd4, xd2)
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
* launch latches, transparent while ck2_0=0: the word at the ser8 inputs changes only
* while ck2 is low and holds from its rising edge past the capture on its falling edge
Nbi0p ck2b_0 ck2_0 vddb vddb pmos_lvt nfin=2 l=20n   ; bench clock inverter
Nbi0n ck2b_0 ck2_0 0 0 nmos_lvt nfin=2 l=20n         ; bench clock inverter
xr0_0 iw0 ck2b_0 ck2_0 w0_0 vddb 0 latch
xr0_1 iw1 ck2b_0 ck2_0 w0_1 vddb 0 latch
xr0_2 iw2 ck2b_0 ck2_0 w0_2 vddb 0 latch
xr0_3 iw3 ck2b_0 ck2_0 w0_3 vddb 0 latch
xr0_4 iw4 ck2b_0 ck2_0 w0_4 vddb 0 latch
xr0_5 iw5 ck2b_0 ck2_0 w0_5 vddb 0 latch
xr0_6 iw6 ck2b_0 ck2_0 w0_6 vddb 0 latch
xr0_7 iw7 ck2b_0 ck2_0 w0_7 vddb 0 latch
* copy 1: xd4 state 1, xd2 state 0
vdds1 vs1 0 {vdd}     ; ser8 supply, measured
xs1 w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 ck8 ck8b dout1 doutb1 ck2_1 fa1 fb1 vs1 0 ser8
cfa1 fa1 0 {1f*cscale}       ; wire to efir
cfb1 fb1 0 {1f*cscale}       ; as above
xla1 fb1 ck8b ck8 la1 vddb 0 latch   ; efir's first latches, the load on fa and fb
xlb1 fa1 ck8 ck8b lb1 vddb 0 latch   ; (on the bench supply)
cdo1 dout1 0 {2.5f*cscale}    ; pre-driver input and wire
cdob1 doutb1 0 {2.5f*cscale}  ; as above
cck1 ck2_1 0 {1f*cscale}       ; wire to the gearbox
* launch latches, transparent while ck2_1=0: the word at the ser8 inputs changes only
* while ck2 is low and holds from its rising edge past the capture on its falling edge
Nbi1p ck2b_1 ck2_1 vddb vddb pmos_lvt nfin=2 l=20n   ; bench clock inverter
Nbi1n ck2b_1 ck2_1 0 0 nmos_lvt nfin=2 l=20n         ; bench clock inverter
xr1_0 iw0 ck2b_1 ck2_1 w1_0 vddb 0 latch
xr1_1 iw1 ck2b_1 ck2_1 w1_1 vddb 0 latch
xr1_2 iw2 ck2b_1 ck2_1 w1_2 vddb 0 latch
xr1_3 iw3 ck2b_1 ck2_1 w1_3 vddb 0 latch
xr1_4 iw4 ck2b_1 ck2_1 w1_4 vddb 0 latch
xr1_5 iw5 ck2b_1 ck2_1 w1_5 vddb 0 latch
xr1_6 iw6 ck2b_1 ck2_1 w1_6 vddb 0 latch
xr1_7 iw7 ck2b_1 ck2_1 w1_7 vddb 0 latch
* copy 2: xd4 state 0, xd2 state 1
vdds2 vs2 0 {vdd}     ; ser8 supply, measured
xs2 w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 ck8 ck8b dout2 doutb2 ck2_2 fa2 fb2 vs2 0 ser8
cfa2 fa2 0 {1f*cscale}       ; wire to efir
cfb2 fb2 0 {1f*cscale}       ; as above
xla2 fb2 ck8b ck8 la2 vddb 0 latch   ; efir's first latches, the load on fa and fb
xlb2 fa2 ck8 ck8b lb2 vddb 0 latch   ; (on the bench supply)
cdo2 dout2 0 {2.5f*cscale}    ; pre-driver input and wire
cdob2 doutb2 0 {2.5f*cscale}  ; as above
cck2 ck2_2 0 {1f*cscale}       ; wire to the gearbox
* launch latches, transparent while ck2_2=0: the word at the ser8 inputs changes only
* while ck2 is low and holds from its rising edge past the capture on its falling edge
Nbi2p ck2b_2 ck2_2 vddb vddb pmos_lvt nfin=2 l=20n   ; bench clock inverter
Nbi2n ck2b_2 ck2_2 0 0 nmos_lvt nfin=2 l=20n         ; bench clock inverter
xr2_0 iw0 ck2b_2 ck2_2 w2_0 vddb 0 latch
xr2_1 iw1 ck2b_2 ck2_2 w2_1 vddb 0 latch
xr2_2 iw2 ck2b_2 ck2_2 w2_2 vddb 0 latch
xr2_3 iw3 ck2b_2 ck2_2 w2_3 vddb 0 latch
xr2_4 iw4 ck2b_2 ck2_2 w2_4 vddb 0 latch
xr2_5 iw5 ck2b_2 ck2_2 w2_5 vddb 0 latch
xr2_6 iw6 ck2b_2 ck2_2 w2_6 vddb 0 latch
xr2_7 iw7 ck2b_2 ck2_2 w2_7 vddb 0 latch
* copy 3: xd4 state 1, xd2 state 1
vdds3 vs3 0 {vdd}     ; ser8 supply, measured
xs3 w3_0 w3_1 w3_2 w3_3 w3_4 w3_5 w3_6 w3_7 ck8 ck8b dout3 doutb3 ck2_3 fa3 fb3 vs3 0 ser8
cfa3 fa3 0 {1f*cscale}       ; wire to efir
cfb3 fb3 0 {1f*cscale}       ; as above
xla3 fb3 ck8b ck8 la3 vddb 0 latch   ; efir's first latches, the load on fa and fb
xlb3 fa3 ck8 ck8b lb3 vddb 0 latch   ; (on the bench supply)
cdo3 dout3 0 {2.5f*cscale}    ; pre-driver input and wire
cdob3 doutb3 0 {2.5f*cscale}  ; as above
cck3 ck2_3 0 {1f*cscale}       ; wire to the gearbox
* launch latches, transparent while ck2_3=0: the word at the ser8 inputs changes only
* while ck2 is low and holds from its rising edge past the capture on its falling edge
Nbi3p ck2b_3 ck2_3 vddb vddb pmos_lvt nfin=2 l=20n   ; bench clock inverter
Nbi3n ck2b_3 ck2_3 0 0 nmos_lvt nfin=2 l=20n         ; bench clock inverter
xr3_0 iw0 ck2b_3 ck2_3 w3_0 vddb 0 latch
xr3_1 iw1 ck2b_3 ck2_3 w3_1 vddb 0 latch
xr3_2 iw2 ck2b_3 ck2_3 w3_2 vddb 0 latch
xr3_3 iw3 ck2b_3 ck2_3 w3_3 vddb 0 latch
xr3_4 iw4 ck2b_3 ck2_3 w3_4 vddb 0 latch
xr3_5 iw5 ck2b_3 ck2_3 w3_5 vddb 0 latch
xr3_6 iw6 ck2b_3 ck2_3 w3_6 vddb 0 latch
xr3_7 iw7 ck2b_3 ck2_3 w3_7 vddb 0 latch
.ic v(xs0.xd4.sp)=0 v(xs0.xd4.sn)={vdd} v(xs0.xd4.m)={vdd} v(xs0.xd4.mi)=0
.ic v(xs0.xd2.sp)=0 v(xs0.xd2.sn)={vdd} v(xs0.xd2.m)={vdd} v(xs0.xd2.mi)=0
.ic v(xs1.xd4.sp)={vdd} v(xs1.xd4.sn)=0 v(xs1.xd4.m)=0 v(xs1.xd4.mi)={vdd}
.ic v(xs1.xd2.sp)=0 v(xs1.xd2.sn)={vdd} v(xs1.xd2.m)={vdd} v(xs1.xd2.mi)=0
.ic v(xs2.xd4.sp)=0 v(xs2.xd4.sn)={vdd} v(xs2.xd4.m)={vdd} v(xs2.xd4.mi)=0
.ic v(xs2.xd2.sp)={vdd} v(xs2.xd2.sn)=0 v(xs2.xd2.m)=0 v(xs2.xd2.mi)={vdd}
.ic v(xs3.xd4.sp)={vdd} v(xs3.xd4.sn)=0 v(xs3.xd4.m)=0 v(xs3.xd4.mi)={vdd}
.ic v(xs3.xd2.sp)={vdd} v(xs3.xd2.sn)=0 v(xs3.xd2.m)=0 v(xs3.xd2.mi)={vdd}

.control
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
linearize v(ck2_0) v(dout0) v(doutb0) v(w0_0) v(w0_1) v(w0_2) v(w0_3) v(w0_4) v(w0_5) v(w0_6) v(w0_7) v(ck2_1) v(dout1) v(doutb1) v(w1_0) v(w1_1) v(w1_2) v(w1_3) v(w1_4) v(w1_5) v(w1_6) v(w1_7) v(ck2_2) v(dout2) v(doutb2) v(w2_0) v(w2_1) v(w2_2) v(w2_3) v(w2_4) v(w2_5) v(w2_6) v(w2_7) v(ck2_3) v(dout3) v(doutb3) v(w3_0) v(w3_1) v(w3_2) v(w3_3) v(w3_4) v(w3_5) v(w3_6) v(w3_7)
let vh = $vhs
let dt = time[1] - time[0]
* For each copy: ck2 is read 115 ps after each rising edge of ck8 (R = 5 ps + m*125 ps);
* a fall of ck2 between two reads marks the capture edge, which follows R by the
* dividers' delay. The word at the ser8 inputs is read 10 ps after R (before
* the capture, while the launch latches hold it), and dout/doutb at the bit
* centres: d_j from R + 2*125 ps + ~12 ps of mux delay, centre R + 295 ps +
* j*62.5 ps. A copy passes if every complete word (at least three) serialises
* right on both outputs.
let nstates = 0
let nchecked = 0

* copy 0
let nwords = 0
let nbad = 0
let ix = floor((120e-12 + 125e-12*2)/dt)
let sprev = (v(ck2_0)[ix] gt vh)
let m = 3
while m lt 15
  let r = 5e-12 + 125e-12*m
  let ix = floor((r + 115e-12)/dt)
  let scur = (v(ck2_0)[ix] gt vh)
  if (sprev gt 0.5) and (scur lt 0.5) and (r gt 0.3e-9)
    let nwords = nwords + 1
    let wi = floor((r + 10e-12)/dt)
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

* copy 1
let nwords = 0
let nbad = 0
let ix = floor((120e-12 + 125e-12*2)/dt)
let sprev = (v(ck2_1)[ix] gt vh)
let m = 3
while m lt 15
  let r = 5e-12 + 125e-12*m
  let ix = floor((r + 115e-12)/dt)
  let scur = (v(ck2_1)[ix] gt vh)
  if (sprev gt 0.5) and (scur lt 0.5) and (r gt 0.3e-9)
    let nwords = nwords + 1
    let wi = floor((r + 10e-12)/dt)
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

* copy 2
let nwords = 0
let nbad = 0
let ix = floor((120e-12 + 125e-12*2)/dt)
let sprev = (v(ck2_2)[ix] gt vh)
let m = 3
while m lt 15
  let r = 5e-12 + 125e-12*m
  let ix = floor((r + 115e-12)/dt)
  let scur = (v(ck2_2)[ix] gt vh)
  if (sprev gt 0.5) and (scur lt 0.5) and (r gt 0.3e-9)
    let nwords = nwords + 1
    let wi = floor((r + 10e-12)/dt)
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

* copy 3
let nwords = 0
let nbad = 0
let ix = floor((120e-12 + 125e-12*2)/dt)
let sprev = (v(ck2_3)[ix] gt vh)
let m = 3
while m lt 15
  let r = 5e-12 + 125e-12*m
  let ix = floor((r + 115e-12)/dt)
  let scur = (v(ck2_3)[ix] gt vh)
  if (sprev gt 0.5) and (scur lt 0.5) and (r gt 0.3e-9)
    let nwords = nwords + 1
    let wi = floor((r + 10e-12)/dt)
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
echo KD_DONE
.endc
.end
