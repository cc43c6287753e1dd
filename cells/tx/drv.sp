.subckt drv pu pd z0 z1 z2 z3 zb0 zb1 zb2 zb3 pad vdd vss
* ---- base: 0.78 of a 50 ohm driver, the weakest the ff corner needs (52.7 ohm there at z = 0) ----
* leg U
Npua xpua pu vdd vdd pmos_lvt nfin=112 l=20n     ; 112 fins: ~64 ohm at |Vgs| 0.7 V (7.2 kohm a fin), a quarter of the 256 ohm slice path
Rpua xpua pad {188.5*rscale}                     ; 188.5 ohm: 147 / 0.78, the resistor share keeps the spread near rscale's
Nnua xnua pu vss vss nmos_lvt nfin=84 l=20n      ; 84 fins: ~63 ohm at Vgs 0.7 V (5.3 kohm a fin), matches the P path (a multiple of 4 for the replica)
Rnua xnua pad {188.5*rscale}                     ; as Rpua
Npub xpub gu vdd vdd pmos_lvt nfin=112 l=20n     ; as Npua
Rpub xpub pad {188.5*rscale}                     ; as Rpua
Nnub xnub gu vss vss nmos_lvt nfin=84 l=20n      ; as Nnua
Rnub xnub pad {188.5*rscale}                     ; as Rpua
Rgu pu gu {1000*rscale}                          ; 1000 ohm: slice b ~11 ps behind a; pu is slower with the trim gates on it, so the pad edge stays 23 ps at tt
* leg D
Npda xpda pd vdd vdd pmos_lvt nfin=112 l=20n     ; as Npua
Rpda xpda pad {188.5*rscale}                     ; as Rpua
Nnda xnda pd vss vss nmos_lvt nfin=84 l=20n      ; as Nnua
Rnda xnda pad {188.5*rscale}                     ; as Rpua
Npdb xpdb gd vdd vdd pmos_lvt nfin=112 l=20n     ; as Npua
Rpdb xpdb pad {188.5*rscale}                     ; as Rpua
Nndb xndb gd vss vss nmos_lvt nfin=84 l=20n      ; as Nnua
Rndb xndb pad {188.5*rscale}                     ; as Rpua
Rgd pd gd {1000*rscale}                          ; as Rgu
* ---- trim: impedance code z[3:0], binary slices beside the base, on while z_k = 1 ----
* Each bit: a slice a leg as in the base, its switches' rail through one enable a side shared by
* the legs, on the static code (the cell document 'drv'): nothing of z sits on a gate net of the data path.
* bit 0: a 2250 ohm path a leg a side at tt
Npe0 sp0 zb0 vdd vdd pmos_lvt nfin=48 l=20n      ; 48 fins: ~150 ohm for the two legs' switches (twice a leg's fins on the pair), ~1/8 of the path
Nne0 sn0 z0 vss vss nmos_lvt nfin=32 l=20n       ; 32 fins: ~166 ohm, as Npe0
Npu0 ypu0 pu sp0 vdd pmos_lvt nfin=12 l=20n      ; 12 fins: ~600 ohm, a quarter of the path, the gate charge a conductance of the base
Rpu0 ypu0 pad {1650*rscale}                      ; 1650 ohm: the path less its switch and its share of the enable
Nnu0 ynu0 pu sn0 vss nmos_lvt nfin=8 l=20n       ; 8 fins: ~660 ohm (even, for the quarter-scale replica)
Rnu0 ynu0 pad {1590*rscale}                      ; 1590 ohm: as Rpu0, for the N switch
Npd0 ypd0 pd sp0 vdd pmos_lvt nfin=12 l=20n      ; as Npu0
Rpd0 ypd0 pad {1650*rscale}                      ; as Rpu0
Nnd0 ynd0 pd sn0 vss nmos_lvt nfin=8 l=20n       ; as Nnu0
Rnd0 ynd0 pad {1590*rscale}                      ; as Rnu0
* bit 1: twice bit 0
Npe1 sp1 zb1 vdd vdd pmos_lvt nfin=96 l=20n      ; 2 x Npe0
Nne1 sn1 z1 vss vss nmos_lvt nfin=64 l=20n       ; 2 x Nne0
Npu1 ypu1 pu sp1 vdd pmos_lvt nfin=24 l=20n      ; 2 x Npu0
Rpu1 ypu1 pad {825*rscale}                       ; Rpu0 / 2
Nnu1 ynu1 pu sn1 vss nmos_lvt nfin=16 l=20n      ; 2 x Nnu0
Rnu1 ynu1 pad {795*rscale}                       ; Rnu0 / 2
Npd1 ypd1 pd sp1 vdd pmos_lvt nfin=24 l=20n      ; 2 x Npd0
Rpd1 ypd1 pad {825*rscale}                       ; Rpd0 / 2
Nnd1 ynd1 pd sn1 vss nmos_lvt nfin=16 l=20n      ; 2 x Nnd0
Rnd1 ynd1 pad {795*rscale}                       ; Rnd0 / 2
* bit 2: four times bit 0
Npe2 sp2 zb2 vdd vdd pmos_lvt nfin=192 l=20n     ; 4 x Npe0
Nne2 sn2 z2 vss vss nmos_lvt nfin=128 l=20n      ; 4 x Nne0
Npu2 ypu2 pu sp2 vdd pmos_lvt nfin=48 l=20n      ; 4 x Npu0
Rpu2 ypu2 pad {412.5*rscale}                     ; Rpu0 / 4
Nnu2 ynu2 pu sn2 vss nmos_lvt nfin=32 l=20n      ; 4 x Nnu0
Rnu2 ynu2 pad {397.5*rscale}                     ; Rnu0 / 4
Npd2 ypd2 pd sp2 vdd pmos_lvt nfin=48 l=20n      ; 4 x Npd0
Rpd2 ypd2 pad {412.5*rscale}                     ; Rpd0 / 4
Nnd2 ynd2 pd sn2 vss nmos_lvt nfin=32 l=20n      ; 4 x Nnd0
Rnd2 ynd2 pad {397.5*rscale}                     ; Rnd0 / 4
* bit 3: eight times bit 0
Npe3 sp3 zb3 vdd vdd pmos_lvt nfin=384 l=20n     ; 8 x Npe0
Nne3 sn3 z3 vss vss nmos_lvt nfin=256 l=20n      ; 8 x Nne0
Npu3 ypu3 pu sp3 vdd pmos_lvt nfin=96 l=20n      ; 8 x Npu0
Rpu3 ypu3 pad {206.25*rscale}                    ; Rpu0 / 8
Nnu3 ynu3 pu sn3 vss nmos_lvt nfin=64 l=20n      ; 8 x Nnu0
Rnu3 ynu3 pad {198.75*rscale}                    ; Rnu0 / 8
Npd3 ypd3 pd sp3 vdd pmos_lvt nfin=96 l=20n      ; 8 x Npd0
Rpd3 ypd3 pad {206.25*rscale}                    ; Rpd0 / 8
Nnd3 ynd3 pd sn3 vss nmos_lvt nfin=64 l=20n      ; 8 x Nnd0
Rnd3 ynd3 pad {198.75*rscale}                    ; Rnd0 / 8
Cw_xpua xpua vss {0.15f*cscale}
Cw_xnua xnua vss {0.15f*cscale}
Cw_xpub xpub vss {0.15f*cscale}
Cw_xnub xnub vss {0.15f*cscale}
Cw_gu gu vss {0.15f*cscale}
Cw_xpda xpda vss {0.15f*cscale}
Cw_xnda xnda vss {0.15f*cscale}
Cw_xpdb xpdb vss {0.15f*cscale}
Cw_xndb xndb vss {0.15f*cscale}
Cw_gd gd vss {0.15f*cscale}
Cw_sp0 sp0 vss {0.15f*cscale}
Cw_sn0 sn0 vss {0.15f*cscale}
Cw_ypu0 ypu0 vss {0.15f*cscale}
Cw_ynu0 ynu0 vss {0.15f*cscale}
Cw_ypd0 ypd0 vss {0.15f*cscale}
Cw_ynd0 ynd0 vss {0.15f*cscale}
Cw_sp1 sp1 vss {0.15f*cscale}
Cw_sn1 sn1 vss {0.15f*cscale}
Cw_ypu1 ypu1 vss {0.15f*cscale}
Cw_ynu1 ynu1 vss {0.15f*cscale}
Cw_ypd1 ypd1 vss {0.15f*cscale}
Cw_ynd1 ynd1 vss {0.15f*cscale}
Cw_sp2 sp2 vss {0.15f*cscale}
Cw_sn2 sn2 vss {0.15f*cscale}
Cw_ypu2 ypu2 vss {0.15f*cscale}
Cw_ynu2 ynu2 vss {0.15f*cscale}
Cw_ypd2 ypd2 vss {0.15f*cscale}
Cw_ynd2 ynd2 vss {0.15f*cscale}
Cw_sp3 sp3 vss {0.15f*cscale}
Cw_sn3 sn3 vss {0.15f*cscale}
Cw_ypu3 ypu3 vss {0.15f*cscale}
Cw_ynu3 ynu3 vss {0.15f*cscale}
Cw_ypd3 ypd3 vss {0.15f*cscale}
Cw_ynd3 ynd3 vss {0.15f*cscale}
.ends drv
