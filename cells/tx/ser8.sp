* ser8: 8:1 latch-mux serialiser (the architecture, §3 Blocks): 8:4 at 2 GHz,
* 4:2 at 4 GHz, final 2:1 at 8 GHz on both edges of ck8 (16 Gb/s, half rate).
* d0 is sent first, d7 last. dout/doutb are complementary full-swing outputs
* for the pre-driver (din/dinb); ck2 is the 2 GHz word clock for the gearbox.
*
* Clocks: xd4 divides ck8 by 2 (c4, c4b: edges just after each ck8 rising
* edge); xd2 divides c4 by 2 (c2, c2b: edges just after each c4 rising edge).
* ck2 is c2 through a two-inverter buffer (Nbk1, Nbk2) that keeps the gearbox
* load off the divider.
*
* Each 2:1 stage: earlier bit A -> one latch, later bit B -> two latches
* (flip-flop), then mux2. Both bits are taken at one capture edge, A is shown
* for the first half period after it, B for the second.
*   stage 1, 8:4 (c2): pairs (d0,d4) (d2,d6) (d1,d5) (d3,d7) -> p q r s,
*     capture on the falling edge of c2; p shows d0 while c2=0, d4 while c2=1.
*   stage 2, 4:2 (c4): (p,q) -> e (even bits d0 d2 d4 d6), (r,s) -> o (odd
*     bits), capture on the falling edge of c4, half a c4 period after p..s
*     change (their stable window is centred on it).
*   stage 3, 2:1 (ck8): (e,o) -> dout, capture on the rising edge of ck8, which
*     comes ~95 ps after e/o change (setup) and ~30 ps before they change
*     again (hold); dout shows e while ck8=1 and o while ck8=0. doutb is a
*     second mux fed with the inverted latch outputs, switched by the same
*     clock edges, so dout and doutb cross together.
*
* Word timing (tt, measured on this cell with 8 GHz ideal clocks):
*   d0..d7 are captured at the falling edge of ck2: the aperture is 30-40 ps
*   before the falling edge of the ck2 port (c2, unbuffered, falls ~15 ps
*   earlier). d0..d7 may change from 10 ps after a falling edge of ck2 until
*   80 ps before the next one (at least 20 ps of guard each side); a word
*   launched on the rising edge of ck2 is in the middle of this window.
*   Latency: the falling edge of ck2 follows a rising edge of ck8 (call it R0)
*   by ~56 ps (two dividers and the buffer). d0 leaves dout at the rising edge
*   of ck8 two ck8 periods after R0 (plus ~12 ps of mux2 delay), then d1..d7
*   on the next seven edges of ck8 (both edges): d0 starts ~206 ps, 1.65 ck8
*   periods, after the falling edge of ck2 at which it was captured.
*
* Start state (the design review, DR-8): the state of the two dividers is
* set by xd4.sp and xd2.sp (with xd4.m, xd2.m the master; xd4.sn, xd4.mi etc.
* their complements), reached for .ic as v(<inst>.xd4.sp) etc. Any values
* settle into the toggle cycle, and each of the four phases of ck2 against
* ck8 serialises the same way relative to ck2 (ser8 block deck).
.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b dout doutb ck2 vdd vss
* dividers
xd4 ck8 ck8b c4 c4b vdd vss div2
xd2 c4 c4b c2 c2b vdd vss div2
* word clock out: two inverters keep the gearbox load off c2
Nbk1p ck2i c2 vdd vdd pmos_lvt nfin=2 l=20n   ; 2 fins: small load on c2, drives the 4-fin stage
Nbk1n ck2i c2 vss vss nmos_lvt nfin=2 l=20n   ; 2 fins: as above
Nbk2p ck2 ck2i vdd vdd pmos_lvt nfin=4 l=20n  ; 4 fins: ~10 ps edge into a few fF of gearbox clock and wire
Nbk2n ck2 ck2i vss vss nmos_lvt nfin=4 l=20n  ; 4 fins: as above
* stage 1, 8:4 at 2 GHz, capture on the falling edge of c2
xlpa d0 c2 c2b pa vdd vss latch
xlpb1 d4 c2 c2b pb1 vdd vss latch
xlpb2 pb1 c2b c2 pb vdd vss latch
xmp pa pb c2b c2 p vdd vss mux2
xlqa d2 c2 c2b qa vdd vss latch
xlqb1 d6 c2 c2b qb1 vdd vss latch
xlqb2 qb1 c2b c2 qb vdd vss latch
xmq qa qb c2b c2 q vdd vss mux2
xlra d1 c2 c2b ra vdd vss latch
xlrb1 d5 c2 c2b rb1 vdd vss latch
xlrb2 rb1 c2b c2 rb vdd vss latch
xmr ra rb c2b c2 r vdd vss mux2
xlsa d3 c2 c2b sa vdd vss latch
xlsb1 d7 c2 c2b sb1 vdd vss latch
xlsb2 sb1 c2b c2 sb vdd vss latch
xms sa sb c2b c2 s vdd vss mux2
* stage 2, 4:2 at 4 GHz, capture on the falling edge of c4
xlea p c4 c4b ea vdd vss latch
xleb1 q c4 c4b eb1 vdd vss latch
xleb2 eb1 c4b c4 eb vdd vss latch
xme ea eb c4b c4 e vdd vss mux2
xloa r c4 c4b oa vdd vss latch
xlob1 s c4 c4b ob1 vdd vss latch
xlob2 ob1 c4b c4 ob vdd vss latch
xmo oa ob c4b c4 o vdd vss mux2
* stage 3, 2:1 at 8 GHz, capture on the rising edge of ck8
xlfa e ck8b ck8 fa vdd vss latch
xlfb1 o ck8b ck8 fb1 vdd vss latch
xlfb2 fb1 ck8 ck8b fb vdd vss latch
xmout fa fb ck8 ck8b dout vdd vss mux2
* complement path: inverted latch outputs into a second mux on the same clock
Nfap fan fa vdd vdd pmos_lvt nfin=2 l=20n    ; 2 fins: settles long before its phase, small load on fa
Nfan fan fa vss vss nmos_lvt nfin=2 l=20n    ; 2 fins: as above
Nfbp fbn fb vdd vdd pmos_lvt nfin=2 l=20n    ; 2 fins: as above, for fb
Nfbn fbn fb vss vss nmos_lvt nfin=2 l=20n    ; 2 fins: as above
xmoutb fan fbn ck8 ck8b doutb vdd vss mux2
* wire loads of the local nets
Cw_c4 c4 vss {0.15f*cscale}
Cw_c4b c4b vss {0.15f*cscale}
Cw_c2 c2 vss {0.15f*cscale}
Cw_c2b c2b vss {0.15f*cscale}
Cw_ck2i ck2i vss {0.15f*cscale}
Cw_pa pa vss {0.15f*cscale}
Cw_pb1 pb1 vss {0.15f*cscale}
Cw_pb pb vss {0.15f*cscale}
Cw_p p vss {0.15f*cscale}
Cw_qa qa vss {0.15f*cscale}
Cw_qb1 qb1 vss {0.15f*cscale}
Cw_qb qb vss {0.15f*cscale}
Cw_q q vss {0.15f*cscale}
Cw_ra ra vss {0.15f*cscale}
Cw_rb1 rb1 vss {0.15f*cscale}
Cw_rb rb vss {0.15f*cscale}
Cw_r r vss {0.15f*cscale}
Cw_sa sa vss {0.15f*cscale}
Cw_sb1 sb1 vss {0.15f*cscale}
Cw_sb sb vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_ea ea vss {0.15f*cscale}
Cw_eb1 eb1 vss {0.15f*cscale}
Cw_eb eb vss {0.15f*cscale}
Cw_e e vss {0.15f*cscale}
Cw_oa oa vss {0.15f*cscale}
Cw_ob1 ob1 vss {0.15f*cscale}
Cw_ob ob vss {0.15f*cscale}
Cw_o o vss {0.15f*cscale}
Cw_fa fa vss {0.15f*cscale}
Cw_fb1 fb1 vss {0.15f*cscale}
Cw_fb fb vss {0.15f*cscale}
Cw_fan fan vss {0.15f*cscale}
Cw_fbn fbn vss {0.15f*cscale}
.ends ser8
