* kapok-duplex: behavioural models of the lane's blocks (bench models, not cells).
* Same subcircuit names and ports as the transistor cells of the architecture,
* §3 Blocks, so that cells/lane.sp runs on either. B-sources, switches, RC edges
* and ideal lines for delays; no XSPICE element. Used to close the lane's bench
* before the transistor cells were in, and kept for bench debugging
* (python3 bench/lane.py lane --behav).
.model kd_sw sw vt=0 vh=0 ron=50 roff=1e10

* latch: transparent while ck is high (d -> q), holds while low
.subckt latch d ck ckb q vdd vss
S1 d n ck ckb kd_sw
Cn n vss 1f
Bq q vss V = v(n,vss)
.ends latch

* mux2: y = a while s is high, b while low; 5 ps output time constant
.subckt mux2 a b s sb y vdd vss
B1 n vss V = v(s,sb) > 0 ? v(a,vss) : v(b,vss)
R1 n y 100
C1 y vss 50f
.ends mux2

* div2: master-slave toggle, rising edge of ck; the slave's level is squared
* up (a threshold a little under mid-level) so that no start state sticks
.subckt div2 ck ckb q qb vdd vss
S1 qb m ckb ck kd_sw
Cm m vss 1f
Bm mb vss V = v(m,vss)
S2 mb s ck ckb kd_sw
Cs s vss 1f
Bq nq vss V = 0.5*v(vdd,vss)*(1+tanh(40*(v(s,vss)-0.45*v(vdd,vss))))
Rq nq q 100
Cq q vss 20f
Bqb qb vss V = v(vdd,vss) - v(q,vss)
.ends div2

* ser8: words captured on the falling edge of ck2 (a master-slave pair per bit),
* as in the transistor ser8, sent d0 first; the bit index is read from the
* divider states (ck2, ck4, ck8): d0 goes out while ck2 = 0, ck4 = 1, ck8 = 1.
.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b dout doutb ck2 vdd vss
xd4 ck8 ck8b ck4 ck4b vdd vss div2
xd2 ck4 ck4b ck2 ck2b vdd vss div2
S00 d0 m0 ck2 ck2b kd_sw
S01 d1 m1 ck2 ck2b kd_sw
S02 d2 m2 ck2 ck2b kd_sw
S03 d3 m3 ck2 ck2b kd_sw
S04 d4 m4 ck2 ck2b kd_sw
S05 d5 m5 ck2 ck2b kd_sw
S06 d6 m6 ck2 ck2b kd_sw
S07 d7 m7 ck2 ck2b kd_sw
C00 m0 vss 1f
C01 m1 vss 1f
C02 m2 vss 1f
C03 m3 vss 1f
C04 m4 vss 1f
C05 m5 vss 1f
C06 m6 vss 1f
C07 m7 vss 1f
Bm0 mb0 vss V = v(m0,vss)
S10 mb0 h0 ck2b ck2 kd_sw
Bm1 mb1 vss V = v(m1,vss)
S11 mb1 h1 ck2b ck2 kd_sw
Bm2 mb2 vss V = v(m2,vss)
S12 mb2 h2 ck2b ck2 kd_sw
Bm3 mb3 vss V = v(m3,vss)
S13 mb3 h3 ck2b ck2 kd_sw
Bm4 mb4 vss V = v(m4,vss)
S14 mb4 h4 ck2b ck2 kd_sw
Bm5 mb5 vss V = v(m5,vss)
S15 mb5 h5 ck2b ck2 kd_sw
Bm6 mb6 vss V = v(m6,vss)
S16 mb6 h6 ck2b ck2 kd_sw
Bm7 mb7 vss V = v(m7,vss)
S17 mb7 h7 ck2b ck2 kd_sw
C10 h0 vss 1f
C11 h1 vss 1f
C12 h2 vss 1f
C13 h3 vss 1f
C14 h4 vss 1f
C15 h5 vss 1f
C16 h6 vss 1f
C17 h7 vss 1f
Bsel n vss V = v(ck2b,ck2) > 0 ?
+ ( v(ck4,ck4b) > 0 ? ( v(ck8,ck8b) > 0 ? v(h0) : v(h1) ) : ( v(ck8,ck8b) > 0 ? v(h2) : v(h3) ) ) :
+ ( v(ck4,ck4b) > 0 ? ( v(ck8,ck8b) > 0 ? v(h4) : v(h5) ) : ( v(ck8,ck8b) > 0 ? v(h6) : v(h7) ) )
R1 n dout 100
C1 dout vss 30f
Bb doutb vss V = v(vdd,vss) - v(dout,vss)
.ends ser8

* predrv: pu = pd = not din; idle forces leg U high (pu low) and leg D low (pd high).
* 11 ps time constant: 24 ps 10-90 % edges at the pad.
.subckt predrv din dinb idle pu pd vdd vss
Bu nu vss V = v(idle,vss) > v(vdd,vss)/2 ? 0 : v(dinb,vss)
Bd nd vss V = v(idle,vss) > v(vdd,vss)/2 ? v(vdd,vss) : v(dinb,vss)
Ru nu pu 100
Cu pu vss 110f
Rd nd pd 100
Cd pd vss 110f
.ends predrv

* drv: two 100 ohm legs, each a linear inverter of its gate net
.subckt drv pu pd pad vdd vss
Bu lu vss V = v(vdd,vss) - v(pu,vss)
Bd ld vss V = v(vdd,vss) - v(pd,vss)
Ru lu pad {100*rscale}
Rd ld pad {100*rscale}
.ends drv

* replica: two 400 ohm legs, a load of R_L = 200 ohm (ec trims it +-20 %) to
* VDD/2, and a node capacitance that makes 100 ohm * C_ref = 25 ohm * C_line;
* ee adds 0 to 7 steps of 0.8 fF
.subckt replica pu pd ec0 ec1 ec2 ec3 ec4 ec5 ee0 ee1 ee2 vref vdd vss
Bu lu vss V = v(vdd,vss) - v(pu,vss)
Bd ld vss V = v(vdd,vss) - v(pd,vss)
Ru lu vref {400*rscale}
Rd ld vref {400*rscale}
Bec ecv vss V = (v(ec0)+2*v(ec1)+4*v(ec2)+8*v(ec3)+16*v(ec4)+32*v(ec5))/v(vdd,vss)
Bl vref vss I = (v(vref,vss) - v(vdd,vss)/2) / (200*(1.2 - 0.4*v(ecv)/63))
Bee eev vss V = (v(ee0)+2*v(ee1)+4*v(ee2))/v(vdd,vss)
Bc vref vss I = 0.8e-15*v(eev)*ddt(v(vref,vss))
Cref vref vss {26f*cscale}
.ends replica

* slicer: tracks inp - inn while ck is low, holds it at the rising edge, and
* moves q during ck high only, with a 20 ps output time constant (about the
* transistor slicer's decision time); trim: 1.4 mV a code about code 32.
.subckt slicer inp inn ck t0 t1 t2 t3 t4 t5 q qb vdd vss
Btr tc vss V = (v(t0)+2*v(t1)+4*v(t2)+8*v(t3)+16*v(t4)+32*v(t5))/v(vdd,vss)
Bd dn vss V = v(inp,inn) + 1.4e-3*(v(tc) - 32)
Bckb ckb vss V = v(vdd,vss) - v(ck,vss)
S1 dn h ckb ck kd_sw
Ch h vss 2f
Bc c vss V = v(h,vss) > 0 ? v(vdd,vss) : 0
S2 c qh ck ckb kd_sw
Cq qh vss 2f
Rq qh q 1k
Cqo q vss 20f
Bqb qb vss V = v(vdd,vss) - v(q,vss)
.ends slicer

* des8: in each state of (ck2, ck4) (one 125 ps period of ck) one slot pair
* tracks q0 and q1 and holds at the state's end, when q0 carries the decision
* made at the state's start and q1 the one made at its middle. The slots pass
* to the outputs during state (ck2=1, ck4=1), so the outputs are steady from its
* end until its next start. In time order the word is d0..d7 (a fixed rotation;
* the gearbox's bit alignment takes it up).
.subckt des8 q0 q1 ck4 ck2 d0 d1 d2 d3 d4 d5 d6 d7 vdd vss
Bw0 wr0 vss V = (v(ck2,vss) > v(vdd,vss)/2 && v(ck4,vss) > v(vdd,vss)/2) ? 1 : 0
Bw1 wr1 vss V = (v(ck2,vss) > v(vdd,vss)/2 && v(ck4,vss) < v(vdd,vss)/2) ? 1 : 0
Bw2 wr2 vss V = (v(ck2,vss) < v(vdd,vss)/2 && v(ck4,vss) > v(vdd,vss)/2) ? 1 : 0
Bw3 wr3 vss V = (v(ck2,vss) < v(vdd,vss)/2 && v(ck4,vss) < v(vdd,vss)/2) ? 1 : 0
Vh hlf vss 0.5
Rw0 wr0 wd0 1k
Cw0 wd0 vss 10f
Bg0 w0 vss V = (v(wr0,vss) > 0.5 && v(wd0,vss) > 0.5) ? 1 : 0
Rw1 wr1 wd1 1k
Cw1 wd1 vss 10f
Bg1 w1 vss V = (v(wr1,vss) > 0.5 && v(wd1,vss) > 0.5) ? 1 : 0
Rw2 wr2 wd2 1k
Cw2 wd2 vss 10f
Bg2 w2 vss V = (v(wr2,vss) > 0.5 && v(wd2,vss) > 0.5) ? 1 : 0
Rw3 wr3 wd3 1k
Cw3 wd3 vss 10f
Bg3 w3 vss V = (v(wr3,vss) > 0.5 && v(wd3,vss) > 0.5) ? 1 : 0
* a state's window opens only once it has lasted 7 ps: ck2 switches just after
* ck4 rises, and the brief states between must not sample or transfer
S0a q0 s0 w1 hlf kd_sw
C0a s0 vss 1f
Bs0 sb0 vss V = v(s0,vss)
S0b sb0 o0 w0 hlf kd_sw
C0b o0 vss 1f
B0 d0 vss V = v(o0,vss)
S1a q1 s1 w1 hlf kd_sw
C1a s1 vss 1f
Bs1 sb1 vss V = v(s1,vss)
S1b sb1 o1 w0 hlf kd_sw
C1b o1 vss 1f
B1 d1 vss V = v(o1,vss)
S2a q0 s2 w2 hlf kd_sw
C2a s2 vss 1f
Bs2 sb2 vss V = v(s2,vss)
S2b sb2 o2 w0 hlf kd_sw
C2b o2 vss 1f
B2 d2 vss V = v(o2,vss)
S3a q1 s3 w2 hlf kd_sw
C3a s3 vss 1f
Bs3 sb3 vss V = v(s3,vss)
S3b sb3 o3 w0 hlf kd_sw
C3b o3 vss 1f
B3 d3 vss V = v(o3,vss)
S4a q0 s4 w3 hlf kd_sw
C4a s4 vss 1f
Bs4 sb4 vss V = v(s4,vss)
S4b sb4 o4 w0 hlf kd_sw
C4b o4 vss 1f
B4 d4 vss V = v(o4,vss)
S5a q1 s5 w3 hlf kd_sw
C5a s5 vss 1f
Bs5 sb5 vss V = v(s5,vss)
S5b sb5 o5 w0 hlf kd_sw
C5b o5 vss 1f
B5 d5 vss V = v(o5,vss)
S6a q0 s6 w0 hlf kd_sw
C6a s6 vss 1f
Bs6 sb6 vss V = v(s6,vss)
S6b sb6 o6 w0 hlf kd_sw
C6b o6 vss 1f
B6 d6 vss V = v(o6,vss)
S7a q1 s7 w0 hlf kd_sw
C7a s7 vss 1f
Bs7 sb7 vss V = v(s7,vss)
S7b sb7 o7 w0 hlf kd_sw
C7b o7 vss 1f
B7 d7 vss V = v(o7,vss)
.ends des8

* clk_rx: the wire against its own RC mid-level (1 ns), 20 mV of hysteresis
* through the output's own low-passed copy, 4 ps output time constant
.subckt clk_rx pad ckout vdd vss
Rm pad mid {10k*rscale}
Cm mid vss {100f*cscale}
Bc n vss V = (v(pad,mid) + 0.02*(v(of,vss)/v(vdd,vss) - 0.5)) > 0 ? v(vdd,vss) : 0
Rf n of 100
Cf of vss 20f
Ro n ckout 100
Co ckout vss 40f
.ends clk_rx

* dly: six binary stages, each an ideal 50 ohm line of 2^k * 1.15 ps or a
* bypass, chosen by c_k; 8 ps fixed delay in front
.subckt dly in out c0 c1 c2 c3 c4 c5 vdd vss
Bi a0 vss V = v(in,vss)
Tf a0 vss f0 vss z0=50 td=8p
Rf f0 vss 50
Bf b0 vss V = 2*v(f0,vss)
Ts0 b0 vss t0 vss z0=50 td=1.15p
Rs0 t0 vss 50
Bs0 b1 vss V = v(c0,vss) > v(vdd,vss)/2 ? 2*v(t0,vss) : v(b0,vss)
Ts1 b1 vss t1 vss z0=50 td=2.3p
Rs1 t1 vss 50
Bs1 b2 vss V = v(c1,vss) > v(vdd,vss)/2 ? 2*v(t1,vss) : v(b1,vss)
Ts2 b2 vss t2 vss z0=50 td=4.6p
Rs2 t2 vss 50
Bs2 b3 vss V = v(c2,vss) > v(vdd,vss)/2 ? 2*v(t2,vss) : v(b2,vss)
Ts3 b3 vss t3 vss z0=50 td=9.2p
Rs3 t3 vss 50
Bs3 b4 vss V = v(c3,vss) > v(vdd,vss)/2 ? 2*v(t3,vss) : v(b3,vss)
Ts4 b4 vss t4 vss z0=50 td=18.4p
Rs4 t4 vss 50
Bs4 b5 vss V = v(c4,vss) > v(vdd,vss)/2 ? 2*v(t4,vss) : v(b4,vss)
Ts5 b5 vss t5 vss z0=50 td=36.8p
Rs5 t5 vss 50
Bs5 b6 vss V = v(c5,vss) > v(vdd,vss)/2 ? 2*v(t5,vss) : v(b5,vss)
Ro b6 out 100
Co out vss 20f
.ends dly

* clk_buf: ck follows in, ckb is its complement, 3 ps time constants
.subckt clk_buf in ck ckb vdd vss
Bp np vss V = v(in,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0
Bn nn vss V = v(in,vss) > v(vdd,vss)/2 ? 0 : v(vdd,vss)
Rp np ck 100
Cp ck vss 30f
Rn nn ckb 100
Cn ckb vss 30f
.ends clk_buf

* clk_tx: the forwarded clock through the same mux2, predrv and drv models as
* the data (a = vdd, b = vss), so clock and data leave edge-aligned
.subckt clk_tx ck ckb pad vdd vss
xm vdd vss ck ckb y vdd vss mux2
xmb vss vdd ck ckb yb vdd vss mux2
Vlo lo vss 0
xp y yb lo pu pd vdd vss predrv
xd pu pd pad vdd vss drv
.ends clk_tx
