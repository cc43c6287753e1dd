* ck8_load: the lane's load on ck8_buf's outputs, bench fixtures (not product).
*
* ck8_lane_load: every gate the lane hangs on ck8 and ck8b, from the cells themselves (the
* lane cell, the architecture's section 3): ser8's first divider, its final latches, final
* mux2 and complement mux2 with their inverters; clk_tx's two input stages and its enable's
* latch and two small inverters on ck8; efir's eight delay-chain latches and eight tap mux2
* copies. 125 gate fins a phase: ser8 33 (div2 10, three latches 9, two mux2 14), clk_tx 12
* (an input stage 7, one fin more on ck8b, a latch 3, two inverters 2), efir 80 (eight
* latches 24, eight mux2 56). The
* data move as in the lane: e and o are half-rate streams, the chain shifts them, and each
* tap mux2 selects two chain nodes of one lag. Outputs carry their lane loads as lumped C.
.subckt ck8_lane_load ck8 ck8b e o vdd vss
* ser8's final stage (cells/tx/ser8.sp, stage 3) and its first divider
xd4 ck8 ck8b c4 c4b vdd vss div2
Cc4 c4 vss {8f*cscale}              ; ser8's stage-2 latches and mux2s on c4 (about 160 gate fins)
Cc4b c4b vss {8f*cscale}            ; as Cc4
xlfa e ck8b ck8 fa vdd vss latch
xlfb1 o ck8b ck8 fb1 vdd vss latch
xlfb2 fb1 ck8 ck8b fb vdd vss latch
xmout fa fb ck8 ck8b dout vdd vss mux2
Nfap fan fa vdd vdd pmos_lvt nfin=2 l=20n
Nfan fan fa vss vss nmos_lvt nfin=2 l=20n
Nfbp fbn fb vdd vdd pmos_lvt nfin=2 l=20n
Nfbn fbn fb vss vss nmos_lvt nfin=2 l=20n
xmoutb fan fbn ck8 ck8b doutb vdd vss mux2
Cdo dout vss {3f*cscale}            ; two predrv inputs and 1 fF of wire
Cdob doutb vss {3f*cscale}          ; as Cdo
Cfa fa vss {1f*cscale}              ; the wire to efir
Cfb fb vss {1f*cscale}              ; as Cfa
* clk_tx's input stages (cells/tx/clk_tx.sp: cd = not ckb, its gate's header left out as static, cdb = not ck)
Ncp cd ck8b vdd vdd pmos_lvt nfin=5 l=20n
Ncn cd ck8b vss vss nmos_lvt nfin=3 l=20n
Ncbp cdb ck8 vdd vdd pmos_lvt nfin=4 l=20n
Ncbn cdb ck8 vss vss nmos_lvt nfin=3 l=20n
Ccd cd vss {3f*cscale}              ; two predrv inputs and 1 fF of wire
Ccdb cdb vss {3f*cscale}            ; as Ccd
* clk_tx's enable on ck8 (cells/tx/clk_tx.sp: Xe7 and the inverters that clock Xe5 and Xe6),
* the enable held high
xce7 vdd ck8b ck8 ce7 vdd vss latch
Nlkp lk ck8b vdd vdd pmos_lvt nfin=1 l=20n
Nlkn lk ck8b vss vss nmos_lvt nfin=1 l=20n
Nlbp lkb ck8 vdd vdd pmos_lvt nfin=1 l=20n
Nlbn lkb ck8 vss vss nmos_lvt nfin=1 l=20n
xce5 vdd lkb lk ce5 vdd vss latch
xce6 ce5 lk lkb ce6 vdd vss latch
* efir's delay chain and tap muxes (cells/rx/efir.sp); the sign gates left out (their
* pass gates only move each mux input's source)
xla1 fb ck8b ck8 a1 vdd vss latch
xlb1 fa ck8 ck8b b1 vdd vss latch
xla2 b1 ck8b ck8 a2 vdd vss latch
xlb2 a1 ck8 ck8b b2 vdd vss latch
xla3 b2 ck8b ck8 a3 vdd vss latch
xlb3 a2 ck8 ck8b b3 vdd vss latch
xla4 b3 ck8b ck8 a4 vdd vss latch
xlb4 a3 ck8 ck8b b4 vdd vss latch
xh1m a1 b1 ck8 ck8b z1 vdd vss mux2
xh1m2 a1 b1 ck8 ck8b z1 vdd vss mux2
xh2m a2 b2 ck8 ck8b z2 vdd vss mux2
xh2m2 a2 b2 ck8 ck8b z2 vdd vss mux2
xh3m a3 b3 ck8 ck8b z3 vdd vss mux2
xh4m a4 b4 ck8 ck8b z4 vdd vss mux2
xg2m a2 b2 ck8 ck8b zg2 vdd vss mux2
xg3m a3 b3 ck8 ck8b zg3 vdd vss mux2
Cz1 z1 vss {7f*cscale}              ; h1's slices: 154 gate fins
Cz2 z2 vss {7f*cscale}              ; h2's: 138
Cz3 z3 vss {3.5f*cscale}            ; one mux's share, as h1 and h2
Cz4 z4 vss {3.5f*cscale}
Czg2 zg2 vss {2f*cscale}            ; the edge taps' smaller slices
Czg3 zg3 vss {2f*cscale}
.ends ck8_lane_load

* ck8_gates: a share of that load as bare gates, for the decks that hold only part of the
* lane's clock load as cells: on each phase, fins gate fins, half nmos and half pmos, and of
* each half with source and drain at the rail that turns it on and half at the other (a
* pass gate's source and drain sit at its data's level, high or low). With fins = 120 in
* place of ck8_lane_load, ck8_buf's delay came within 0.05 ps and its power within 1 % at
* tt, ss and ff (the ck8buf deck, by hand).
.subckt ck8_gates ck8 ck8b vdd vss fins=4
Nan1 vss ck8 vss vss nmos_lvt nfin={fins/4} l=20n
Nan2 vdd ck8 vdd vss nmos_lvt nfin={fins/4} l=20n
Nap1 vdd ck8 vdd vdd pmos_lvt nfin={fins/4} l=20n
Nap2 vss ck8 vss vdd pmos_lvt nfin={fins/4} l=20n
Nbn1 vss ck8b vss vss nmos_lvt nfin={fins/4} l=20n
Nbn2 vdd ck8b vdd vss nmos_lvt nfin={fins/4} l=20n
Nbp1 vdd ck8b vdd vdd pmos_lvt nfin={fins/4} l=20n
Nbp2 vss ck8b vss vdd pmos_lvt nfin={fins/4} l=20n
.ends ck8_gates
