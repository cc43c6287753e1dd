.subckt efir_xs a ab s sb z vdd vss
* sign of a tap on one half-rate input of its mux: z = a while s = 1, z = not a while s = 0
Nt0n z sb ab vss nmos_lvt nfin=1 l=20n       ; 1 fin: passes not a while s = 0; z drives 7 mux2 input fins, settles in a few ps of its 62.5 ps
Nt0p z s ab vdd pmos_lvt nfin=1 l=20n        ; 1 fin: P half of the same gate, full swing
Nt1n z s a vss nmos_lvt nfin=1 l=20n         ; 1 fin: passes a while s = 1
Nt1p z sb a vdd pmos_lvt nfin=1 l=20n        ; 1 fin: P half of the same gate
.ends efir_xs

.subckt efir_dbit z b bb vref vdd vss np=1 nn=1 nha=1 nhb=1 r=10k
* one magnitude bit of a data tap: two equal halves into vref. Bit on (b = 1, bb = 0): both
* halves drive not z (the tap's signed data) through r, 2/r of data into vref. Bit off: each
* half's tri-state inverter is cut off and a holder sets half a at vdd, half b at vss: 2/r to
* the mid-level, and z reaches neither (no data term at code 0). So no code moves the node's
* conductance or its mid-level. The ideal resistor is nine tenths of each half's path.
* half a: tri-state inverter, held at vdd while off
Nape ap bb vdd vdd pmos_lvt nfin={np} l=20n    ; np fins: enable, next to the rail; two in series, about a tenth of the half path
Napz ya z ap vdd pmos_lvt nfin={np} l=20n     ; np fins: data pull-up
Nanz ya z an vss nmos_lvt nfin={nn} l=20n     ; nn fins: data pull-down, two N in series as strong as the two P
Nane an b vss vss nmos_lvt nfin={nn} l=20n   ; nn fins: enable
Nah ya b vdd vdd pmos_lvt nfin={nha} l=20n    ; nha fins: holder, one P as strong as the driving pair
Ra ya vref {r*rscale}                         ; r: sets the bit's weight
* half b: tri-state inverter, held at vss while off
Nbpe bp bb vdd vdd pmos_lvt nfin={np} l=20n
Nbpz yb z bp vdd pmos_lvt nfin={np} l=20n
Nbnz yb z bn vss nmos_lvt nfin={nn} l=20n
Nbne bn b vss vss nmos_lvt nfin={nn} l=20n
Nbh yb bb vss vss nmos_lvt nfin={nhb} l=20n   ; nhb fins: holder, one N as strong as the driving pair
Rb yb vref {r*rscale}                         ; r: as Ra
Cw_ya ya vss {0.15f*cscale}
Cw_ap ap vss {0.15f*cscale}
Cw_an an vss {0.15f*cscale}
Cw_yb yb vss {0.15f*cscale}
Cw_bp bp vss {0.15f*cscale}
Cw_bn bn vss {0.15f*cscale}
.ends efir_dbit

.subckt efir_ebit z b bb vref vdd vss np=1 nn=1 nha=1 nhb=1 r=10k c=1f
* one magnitude bit of an edge tap: the drivers of efir_dbit, each half through r into a
* capacitor c on vref. On, both plates follow the data's edges and kick vref with 2c;
* off, one plate sits at vdd and one at vss, so c stays on the node and nothing moves.
* Driver and r together make (r + driver) x c = 12 ps, the same for every bit, so the kick's
* shape does not depend on the code, only its size.
Nape ap bb vdd vdd pmos_lvt nfin={np} l=20n    ; np fins: enable; with r, the half's 12 ps
Napz ya z ap vdd pmos_lvt nfin={np} l=20n     ; np fins: data pull-up
Nanz ya z an vss nmos_lvt nfin={nn} l=20n     ; nn fins: data pull-down
Nane an b vss vss nmos_lvt nfin={nn} l=20n   ; nn fins: enable
Nah ya b vdd vdd pmos_lvt nfin={nha} l=20n    ; nha fins: holder of the plate while off
Ra ya ka {r*rscale}                           ; r: the rest of the 12 ps
Ca ka vref {c*cscale}                         ; c: the bit's weight
Nbpe bp bb vdd vdd pmos_lvt nfin={np} l=20n
Nbpz yb z bp vdd pmos_lvt nfin={np} l=20n
Nbnz yb z bn vss nmos_lvt nfin={nn} l=20n
Nbne bn b vss vss nmos_lvt nfin={nn} l=20n
Nbh yb bb vss vss nmos_lvt nfin={nhb} l=20n   ; nhb fins: holder of the plate while off
Rb yb kb {r*rscale}                           ; r: as Ra
Cb kb vref {c*cscale}                         ; c: as Ca
Cw_ya ya vss {0.15f*cscale}
Cw_ap ap vss {0.15f*cscale}
Cw_an an vss {0.15f*cscale}
Cw_yb yb vss {0.15f*cscale}
Cw_bp bp vss {0.15f*cscale}
Cw_bn bn vss {0.15f*cscale}
Cw_ka ka vss {0.15f*cscale}
Cw_kb kb vss {0.15f*cscale}
.ends efir_ebit

.subckt efir_inv a y vdd vss
* static inverse of a code bit
Np y a vdd vdd pmos_lvt nfin=1 l=20n         ; 1 fin: static level, no speed needed
Nn y a vss vss nmos_lvt nfin=1 l=20n         ; 1 fin: as above
.ends efir_inv

.subckt efir e o ck8 ck8b h1_0 h1_1 h1_2 h1_3 h1_4 h2_0 h2_1 h2_2 h2_3 h2_4
+ h3_0 h3_1 h3_2 h3_3 h3_4 h4_0 h4_1 h4_2 h4_3 h4_4 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3
+ vref vdd vss
* DELAY CHAIN: ser8's final mux shows e (changes at falling ck8) while ck8 = 1, o (changes at
* rising ck8) while ck8 = 0. Latches on alternate phases shift each half-rate stream by one
* UI a latch; tap k's mux shows ak while ck8 = 1 and bk while ck8 = 0: own data k UI late.
* a1 and a3 take the odd stream, b1 and b3 the even one (lags 1 and 3 cross the streams).
xla1 o ck8b ck8 a1 vdd vss latch             ; o one UI on: a1, odd bit n-1 from falling ck8
xlb1 e ck8 ck8b b1 vdd vss latch             ; e held over the next rising edge: b1, even bit n
xla2 b1 ck8b ck8 a2 vdd vss latch            ; a2 = even bit n-1
xlb2 a1 ck8 ck8b b2 vdd vss latch            ; b2 = odd bit n-1
xla3 b2 ck8b ck8 a3 vdd vss latch            ; a3 = odd bit n-2
xlb3 a2 ck8 ck8b b3 vdd vss latch            ; b3 = even bit n-1
xla4 b3 ck8b ck8 a4 vdd vss latch            ; a4 = even bit n-2
xlb4 a3 ck8 ck8b b4 vdd vss latch            ; b4 = odd bit n-2
* inverses of the delayed streams, for the signs
Na1p a1n a1 vdd vdd pmos_lvt nfin=1 l=20n    ; 1 fin: one TG and wire, settles well within its UI
Na1n a1n a1 vss vss nmos_lvt nfin=1 l=20n    ; 1 fin: as above
Nb1p b1n b1 vdd vdd pmos_lvt nfin=1 l=20n
Nb1n b1n b1 vss vss nmos_lvt nfin=1 l=20n
Na2p a2n a2 vdd vdd pmos_lvt nfin=1 l=20n    ; a2 to a4, b2 to b4: as a1 (two TGs for lags 2 and 3)
Na2n a2n a2 vss vss nmos_lvt nfin=1 l=20n
Nb2p b2n b2 vdd vdd pmos_lvt nfin=1 l=20n
Nb2n b2n b2 vss vss nmos_lvt nfin=1 l=20n
Na3p a3n a3 vdd vdd pmos_lvt nfin=1 l=20n
Na3n a3n a3 vss vss nmos_lvt nfin=1 l=20n
Nb3p b3n b3 vdd vdd pmos_lvt nfin=1 l=20n
Nb3n b3n b3 vss vss nmos_lvt nfin=1 l=20n
Na4p a4n a4 vdd vdd pmos_lvt nfin=1 l=20n
Na4n a4n a4 vss vss nmos_lvt nfin=1 l=20n
Nb4p b4n b4 vdd vdd pmos_lvt nfin=1 l=20n
Nb4n b4n b4 vss vss nmos_lvt nfin=1 l=20n
* SIGNS AND TAP MUXES: each tap's mux gives z = not x, x = lagged data xor sign; the sign is
* applied to the half-rate inputs, where it has a whole UI to settle, never at the mux
xsh1 h1_4 h1s vdd vss efir_inv
xsh2 h2_4 h2s vdd vss efir_inv
xsh3 h3_4 h3s vdd vss efir_inv
xsh4 h4_4 h4s vdd vss efir_inv
xsg2 g2_3 g2s vdd vss efir_inv
xsg3 g3_3 g3s vdd vss efir_inv
xh1a a1 a1n h1_4 h1s h1a vdd vss efir_xs
xh1b b1 b1n h1_4 h1s h1b vdd vss efir_xs
xh1m h1a h1b ck8 ck8b z1 vdd vss mux2
xh1m2 h1a h1b ck8 ck8b z1 vdd vss mux2        ; a second copy on z1: h1's slices carry 154 gate fins, 77 a mux as h2's 92 before
xh2a a2 a2n h2_4 h2s h2a vdd vss efir_xs
xh2b b2 b2n h2_4 h2s h2b vdd vss efir_xs
xh2m h2a h2b ck8 ck8b z2 vdd vss mux2
xh2m2 h2a h2b ck8 ck8b z2 vdd vss mux2        ; as xh1m2: 138 gate fins on z2, 69 a mux
xh3a a3 a3n h3_4 h3s h3a vdd vss efir_xs
xh3b b3 b3n h3_4 h3s h3b vdd vss efir_xs
xh3m h3a h3b ck8 ck8b z3 vdd vss mux2
xh4a a4 a4n h4_4 h4s h4a vdd vss efir_xs
xh4b b4 b4n h4_4 h4s h4b vdd vss efir_xs
xh4m h4a h4b ck8 ck8b z4 vdd vss mux2
xg2a a2 a2n g2_3 g2s g2a vdd vss efir_xs
xg2b b2 b2n g2_3 g2s g2b vdd vss efir_xs
xg2m g2a g2b ck8 ck8b zg2 vdd vss mux2
xg3a a3 a3n g3_3 g3s g3a vdd vss efir_xs
xg3b b3 b3n g3_3 g3s g3b vdd vss efir_xs
xg3m g3a g3b ck8 ck8b zg3 vdd vss mux2
* code bit inverses
xih10 h1_0 h1n0 vdd vss efir_inv
xih11 h1_1 h1n1 vdd vss efir_inv
xih12 h1_2 h1n2 vdd vss efir_inv
xih13 h1_3 h1n3 vdd vss efir_inv
xih20 h2_0 h2n0 vdd vss efir_inv
xih21 h2_1 h2n1 vdd vss efir_inv
xih22 h2_2 h2n2 vdd vss efir_inv
xih23 h2_3 h2n3 vdd vss efir_inv
xih30 h3_0 h3n0 vdd vss efir_inv
xih31 h3_1 h3n1 vdd vss efir_inv
xih32 h3_2 h3n2 vdd vss efir_inv
xih33 h3_3 h3n3 vdd vss efir_inv
xih40 h4_0 h4n0 vdd vss efir_inv
xih41 h4_1 h4n1 vdd vss efir_inv
xih42 h4_2 h4n2 vdd vss efir_inv
xih43 h4_3 h4n3 vdd vss efir_inv
xig20 g2_0 g2n0 vdd vss efir_inv
xig21 g2_1 g2n1 vdd vss efir_inv
xig22 g2_2 g2n2 vdd vss efir_inv
xig30 g3_0 g3n0 vdd vss efir_inv
xig31 g3_1 g3n1 vdd vss efir_inv
xig32 g3_2 g3n2 vdd vss efir_inv
* DATA TAPS: a binary slice into vref each. Full scale (code 15, half the change of vref,
* 117 ohm at vref at DC with the taps): h1 26 mV, h2 23, h3 10.5, h4 7.5 (the last two 10.9 and
* 7.8 measured at tt), so steps of 1.7, 1.5, 0.7 and 0.5 mV. Lag 2 takes the far-pad reflection
* (-16.9 mV at tt; 16 to 17 mV at ss, where the taps are 0.86 of tt) with two codes to spare at
* ss; lag 3 its +11.8 (+5.9 as a half), lag 4 its +3.4. Lag 1 takes what the replica's edge
* leaves: ee, h1 and ec trade off along a shallow valley of the residual, and at ss the model's
* search ends near ee 6 to 7 with h1 at about -19 mV (x1) and -11 mV with the wires doubled, so
* its full scale is 2.4 times the first lane's (22.4 mV at ss, -19 mV near code -12). Worst
* quantisation of the four, (1.7 + 1.5 + 0.7 + 0.5)/2 = 2.2 mV. A half is 2 / (2^i unit
* conductance); the unit is full scale / 15: h1 24.4 kohm, h2 27.3, h3 58.5, h4 81.9 kohm.
* The driver is about a tenth of each half's path (fins as the half's conductance), so the
* corner spread of every weight is the same.
xh1b0 z1 h1_0 h1n0 vref vdd vss efir_dbit np=3 nn=2 nha=2 nhb=1 r=44.15k    ; half 48.75 kohm (driver ~4.6 kohm)
xh1b1 z1 h1_1 h1n1 vref vdd vss efir_dbit np=6 nn=4 nha=3 nhb=2 r=21.98k    ; half 24.38 kohm (~2.4 kohm)
xh1b2 z1 h1_2 h1n2 vref vdd vss efir_dbit np=12 nn=9 nha=6 nhb=4 r=10.98k   ; half 12.19 kohm (~1.2 kohm)
xh1b3 z1 h1_3 h1n3 vref vdd vss efir_dbit np=24 nn=17 nha=12 nhb=9 r=5.49k  ; half 6.09 kohm (~0.6 kohm)
xh2b0 z2 h2_0 h2n0 vref vdd vss efir_dbit np=3 nn=2 nha=2 nhb=1 r=50k       ; half 54.6 kohm (~4.6 kohm)
xh2b1 z2 h2_1 h2n1 vref vdd vss efir_dbit np=5 nn=4 nha=3 nhb=2 r=24.53k    ; half 27.3 kohm (~2.8 kohm)
xh2b2 z2 h2_2 h2n2 vref vdd vss efir_dbit np=11 nn=8 nha=6 nhb=4 r=12.33k   ; half 13.65 kohm (~1.3 kohm)
xh2b3 z2 h2_3 h2n3 vref vdd vss efir_dbit np=21 nn=15 nha=11 nhb=8 r=6.135k ; half 6.83 kohm (~0.7 kohm)
xh3b0 z3 h3_0 h3n0 vref vdd vss efir_dbit np=1 nn=1 nha=1 nhb=1 r=104.5k  ; half 117 kohm (~12.5 kohm)
xh3b1 z3 h3_1 h3n1 vref vdd vss efir_dbit np=2 nn=2 nha=1 nhb=1 r=52.25k  ; half 58.5 kohm
xh3b2 z3 h3_2 h3n2 vref vdd vss efir_dbit np=5 nn=4 nha=2 nhb=2 r=26.48k  ; half 29.25 kohm
xh3b3 z3 h3_3 h3n3 vref vdd vss efir_dbit np=10 nn=7 nha=5 nhb=4 r=13.15k ; half 14.6 kohm
xh4b0 z4 h4_0 h4n0 vref vdd vss efir_dbit np=1 nn=1 nha=1 nhb=1 r=151.3k  ; half 163.8 kohm
xh4b1 z4 h4_1 h4n1 vref vdd vss efir_dbit np=2 nn=1 nha=1 nhb=1 r=73k     ; half 81.9 kohm
xh4b2 z4 h4_2 h4n2 vref vdd vss efir_dbit np=4 nn=3 nha=2 nhb=1 r=37.38k  ; half 40.95 kohm
xh4b3 z4 h4_3 h4n3 vref vdd vss efir_dbit np=7 nn=5 nha=4 nhb=3 r=18.39k  ; half 20.5 kohm
* EDGE TAPS: a binary capacitor pair per bit on the lagged data, 12 ps per half (the "weak
* inverter": 1 kohm on the 12 fF of lag 2 at full scale, the driver four tenths of it). Lag 2
* full scale 12 fF (1.71 fF a step), lag 3 2 fF (0.29 fF a step): at full scale the lag-2
* kick peaks at about 30 mV, near twice the far pad's reflection of an own edge (about
* 17 mV), so mid codes cancel it in steps of about 4 mV of peak.
xg2b0 zg2 g2_0 g2n0 vref vdd vss efir_ebit np=3 nn=2 nha=1 nhb=1 r=8.95k c=0.857f   ; 14 kohm x 0.857 fF
xg2b1 zg2 g2_1 g2n1 vref vdd vss efir_ebit np=5 nn=4 nha=3 nhb=2 r=4.235k c=1.714f  ; 7 kohm x 1.714 fF
xg2b2 zg2 g2_2 g2n2 vref vdd vss efir_ebit np=10 nn=8 nha=5 nhb=4 r=2.118k c=3.43f  ; 3.5 kohm x 3.43 fF
xg3b0 zg3 g3_0 g3n0 vref vdd vss efir_ebit np=1 nn=1 nha=1 nhb=1 r=71.5k c=0.143f   ; 84 kohm x 0.143 fF
xg3b1 zg3 g3_1 g3n1 vref vdd vss efir_ebit np=1 nn=1 nha=1 nhb=1 r=29.5k c=0.286f   ; 42 kohm x 0.286 fF
xg3b2 zg3 g3_2 g3n2 vref vdd vss efir_ebit np=2 nn=1 nha=1 nhb=1 r=12.1k c=0.571f   ; 21 kohm x 0.571 fF
* wire loads of the local nets
Cw_a1 a1 vss {0.15f*cscale}
Cw_a2 a2 vss {0.15f*cscale}
Cw_a3 a3 vss {0.15f*cscale}
Cw_a4 a4 vss {0.15f*cscale}
Cw_b1 b1 vss {0.15f*cscale}
Cw_b2 b2 vss {0.15f*cscale}
Cw_b3 b3 vss {0.15f*cscale}
Cw_b4 b4 vss {0.15f*cscale}
Cw_a1n a1n vss {0.15f*cscale}
Cw_a2n a2n vss {0.15f*cscale}
Cw_a3n a3n vss {0.15f*cscale}
Cw_a4n a4n vss {0.15f*cscale}
Cw_b1n b1n vss {0.15f*cscale}
Cw_b2n b2n vss {0.15f*cscale}
Cw_b3n b3n vss {0.15f*cscale}
Cw_b4n b4n vss {0.15f*cscale}
Cw_h1a h1a vss {0.15f*cscale}
Cw_h1b h1b vss {0.15f*cscale}
Cw_h2a h2a vss {0.15f*cscale}
Cw_h2b h2b vss {0.15f*cscale}
Cw_h3a h3a vss {0.15f*cscale}
Cw_h3b h3b vss {0.15f*cscale}
Cw_h4a h4a vss {0.15f*cscale}
Cw_h4b h4b vss {0.15f*cscale}
Cw_g2a g2a vss {0.15f*cscale}
Cw_g2b g2b vss {0.15f*cscale}
Cw_g3a g3a vss {0.15f*cscale}
Cw_g3b g3b vss {0.15f*cscale}
Cw_z1 z1 vss {0.15f*cscale}
Cw_z2 z2 vss {0.15f*cscale}
Cw_z3 z3 vss {0.15f*cscale}
Cw_z4 z4 vss {0.15f*cscale}
Cw_zg2 zg2 vss {0.15f*cscale}
Cw_zg3 zg3 vss {0.15f*cscale}
Cw_h1s h1s vss {0.15f*cscale}
Cw_h2s h2s vss {0.15f*cscale}
Cw_h3s h3s vss {0.15f*cscale}
Cw_h4s h4s vss {0.15f*cscale}
Cw_g2s g2s vss {0.15f*cscale}
Cw_g3s g3s vss {0.15f*cscale}
Cw_h1n0 h1n0 vss {0.15f*cscale}
Cw_h1n1 h1n1 vss {0.15f*cscale}
Cw_h1n2 h1n2 vss {0.15f*cscale}
Cw_h1n3 h1n3 vss {0.15f*cscale}
Cw_h2n0 h2n0 vss {0.15f*cscale}
Cw_h2n1 h2n1 vss {0.15f*cscale}
Cw_h2n2 h2n2 vss {0.15f*cscale}
Cw_h2n3 h2n3 vss {0.15f*cscale}
Cw_h3n0 h3n0 vss {0.15f*cscale}
Cw_h3n1 h3n1 vss {0.15f*cscale}
Cw_h3n2 h3n2 vss {0.15f*cscale}
Cw_h3n3 h3n3 vss {0.15f*cscale}
Cw_h4n0 h4n0 vss {0.15f*cscale}
Cw_h4n1 h4n1 vss {0.15f*cscale}
Cw_h4n2 h4n2 vss {0.15f*cscale}
Cw_h4n3 h4n3 vss {0.15f*cscale}
Cw_g2n0 g2n0 vss {0.15f*cscale}
Cw_g2n1 g2n1 vss {0.15f*cscale}
Cw_g2n2 g2n2 vss {0.15f*cscale}
Cw_g3n0 g3n0 vss {0.15f*cscale}
Cw_g3n1 g3n1 vss {0.15f*cscale}
Cw_g3n2 g3n2 vss {0.15f*cscale}
.ends efir
