.subckt des8 q0 q1 ck4 ck2 d0 d1 d2 d3 d4 d5 d6 d7 vdd vss
* clock complements
Nc4p c4b ck4 vdd vdd pmos_lvt nfin=4 l=20n     ; 4 fins: 10 latches (~1.8 fF of gates) with ~8 ps lag behind ck4
Nc4n c4b ck4 vss vss nmos_lvt nfin=4 l=20n     ; 4 fins: as above
Nc2p c2b ck2 vdd vdd pmos_lvt nfin=4 l=20n     ; 4 fins: 20 latches at 2 GHz, edge ~15 ps is ample
Nc2n c2b ck2 vss vss nmos_lvt nfin=4 l=20n     ; 4 fins: as above
* q1 goes straight into its two stage-1 latches (0.5 fF of gates on the slicer)
* q0: delay, stacked inverters (1-fin devices in series, ~11 ps a stage) and a plain one
Ndl1p1 dl1p q0 vdd vdd pmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element (minimum load on the slicer output)
Ndl1p2 dl1 q0 dl1p vdd pmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl1n2 dl1 q0 dl1n vss nmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl1n1 dl1n q0 vss vss nmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl2p1 dl2p dl1 vdd vdd pmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl2p2 dl2 dl1 dl2p vdd pmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl2n2 dl2 dl1 dl2n vss nmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl2n1 dl2n dl1 vss vss nmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl3p1 dl3p dl2 vdd vdd pmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl3p2 dl3 dl2 dl3p vdd pmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl3n2 dl3 dl2 dl3n vss nmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl3n1 dl3n dl2 vss vss nmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl4p1 dl4p dl3 vdd vdd pmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl4p2 dl4 dl3 dl4p vdd pmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl4n2 dl4 dl3 dl4n vss nmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl4n1 dl4n dl3 vss vss nmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl5p1 dl5p dl4 vdd vdd pmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl5p2 dl5 dl4 dl5p vdd pmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl5n2 dl5 dl4 dl5n vss nmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Ndl5n1 dl5n dl4 vss vss nmos_lvt nfin=1 l=20n   ; 1 fin, stacked: delay element
Nd0bp q0d dl5 vdd vdd pmos_lvt nfin=2 l=20n    ; 2 fins: sharp edge into two latch inputs after the slow stages
Nd0bn q0d dl5 vss vss nmos_lvt nfin=2 l=20n    ; 2 fins: as above
* stage 1 (ck4): a = q0d, b = q1; R: taken on the rising edge, F: on the falling edge
xlar1 q0d c4b ck4 ar1 vdd vss latch   ; closes on the rising edge of ck4
xlar2 ar1 ck4 c4b ar2 vdd vss latch
xlar3 ar2 c4b ck4 ar vdd vss latch     ; moves the result to the falling edge
xlaf1 q0d ck4 c4b af1 vdd vss latch   ; closes on the falling edge of ck4
xlaf2 af1 c4b ck4 af vdd vss latch
xlbr1 q1 c4b ck4 br1 vdd vss latch   ; closes on the rising edge of ck4
xlbr2 br1 ck4 c4b br2 vdd vss latch
xlbr3 br2 c4b ck4 br vdd vss latch     ; moves the result to the falling edge
xlbf1 q1 ck4 c4b bf1 vdd vss latch   ; closes on the falling edge of ck4
xlbf2 bf1 c4b ck4 bf vdd vss latch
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
Cw_c4b c4b vss {0.15f*cscale}
Cw_c2b c2b vss {0.15f*cscale}
Cw_dl1 dl1 vss {0.15f*cscale}
Cw_dl1p dl1p vss {0.15f*cscale}
Cw_dl1n dl1n vss {0.15f*cscale}
Cw_dl2 dl2 vss {0.15f*cscale}
Cw_dl2p dl2p vss {0.15f*cscale}
Cw_dl2n dl2n vss {0.15f*cscale}
Cw_dl3 dl3 vss {0.15f*cscale}
Cw_dl3p dl3p vss {0.15f*cscale}
Cw_dl3n dl3n vss {0.15f*cscale}
Cw_dl4 dl4 vss {0.15f*cscale}
Cw_dl4p dl4p vss {0.15f*cscale}
Cw_dl4n dl4n vss {0.15f*cscale}
Cw_dl5 dl5 vss {0.15f*cscale}
Cw_dl5p dl5p vss {0.15f*cscale}
Cw_dl5n dl5n vss {0.15f*cscale}
Cw_q0d q0d vss {0.15f*cscale}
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
