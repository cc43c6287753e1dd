.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b dout doutb ck2 fa fb vdd vss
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
* stage 3, 2:1 at 8 GHz, capture on the rising edge of ck8; fa (changes at falling ck8) and
* fb (at rising ck8), the final mux's inputs, are ports: efir's half-rate streams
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
