.subckt replica pu pd ec0 ec1 ec2 ec3 ec4 ec5 ee0 ee1 ee2 z0 z1 z2 z3 zb0 zb1 zb2 zb3 vref vdd vss
* ---- replica legs: a quarter of drv, slice by slice (fins / 4, resistors x 4), at drv's code z ----
Nlpua xlpua pu vdd vdd pmos_lvt nfin=28 l=20n    ; 28 fins: a quarter of the 112-fin drv base switch (~256 ohm)
Rlpua xlpua vref {754*rscale}                    ; 754 ohm: 4 x 188.5, the slice path is 1025 ohm with the switch
Nlnua xlnua pu vss vss nmos_lvt nfin=21 l=20n    ; 21 fins: a quarter of the 84-fin drv base switch
Rlnua xlnua vref {754*rscale}                    ; as Rlpua
Nlpub xlpub glu vdd vdd pmos_lvt nfin=28 l=20n   ; as Nlpua
Rlpub xlpub vref {754*rscale}                    ; as Rlpua
Nlnub xlnub glu vss vss nmos_lvt nfin=21 l=20n   ; as Nlnua
Rlnub xlnub vref {754*rscale}                    ; as Rlpua
Rglu pu glu {4000*rscale}                        ; 4 kohm: 4 x the drv gate resistor on a quarter of its gates, the same delay
Nlpda xlpda pd vdd vdd pmos_lvt nfin=28 l=20n    ; as Nlpua
Rlpda xlpda vref {754*rscale}                    ; as Rlpua
Nlnda xlnda pd vss vss nmos_lvt nfin=21 l=20n    ; as Nlnua
Rlnda xlnda vref {754*rscale}                    ; as Rlpua
Nlpdb xlpdb gld vdd vdd pmos_lvt nfin=28 l=20n   ; as Nlpua
Rlpdb xlpdb vref {754*rscale}                    ; as Rlpua
Nlndb xlndb gld vss vss nmos_lvt nfin=21 l=20n   ; as Nlnua
Rlndb xlndb vref {754*rscale}                    ; as Rlpua
Rgld pd gld {4000*rscale}                        ; as Rglu
* ---- the legs' impedance trim: a quarter of drv's, bit by bit (shared enables on the static code) ----
Nlpe0 slp0 zb0 vdd vdd pmos_lvt nfin=12 l=20n    ; 12 fins: a quarter of drv's Npe0
Nlne0 sln0 z0 vss vss nmos_lvt nfin=8 l=20n      ; 8 fins: a quarter of drv's Nne0
Nlpu0 ylpu0 pu slp0 vdd pmos_lvt nfin=3 l=20n    ; 3 fins: a quarter of drv's Npu0
Rlpu0 ylpu0 vref {6600*rscale}                   ; 6600 ohm: 4 x 1650
Nlnu0 ylnu0 pu sln0 vss nmos_lvt nfin=2 l=20n    ; 2 fins: a quarter of drv's Nnu0
Rlnu0 ylnu0 vref {6360*rscale}                   ; 6360 ohm: 4 x 1590
Nlpd0 ylpd0 pd slp0 vdd pmos_lvt nfin=3 l=20n    ; as Nlpu0
Rlpd0 ylpd0 vref {6600*rscale}                   ; as Rlpu0
Nlnd0 ylnd0 pd sln0 vss nmos_lvt nfin=2 l=20n    ; as Nlnu0
Rlnd0 ylnd0 vref {6360*rscale}                   ; as Rlnu0
Nlpe1 slp1 zb1 vdd vdd pmos_lvt nfin=24 l=20n    ; bit 1: 2 x bit 0
Nlne1 sln1 z1 vss vss nmos_lvt nfin=16 l=20n     ; 2 x Nlne0
Nlpu1 ylpu1 pu slp1 vdd pmos_lvt nfin=6 l=20n    ; 2 x Nlpu0
Rlpu1 ylpu1 vref {3300*rscale}                   ; Rlpu0 / 2
Nlnu1 ylnu1 pu sln1 vss nmos_lvt nfin=4 l=20n    ; 2 x Nlnu0
Rlnu1 ylnu1 vref {3180*rscale}                   ; Rlnu0 / 2
Nlpd1 ylpd1 pd slp1 vdd pmos_lvt nfin=6 l=20n    ; 2 x Nlpd0
Rlpd1 ylpd1 vref {3300*rscale}                   ; Rlpd0 / 2
Nlnd1 ylnd1 pd sln1 vss nmos_lvt nfin=4 l=20n    ; 2 x Nlnd0
Rlnd1 ylnd1 vref {3180*rscale}                   ; Rlnd0 / 2
Nlpe2 slp2 zb2 vdd vdd pmos_lvt nfin=48 l=20n    ; bit 2: 4 x bit 0
Nlne2 sln2 z2 vss vss nmos_lvt nfin=32 l=20n     ; 4 x Nlne0
Nlpu2 ylpu2 pu slp2 vdd pmos_lvt nfin=12 l=20n   ; 4 x Nlpu0
Rlpu2 ylpu2 vref {1650*rscale}                   ; Rlpu0 / 4
Nlnu2 ylnu2 pu sln2 vss nmos_lvt nfin=8 l=20n    ; 4 x Nlnu0
Rlnu2 ylnu2 vref {1590*rscale}                   ; Rlnu0 / 4
Nlpd2 ylpd2 pd slp2 vdd pmos_lvt nfin=12 l=20n   ; 4 x Nlpd0
Rlpd2 ylpd2 vref {1650*rscale}                   ; Rlpd0 / 4
Nlnd2 ylnd2 pd sln2 vss nmos_lvt nfin=8 l=20n    ; 4 x Nlnd0
Rlnd2 ylnd2 vref {1590*rscale}                   ; Rlnd0 / 4
Nlpe3 slp3 zb3 vdd vdd pmos_lvt nfin=96 l=20n    ; bit 3: 8 x bit 0
Nlne3 sln3 z3 vss vss nmos_lvt nfin=64 l=20n     ; 8 x Nlne0
Nlpu3 ylpu3 pu slp3 vdd pmos_lvt nfin=24 l=20n   ; 8 x Nlpu0
Rlpu3 ylpu3 vref {825*rscale}                    ; Rlpu0 / 8
Nlnu3 ylnu3 pu sln3 vss nmos_lvt nfin=16 l=20n   ; 8 x Nlnu0
Rlnu3 ylnu3 vref {795*rscale}                    ; Rlnu0 / 8
Nlpd3 ylpd3 pd slp3 vdd pmos_lvt nfin=24 l=20n   ; 8 x Nlpd0
Rlpd3 ylpd3 vref {825*rscale}                    ; Rlpd0 / 8
Nlnd3 ylnd3 pd sln3 vss nmos_lvt nfin=16 l=20n   ; 8 x Nlnd0
Rlnd3 ylnd3 vref {795*rscale}                    ; Rlnd0 / 8
* ---- dummy legs: the rest of the drv gate load on pu and on pd, split like drv's slices ----
Nmpua xmpua pu vdd vdd pmos_lvt nfin=160 l=20n   ; 160 fins: with the leg's slice a and trim, drv's P gate charge on pu (a dummy drain swings rail to rail, more Miller than a drv drain held by the line, so fewer than 292 - 73; set by the crossings at tt, z = 6)
Nmnua xmnua pu vss vss nmos_lvt nfin=112 l=20n    ; 112 fins: as Nmpua for the N gate (fewer than 204 - 51)
Nmpub xmpub gmu vdd vdd pmos_lvt nfin=82 l=20n  ; 82 fins: as Nmpua, behind the dummy gate resistor like drv slice b (112 - 28 less the Miller share)
Nmnub xmnub gmu vss vss nmos_lvt nfin=62 l=20n   ; 62 fins: as Nmnua (84 - 21)
Rgmu pu gmu {1361*rscale}                        ; 1361 ohm: 1 kohm x 196 / 144 fins, the drv slice-b gate delay
Rmpua xmpua dmu {200*rscale}                     ; 200 ohm: slows the dummy drain like a drv drain held by the line (400 ohm on the first lane's 105 fins), and bounds the overlap current
Rmnua xmnua dmu {200*rscale}                     ; as Rmpua
Rmpub xmpub dmu {400*rscale}                     ; 400 ohm: as Rmpua, for the smaller slice-b dummies
Rmnub xmnub dmu {400*rscale}                     ; as Rmpub
Nmpda xmpda pd vdd vdd pmos_lvt nfin=160 l=20n   ; as Nmpua
Nmnda xmnda pd vss vss nmos_lvt nfin=112 l=20n    ; as Nmnua
Nmpdb xmpdb gmd vdd vdd pmos_lvt nfin=82 l=20n  ; as Nmpub
Nmndb xmndb gmd vss vss nmos_lvt nfin=62 l=20n   ; as Nmnub
Rgmd pd gmd {1361*rscale}                        ; as Rgmu
Rmpda xmpda dmd {200*rscale}                     ; as Rmpua
Rmnda xmnda dmd {200*rscale}                     ; as Rmpua
Rmpdb xmpdb dmd {400*rscale}                     ; as Rmpub
Rmndb xmndb dmd {400*rscale}                     ; as Rmpub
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
* ---- load: R1 (the ec segments) in series with R2 || C2, in seven parallel sections ----
* The trace's input resistance (this end, far end 50 ohm) falls from 67 ohm at 1 GHz to 46 at
* 10 GHz; its best fit there is 47.4 + 23 || 2 pF, at quarter scale 190 + 92 ohm || 500 fF
* (R2 C2 = 46 ps, between the 1-10 GHz fit's 41.5 ps and the 1-8 GHz fit's 45.9). With efir's
* slices (623 ohm to the mid-level at every code) on vref, this network is their complement:
* 252 + 192 ohm || 284 fF at the nominal code. The ec sections are those of the first echo FIR
* (941 ohm of slices), scaled copies (R / f, C x f) of 238 + 165 ohm || 318 fF, so each ec step
* moves the same conductance as before and ec's range and steps do not change; the fixed
* section alone gave up the 0.542 mS that efir's wider h1 and h2 took, with its own shape
* (that section less 0.542 mS, exact at every frequency). The corner spread that ec takes up
* (rscale on every ideal R) scales the sections alike. Conductance of the ec sections
* 0.02278 (63 - ec) of the first nominal; nominal near ec 38. In each section, R2 || C2 from
* vref to its own node, then 2 R1 to vdd and 2 R1 to vss (the mid-level), switch on the rail
* side with a quarter of the path as in the legs, on while ec_i = 0.
* fixed: 0.2081 of the nominal network at DC, 2 R1 = 1600 ohm a side
R2f vref nf {1136.4*rscale}                      ; 1136.4 ohm: with C2f, the first fixed section (386.7 ohm, 135.69 fF, 2 R1 1116 ohm) less 0.542 mS
C2f vref nf {66.01f*cscale}                      ; 66.01 fF: R2f C2f 75.0 ps, the pole (R1 R2 C2 / (R1 + R2) = 31.0 ps) kept
Nqfp yqfp vss vdd vdd pmos_lvt nfin=18 l=20n     ; 18 fins: ~400 ohm, a quarter of the side
Rqfp yqfp nf {1200.2*rscale}                     ; 1200.2 ohm: the side less its switch
Nqfn yqfn vdd vss vss nmos_lvt nfin=13 l=20n     ; 13 fins: ~408 ohm
Rqfn yqfn nf {1191.6*rscale}                     ; 1191.6 ohm: as above
* bit 0: f = 0.0228 of nominal, 2 R1 = 20896 ohm a side
R20 vref n0 {7243.2*rscale}                      ; 7243.2 ohm: 165 / f
C20 vref n0 {7.24f*cscale}                       ; 7.24 fF: 318 fF x f
Nq0p yq0p ec0 vdd vdd pmos_lvt nfin=1 l=20n      ; 1 fins: ~7185 ohm, a quarter of the side (1 fin: a third)
Rq0p yq0p n0 {13710.5*rscale}                    ; 13710.5 ohm: the side less its switch
Nq0n yq0n ecb0 vss vss nmos_lvt nfin=1 l=20n     ; 1 fins: ~5300 ohm
Rq0n yq0n n0 {15595.5*rscale}                    ; 15595.5 ohm: as above
* bit 1: f = 0.0456 of nominal, 2 R1 = 10448 ohm a side
R21 vref n1 {3621.6*rscale}                      ; 3621.6 ohm: 165 / f
C21 vref n1 {14.49f*cscale}                      ; 14.49 fF: 318 fF x f
Nq1p yq1p ec1 vdd vdd pmos_lvt nfin=3 l=20n      ; 3 fins: ~2395 ohm, a quarter of the side
Rq1p yq1p n1 {8052.8*rscale}                     ; 8052.8 ohm: the side less its switch
Nq1n yq1n ecb1 vss vss nmos_lvt nfin=2 l=20n     ; 2 fins: ~2650 ohm
Rq1n yq1n n1 {7797.8*rscale}                     ; 7797.8 ohm: as above
* bit 2: f = 0.0911 of nominal, 2 R1 = 5224 ohm a side
R22 vref n2 {1810.8*rscale}                      ; 1810.8 ohm: 165 / f
C22 vref n2 {28.98f*cscale}                      ; 28.98 fF: 318 fF x f
Nq2p yq2p ec2 vdd vdd pmos_lvt nfin=6 l=20n      ; 6 fins: ~1198 ohm, a quarter of the side
Rq2p yq2p n2 {4026.4*rscale}                     ; 4026.4 ohm: the side less its switch
Nq2n yq2n ecb2 vss vss nmos_lvt nfin=4 l=20n     ; 4 fins: ~1325 ohm
Rq2n yq2n n2 {3898.9*rscale}                     ; 3898.9 ohm: as above
* bit 3: f = 0.1822 of nominal, 2 R1 = 2612 ohm a side
R23 vref n3 {905.4*rscale}                       ; 905.4 ohm: 165 / f
C23 vref n3 {57.95f*cscale}                      ; 57.95 fF: 318 fF x f
Nq3p yq3p ec3 vdd vdd pmos_lvt nfin=11 l=20n     ; 11 fins: ~653 ohm, a quarter of the side
Rq3p yq3p n3 {1958.8*rscale}                     ; 1958.8 ohm: the side less its switch
Nq3n yq3n ecb3 vss vss nmos_lvt nfin=8 l=20n     ; 8 fins: ~662 ohm
Rq3n yq3n n3 {1949.4*rscale}                     ; 1949.4 ohm: as above
* bit 4: f = 0.3645 of nominal, 2 R1 = 1306 ohm a side
R24 vref n4 {452.7*rscale}                       ; 452.7 ohm: 165 / f
C24 vref n4 {115.90f*cscale}                     ; 115.90 fF: 318 fF x f
Nq4p yq4p ec4 vdd vdd pmos_lvt nfin=22 l=20n     ; 22 fins: ~327 ohm, a quarter of the side
Rq4p yq4p n4 {979.4*rscale}                      ; 979.4 ohm: the side less its switch
Nq4n yq4n ecb4 vss vss nmos_lvt nfin=16 l=20n    ; 16 fins: ~331 ohm
Rq4n yq4n n4 {974.7*rscale}                      ; 974.7 ohm: as above
* bit 5: f = 0.7290 of nominal, 2 R1 = 653 ohm a side
R25 vref n5 {226.3*rscale}                       ; 226.3 ohm: 165 / f
C25 vref n5 {231.81f*cscale}                     ; 231.81 fF: 318 fF x f
Nq5p yq5p ec5 vdd vdd pmos_lvt nfin=44 l=20n     ; 44 fins: ~163 ohm, a quarter of the side
Rq5p yq5p n5 {489.7*rscale}                      ; 489.7 ohm: the side less its switch
Nq5n yq5n ecb5 vss vss nmos_lvt nfin=32 l=20n    ; 32 fins: ~166 ohm
Rq5n yq5n n5 {487.4*rscale}                      ; 487.4 ohm: as above
* ---- node capacitance: fixed part and the edge code ----
Cref vref vss {0.8f*cscale}                      ; 0.8 fF: with ee = 4 (12 fF), efir's slices and edge capacitors and the assembly loads (19 fF), 100 ohm x C_ref = 25 ohm x C_line at tt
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
Cw_nf nf vss {0.15f*cscale}
Cw_yqfp yqfp vss {0.15f*cscale}
Cw_yqfn yqfn vss {0.15f*cscale}
Cw_n0 n0 vss {0.15f*cscale}
Cw_yq0p yq0p vss {0.15f*cscale}
Cw_yq0n yq0n vss {0.15f*cscale}
Cw_n1 n1 vss {0.15f*cscale}
Cw_yq1p yq1p vss {0.15f*cscale}
Cw_yq1n yq1n vss {0.15f*cscale}
Cw_n2 n2 vss {0.15f*cscale}
Cw_yq2p yq2p vss {0.15f*cscale}
Cw_yq2n yq2n vss {0.15f*cscale}
Cw_n3 n3 vss {0.15f*cscale}
Cw_yq3p yq3p vss {0.15f*cscale}
Cw_yq3n yq3n vss {0.15f*cscale}
Cw_n4 n4 vss {0.15f*cscale}
Cw_yq4p yq4p vss {0.15f*cscale}
Cw_yq4n yq4n vss {0.15f*cscale}
Cw_n5 n5 vss {0.15f*cscale}
Cw_yq5p yq5p vss {0.15f*cscale}
Cw_yq5n yq5n vss {0.15f*cscale}
Cw_slp0 slp0 vss {0.15f*cscale}
Cw_sln0 sln0 vss {0.15f*cscale}
Cw_ylpu0 ylpu0 vss {0.15f*cscale}
Cw_ylnu0 ylnu0 vss {0.15f*cscale}
Cw_ylpd0 ylpd0 vss {0.15f*cscale}
Cw_ylnd0 ylnd0 vss {0.15f*cscale}
Cw_slp1 slp1 vss {0.15f*cscale}
Cw_sln1 sln1 vss {0.15f*cscale}
Cw_ylpu1 ylpu1 vss {0.15f*cscale}
Cw_ylnu1 ylnu1 vss {0.15f*cscale}
Cw_ylpd1 ylpd1 vss {0.15f*cscale}
Cw_ylnd1 ylnd1 vss {0.15f*cscale}
Cw_slp2 slp2 vss {0.15f*cscale}
Cw_sln2 sln2 vss {0.15f*cscale}
Cw_ylpu2 ylpu2 vss {0.15f*cscale}
Cw_ylnu2 ylnu2 vss {0.15f*cscale}
Cw_ylpd2 ylpd2 vss {0.15f*cscale}
Cw_ylnd2 ylnd2 vss {0.15f*cscale}
Cw_slp3 slp3 vss {0.15f*cscale}
Cw_sln3 sln3 vss {0.15f*cscale}
Cw_ylpu3 ylpu3 vss {0.15f*cscale}
Cw_ylnu3 ylnu3 vss {0.15f*cscale}
Cw_ylpd3 ylpd3 vss {0.15f*cscale}
Cw_ylnd3 ylnd3 vss {0.15f*cscale}
Cw_ze0 ze0 vss {0.15f*cscale}
Cw_ze1 ze1 vss {0.15f*cscale}
Cw_ze2 ze2 vss {0.15f*cscale}
.ends replica
