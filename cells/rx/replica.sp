* replica: the 1/4-scale replica driver of the echo reference (the architecture, §2 Signalling;
* the design review DR-2). Two legs of 400 ohm (R_S = 200 ohm), each a quarter of a drv leg:
* a quarter of its fins, four times its resistors and its gate resistor, slice by slice, so the
* switch share (a quarter of every path), the slice stagger and the spread over corners are
* drv's. Their gates are pu/pd of a second predrv instance fed with the same din, dinb and
* idle as the transmit path.
* Load R_L = 200 ohm to VMID = VDD/2, built as 2 R_L to vdd in parallel with 2 R_L to vss,
* each side the same switched conductance, so the trim moves the amplitude and not the mid-level:
*   v_ref = (VDD d_n R_L + VMID R_S)/(R_S + R_L) = VDD/2 d_n + VDD/4 at R_L = R_S.
* Amplitude code ec[5:0] (mid code 32 nominal): each side is G0 + g (63 - code), g = G_nom/112,
* so a higher code gives a larger v_ref swing: R_L from 0.78 to 1.38 of nominal, swing -12 % to
* +16 % (covers the line's own drv spread against a 50 ohm far end). Every R_L path has the same
* quarter switch share as the legs, so R_L tracks R_S over corners and mid code stays centred.
* Binary segments: ideal resistor on the vref side, switch on the rail side, so the switch
* drains sit behind kilohms and add almost nothing to the node.
* Edge code ee[2:0] (mid code 4 nominal): 3, 6, 12 fF switched to vss, so that
* 100 ohm x C_ref = 25 ohm x C_line (C_line: 150 fF pad, ~6 fF drv, 1 + 10 fF wire, 4 fF slicer
* gates; C_ref: these devices, 5 + 10 fF wire and 4 fF gates added in the assembly, and the
* capacitors here); +-12 fF of range covers the doubled wire loads (the wireload bench).
* The predrv copy sees the load of a whole drv: the quarter legs load it with a quarter of the
* gate charge, and dummy legs (the rest of a drv leg's gates, split into a direct half and a half
* behind a gate resistor as drv's two slices are, on a node of their own, no DC path even in
* idle) add the rest, so pu/pd ramp as in the transmit path and the reference edge keeps the
* line's shape. A dummy drain swings rail to rail (a drv drain is held by the line), so the
* dummies are sized by the line and reference crossings (within 0.15 ps at tt), not by fin count.
* The price is the transmit predrv's gate power again plus the dummies' overlap current. A
* scaled-down copy was not taken: predrv is one cell, and its slew is what the replica matches.
.subckt replica pu pd ec0 ec1 ec2 ec3 ec4 ec5 ee0 ee1 ee2 vref vdd vss
* ---- replica legs: a quarter of drv, slice by slice (fins / 4, resistors x 4) ----
Nlpua xlpua pu vdd vdd pmos_lvt nfin=36 l=20n    ; 36 fins: a quarter of the 144-fin drv slice switch (~200 ohm)
Rlpua xlpua vref {588*rscale}                    ; 588 ohm: 4 x 147, the slice path is 800 ohm with the switch
Nlnua xlnua pu vss vss nmos_lvt nfin=27 l=20n    ; 27 fins (26 in slice b): 53 = 212/4 for the leg
Rlnua xlnua vref {588*rscale}                    ; as Rlpua
Nlpub xlpub glu vdd vdd pmos_lvt nfin=36 l=20n   ; as Nlpua
Rlpub xlpub vref {588*rscale}                    ; as Rlpua
Nlnub xlnub glu vss vss nmos_lvt nfin=26 l=20n   ; as Nlnua (26 fins)
Rlnub xlnub vref {588*rscale}                    ; as Rlpua
Rglu pu glu {4000*rscale}                        ; 4 kohm: 4 x the drv gate resistor on a quarter of its gates, the same delay
Nlpda xlpda pd vdd vdd pmos_lvt nfin=36 l=20n    ; as Nlpua
Rlpda xlpda vref {588*rscale}                    ; as Rlpua
Nlnda xlnda pd vss vss nmos_lvt nfin=27 l=20n    ; as Nlnua
Rlnda xlnda vref {588*rscale}                    ; as Rlpua
Nlpdb xlpdb gld vdd vdd pmos_lvt nfin=36 l=20n   ; as Nlpua
Rlpdb xlpdb vref {588*rscale}                    ; as Rlpua
Nlndb xlndb gld vss vss nmos_lvt nfin=26 l=20n   ; as Nlnua (26 fins)
Rlndb xlndb vref {588*rscale}                    ; as Rlpua
Rgld pd gld {4000*rscale}                        ; as Rglu
* ---- dummy legs: the rest of the drv gate load on pu and on pd, split like drv's slices ----
Nmpua xmpua pu vdd vdd pmos_lvt nfin=105 l=20n   ; 105 fins: with the leg slice a, the drv slice-a P gate charge (a dummy drain swings rail to rail, more Miller than a drv drain held by the line, so fewer than 144 - 36; set by the crossings)
Nmnua xmnua pu vss vss nmos_lvt nfin=78 l=20n    ; 78 fins: as Nmpua for the N gate
Nmpub xmpub gmu vdd vdd pmos_lvt nfin=105 l=20n  ; 105 fins: as Nmpua, behind the dummy gate resistor like drv slice b
Nmnub xmnub gmu vss vss nmos_lvt nfin=77 l=20n   ; 77 fins: as Nmnua
Rgmu pu gmu {1370*rscale}                        ; 1370 ohm: 1 kohm x 250 / 182 fins, the drv slice-b gate delay
Rmpua xmpua dmu {400*rscale}                     ; 400 ohm: slows the dummy drain like a drv drain held by the line, and bounds the overlap current
Rmnua xmnua dmu {400*rscale}                     ; as Rmpua
Rmpub xmpub dmu {400*rscale}                     ; as Rmpua
Rmnub xmnub dmu {400*rscale}                     ; as Rmpua
Nmpda xmpda pd vdd vdd pmos_lvt nfin=105 l=20n   ; as Nmpua
Nmnda xmnda pd vss vss nmos_lvt nfin=78 l=20n    ; as Nmnua
Nmpdb xmpdb gmd vdd vdd pmos_lvt nfin=105 l=20n  ; as Nmpub
Nmndb xmndb gmd vss vss nmos_lvt nfin=77 l=20n   ; as Nmnub
Rgmd pd gmd {1370*rscale}                        ; as Rgmu
Rmpda xmpda dmd {400*rscale}                     ; as Rmpua
Rmnda xmnda dmd {400*rscale}                     ; as Rmpua
Rmpdb xmpdb dmd {400*rscale}                     ; as Rmpua
Rmndb xmndb dmd {400*rscale}                     ; as Rmpua
* ---- code inverses for the N side of the load (static) ----
Neip0 ecb0 ec0 vdd vdd pmos_lvt nfin=1 l=20n      ; 1 fin: static code level
Nein0 ecb0 ec0 vss vss nmos_lvt nfin=1 l=20n      ; 1 fin: static code level
Neip1 ecb1 ec1 vdd vdd pmos_lvt nfin=1 l=20n      ; as Neip0
Nein1 ecb1 ec1 vss vss nmos_lvt nfin=1 l=20n      ; as Nein0
Neip2 ecb2 ec2 vdd vdd pmos_lvt nfin=1 l=20n      ; as Neip0
Nein2 ecb2 ec2 vss vss nmos_lvt nfin=1 l=20n      ; as Nein0
Neip3 ecb3 ec3 vdd vdd pmos_lvt nfin=1 l=20n      ; as Neip0
Nein3 ecb3 ec3 vss vss nmos_lvt nfin=1 l=20n      ; as Nein0
Neip4 ecb4 ec4 vdd vdd pmos_lvt nfin=1 l=20n      ; as Neip0
Nein4 ecb4 ec4 vss vss nmos_lvt nfin=1 l=20n      ; as Nein0
Neip5 ecb5 ec5 vdd vdd pmos_lvt nfin=1 l=20n      ; as Neip0
Nein5 ecb5 ec5 vss vss nmos_lvt nfin=1 l=20n      ; as Nein0
* ---- load R_L, vdd side: fixed G0 and six binary segments, on while ec_i = 0 ----
* fixed: 553.1 ohm (G0 = 81/112 of 1/400 ohm) as resistor + 52-fin always-on P (~138 ohm, a quarter).
* Every load resistor is its segment less the switch, times 0.913: the load switches work at a
* larger Vds than the leg switches (up to 130 mV), and 0.913 brings the mid-code swing of v_ref
* to the line's at tt (352.6 against 351.8 mV).
Nl0p yl0p vss vdd vdd pmos_lvt nfin=52 l=20n     ; 52 fins: ~138 ohm, the quarter switch share of 553 ohm
Rl0p yl0p vref {378.8*rscale}                  ; 378.8 ohm: 553.1 less the switch, x 0.913 (see above)
Nsp0 ysp0 ec0 vdd vdd pmos_lvt nfin=1 l=20n     ; 1 fin: ~7185 ohm of the 44800 ohm segment (weight 2^0 g)
Rsp0 ysp0 vref {34342.5*rscale}                ; 34342.5 ohm: the 44800 ohm segment less its switch, x 0.913 (see above)
Nsp1 ysp1 ec1 vdd vdd pmos_lvt nfin=1 l=20n     ; 1 fin: ~7185 ohm of the 22400 ohm segment (weight 2^1 g)
Rsp1 ysp1 vref {13891.3*rscale}                ; 13891.3 ohm: the 22400 ohm segment less its switch, x 0.913 (see above)
Nsp2 ysp2 ec2 vdd vdd pmos_lvt nfin=3 l=20n     ; 3 fins: ~2395 ohm of the 11200 ohm segment (weight 2^2 g)
Rsp2 ysp2 vref {8039.0*rscale}                 ; 8039.0 ohm: the 11200 ohm segment less its switch, x 0.913 (see above)
Nsp3 ysp3 ec3 vdd vdd pmos_lvt nfin=5 l=20n     ; 5 fins: ~1437 ohm of the 5600 ohm segment (weight 2^3 g)
Rsp3 ysp3 vref {3800.8*rscale}                 ; 3800.8 ohm: the 5600 ohm segment less its switch, x 0.913 (see above)
Nsp4 ysp4 ec4 vdd vdd pmos_lvt nfin=10 l=20n    ; 10 fins: ~718 ohm of the 2800 ohm segment (weight 2^4 g)
Rsp4 ysp4 vref {1900.4*rscale}                 ; 1900.4 ohm: the 2800 ohm segment less its switch, x 0.913 (see above)
Nsp5 ysp5 ec5 vdd vdd pmos_lvt nfin=21 l=20n    ; 21 fins: ~342 ohm of the 1400 ohm segment (weight 2^5 g)
Rsp5 ysp5 vref {965.9*rscale}                  ; 965.9 ohm: the 1400 ohm segment less its switch, x 0.913 (see above)
* ---- load R_L, vss side: the same conductances with N switches, on while ec_i = 0 ----
Nl0n yl0n vdd vss vss nmos_lvt nfin=38 l=20n     ; 38 fins: ~139 ohm, the quarter switch share of 553 ohm
Rl0n yl0n vref {377.6*rscale}                  ; 377.6 ohm: 553.1 less the switch, x 0.913 (see above)
Nsn0 ysn0 ecb0 vss vss nmos_lvt nfin=1 l=20n    ; 1 fin: ~5300 ohm of the 44800 ohm segment
Rsn0 ysn0 vref {36063.5*rscale}                ; 36063.5 ohm: the 44800 ohm segment less its switch, x 0.913 (see above)
Nsn1 ysn1 ecb1 vss vss nmos_lvt nfin=1 l=20n    ; 1 fin: ~5300 ohm of the 22400 ohm segment
Rsn1 ysn1 vref {15612.3*rscale}                ; 15612.3 ohm: the 22400 ohm segment less its switch, x 0.913 (see above)
Nsn2 ysn2 ecb2 vss vss nmos_lvt nfin=2 l=20n    ; 2 fins: ~2650 ohm of the 11200 ohm segment
Rsn2 ysn2 vref {7806.2*rscale}                 ; 7806.2 ohm: the 11200 ohm segment less its switch, x 0.913 (see above)
Nsn3 ysn3 ecb3 vss vss nmos_lvt nfin=4 l=20n    ; 4 fins: ~1325 ohm of the 5600 ohm segment
Rsn3 ysn3 vref {3903.1*rscale}                 ; 3903.1 ohm: the 5600 ohm segment less its switch, x 0.913 (see above)
Nsn4 ysn4 ecb4 vss vss nmos_lvt nfin=8 l=20n    ; 8 fins: ~662 ohm of the 2800 ohm segment
Rsn4 ysn4 vref {1951.5*rscale}                 ; 1951.5 ohm: the 2800 ohm segment less its switch, x 0.913 (see above)
Nsn5 ysn5 ecb5 vss vss nmos_lvt nfin=15 l=20n   ; 15 fins: ~353 ohm of the 1400 ohm segment
Rsn5 ysn5 vref {955.6*rscale}                  ; 955.6 ohm: the 1400 ohm segment less its switch, x 0.913 (see above)
* ---- node capacitance: fixed part and the edge code ----
Cref vref vss {4.7f*cscale}                      ; 4.7 fF: with ee = 4 (12 fF) and the assembly loads, tau 4.30 ps against the line's 4.29 ps (tt)
Ce0 vref ze0 {3f*cscale}                              ; 3 fF: one ee step (~0.3 ps of node time constant)
Nce0 ze0 ee0 vss vss nmos_lvt nfin=10 l=20n      ; 10 fins: ~530 ohm, 1.6 ps with 3 fF, fast against the 25 ps edge
Ce1 vref ze1 {6f*cscale}                              ; 6 fF: two steps
Nce1 ze1 ee1 vss vss nmos_lvt nfin=20 l=20n      ; 20 fins: ~265 ohm, 1.6 ps with 6 fF
Ce2 vref ze2 {12f*cscale}                             ; 12 fF: four steps
Nce2 ze2 ee2 vss vss nmos_lvt nfin=40 l=20n      ; 40 fins: ~133 ohm, 1.6 ps with 12 fF
* ---- wire loads of the local nets ----
Cw_xlpua xlpua vss {0.15f*cscale}
Cw_xmpua xmpua vss {0.15f*cscale}
Cw_xlnua xlnua vss {0.15f*cscale}
Cw_xmnua xmnua vss {0.15f*cscale}
Cw_xlpub xlpub vss {0.15f*cscale}
Cw_xmpub xmpub vss {0.15f*cscale}
Cw_xlnub xlnub vss {0.15f*cscale}
Cw_xmnub xmnub vss {0.15f*cscale}
Cw_glu glu vss {0.15f*cscale}
Cw_gmu gmu vss {0.15f*cscale}
Cw_dmu dmu vss {0.15f*cscale}
Cw_xlpda xlpda vss {0.15f*cscale}
Cw_xmpda xmpda vss {0.15f*cscale}
Cw_xlnda xlnda vss {0.15f*cscale}
Cw_xmnda xmnda vss {0.15f*cscale}
Cw_xlpdb xlpdb vss {0.15f*cscale}
Cw_xmpdb xmpdb vss {0.15f*cscale}
Cw_xlndb xlndb vss {0.15f*cscale}
Cw_xmndb xmndb vss {0.15f*cscale}
Cw_gld gld vss {0.15f*cscale}
Cw_gmd gmd vss {0.15f*cscale}
Cw_dmd dmd vss {0.15f*cscale}
Cw_ecb0 ecb0 vss {0.15f*cscale}
Cw_ecb1 ecb1 vss {0.15f*cscale}
Cw_ecb2 ecb2 vss {0.15f*cscale}
Cw_ecb3 ecb3 vss {0.15f*cscale}
Cw_ecb4 ecb4 vss {0.15f*cscale}
Cw_ecb5 ecb5 vss {0.15f*cscale}
Cw_yl0p yl0p vss {0.15f*cscale}
Cw_yl0n yl0n vss {0.15f*cscale}
Cw_ysp0 ysp0 vss {0.15f*cscale}
Cw_ysp1 ysp1 vss {0.15f*cscale}
Cw_ysp2 ysp2 vss {0.15f*cscale}
Cw_ysp3 ysp3 vss {0.15f*cscale}
Cw_ysp4 ysp4 vss {0.15f*cscale}
Cw_ysp5 ysp5 vss {0.15f*cscale}
Cw_ysn0 ysn0 vss {0.15f*cscale}
Cw_ysn1 ysn1 vss {0.15f*cscale}
Cw_ysn2 ysn2 vss {0.15f*cscale}
Cw_ysn3 ysn3 vss {0.15f*cscale}
Cw_ysn4 ysn4 vss {0.15f*cscale}
Cw_ysn5 ysn5 vss {0.15f*cscale}
Cw_ze0 ze0 vss {0.15f*cscale}
Cw_ze1 ze1 vss {0.15f*cscale}
Cw_ze2 ze2 vss {0.15f*cscale}
.ends replica
