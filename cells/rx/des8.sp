.subckt des8 q0 q1 ck ckb ck4 ck2 d0 d1 d2 d3 d4 d5 d6 d7 vdd vss
* stage 1's clocks: ck4 through two inverters (c4d), and its complement c4b
Nk4ip c4i ck4 vdd vdd pmos_lvt nfin=1 l=20n    ; 1 fin: a light load on the divider, and slow on purpose: stage 1 closes ~16 ps later at ss, for q1's setup
Nk4in c4i ck4 vss vss nmos_lvt nfin=1 l=20n    ; 1 fin: as above
Nk4dp c4d c4i vdd vdd pmos_lvt nfin=4 l=20n    ; 4 fins: 10 latches and c4b's inverter (~2.2 fF of gates)
Nk4dn c4d c4i vss vss nmos_lvt nfin=4 l=20n    ; 4 fins: as above
Nc4p c4b c4d vdd vdd pmos_lvt nfin=4 l=20n     ; 4 fins: 10 latches (~1.8 fF of gates) with ~8 ps lag behind c4d
Nc4n c4b c4d vss vss nmos_lvt nfin=4 l=20n     ; 4 fins: as above
Nc2p c2b ck2 vdd vdd pmos_lvt nfin=4 l=20n     ; 4 fins: 20 latches at 2 GHz, edge ~15 ps is ample
Nc2n c2b ck2 vss vss nmos_lvt nfin=4 l=20n     ; 4 fins: as above
* q1 goes straight into its two stage-1 latches (0.5 fF of gates on the slicer)
* q0 retimed on ck: sa0 decides on ck's rise and holds q0 until its next decision
xret q0 ckb ck q0r vdd vss latch   ; open while ck is low, shut by ck's rise: passes q0 (settled 18-59 ps after that rise) at ck's fall, holds it until the next fall; the common latch: 4 fins on sa0's output as the old delay's first stage, 3 fins on each of ck and ckb
* stage 1 (c4d): a = q0r, b = q1; R: taken on the rising edge, F: on the falling edge
xlar1 q0r c4b c4d ar1 vdd vss latch   ; closes on the rising edge of c4d
xlar2 ar1 c4d c4b ar2 vdd vss latch
xlar3 ar2 c4b c4d ar vdd vss latch     ; moves the result to the falling edge
xlaf1 q0r c4d c4b af1 vdd vss latch   ; closes on the falling edge of c4d
xlaf2 af1 c4b c4d af vdd vss latch
xlbr1 q1 c4b c4d br1 vdd vss latch   ; closes on the rising edge of c4d
xlbr2 br1 c4d c4b br2 vdd vss latch
xlbr3 br2 c4b c4d br vdd vss latch     ; moves the result to the falling edge
xlbf1 q1 c4d c4b bf1 vdd vss latch   ; closes on the falling edge of c4d
xlbf2 bf1 c4b c4d bf vdd vss latch
* stage 2 (ck2): streams ar af br bf; F: taken on the falling edge of ck2, R: on the rising edge
xlarf1 ar ck2 c2b arf1 vdd vss latch   ; closes on the falling edge of ck2
xlarf2 arf1 c2b ck2 arf2 vdd vss latch
xlarf3 arf2 ck2 c2b d0 vdd vss latch   ; to the rising edge of ck2
xlarr1 ar c2b ck2 arr1 vdd vss latch   ; closes on the rising edge of ck2
xlarr2 arr1 ck2 c2b d4 vdd vss latch
xlbrf1 br ck2 c2b brf1 vdd vss latch   ; closes on the falling edge of ck2
xlbrf2 brf1 c2b ck2 brf2 vdd vss latch
xlbrf3 brf2 ck2 c2b d1 vdd vss latch   ; to the rising edge of ck2
xlbrr1 br c2b ck2 brr1 vdd vss latch   ; closes on the rising edge of ck2
xlbrr2 brr1 ck2 c2b d5 vdd vss latch
xlaff1 af ck2 c2b aff1 vdd vss latch   ; closes on the falling edge of ck2
xlaff2 aff1 c2b ck2 aff2 vdd vss latch
xlaff3 aff2 ck2 c2b d2 vdd vss latch   ; to the rising edge of ck2
xlafr1 af c2b ck2 afr1 vdd vss latch   ; closes on the rising edge of ck2
xlafr2 afr1 ck2 c2b d6 vdd vss latch
xlbff1 bf ck2 c2b bff1 vdd vss latch   ; closes on the falling edge of ck2
xlbff2 bff1 c2b ck2 bff2 vdd vss latch
xlbff3 bff2 ck2 c2b d3 vdd vss latch   ; to the rising edge of ck2
xlbfr1 bf c2b ck2 bfr1 vdd vss latch   ; closes on the rising edge of ck2
xlbfr2 bfr1 ck2 c2b d7 vdd vss latch
* wire loads of the local nets
Cw_c4i c4i vss {0.15f*cscale}
Cw_c4d c4d vss {0.15f*cscale}
Cw_c4b c4b vss {0.15f*cscale}
Cw_c2b c2b vss {0.15f*cscale}
Cw_q0r q0r vss {0.15f*cscale}
Cw_ar1 ar1 vss {0.15f*cscale}
Cw_ar2 ar2 vss {0.15f*cscale}
Cw_ar ar vss {0.15f*cscale}
Cw_af1 af1 vss {0.15f*cscale}
Cw_af af vss {0.15f*cscale}
Cw_br1 br1 vss {0.15f*cscale}
Cw_br2 br2 vss {0.15f*cscale}
Cw_br br vss {0.15f*cscale}
Cw_bf1 bf1 vss {0.15f*cscale}
Cw_bf bf vss {0.15f*cscale}
Cw_arf1 arf1 vss {0.15f*cscale}
Cw_arf2 arf2 vss {0.15f*cscale}
Cw_arr1 arr1 vss {0.15f*cscale}
Cw_brf1 brf1 vss {0.15f*cscale}
Cw_brf2 brf2 vss {0.15f*cscale}
Cw_brr1 brr1 vss {0.15f*cscale}
Cw_aff1 aff1 vss {0.15f*cscale}
Cw_aff2 aff2 vss {0.15f*cscale}
Cw_afr1 afr1 vss {0.15f*cscale}
Cw_bff1 bff1 vss {0.15f*cscale}
Cw_bff2 bff2 vss {0.15f*cscale}
Cw_bfr1 bfr1 vss {0.15f*cscale}
.ends des8
