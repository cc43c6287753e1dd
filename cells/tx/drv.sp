.subckt drv pu pd pad vdd vss
* leg U
Npua xpua pu vdd vdd pmos_lvt nfin=144 l=20n     ; 144 fins: ~50 ohm at |Vgs| 0.7 V (7.2 kohm a fin), a quarter of the 200 ohm slice path
Rpua xpua pad {147*rscale}                       ; 147 ohm: the resistor share, whole driver 50.0 ohm small-signal in high and low at tt
Nnua xnua pu vss vss nmos_lvt nfin=106 l=20n     ; 106 fins: ~50 ohm at Vgs 0.7 V (5.3 kohm a fin), matches the P path
Rnua xnua pad {147*rscale}                       ; as Rpua
Npub xpub gu vdd vdd pmos_lvt nfin=144 l=20n     ; as Npua
Rpub xpub pad {147*rscale}                       ; as Rpua
Nnub xnub gu vss vss nmos_lvt nfin=106 l=20n     ; as Nnua
Rnub xnub pad {147*rscale}                       ; as Rpua
Rgu pu gu {1000*rscale}                          ; 1000 ohm: delays slice b by ~14 ps (its ~15 fF of gates), spreading the pad edge
* leg D
Npda xpda pd vdd vdd pmos_lvt nfin=144 l=20n     ; as Npua
Rpda xpda pad {147*rscale}                       ; as Rpua
Nnda xnda pd vss vss nmos_lvt nfin=106 l=20n     ; as Nnua
Rnda xnda pad {147*rscale}                       ; as Rpua
Npdb xpdb gd vdd vdd pmos_lvt nfin=144 l=20n     ; as Npua
Rpdb xpdb pad {147*rscale}                       ; as Rpua
Nndb xndb gd vss vss nmos_lvt nfin=106 l=20n     ; as Nnua
Rndb xndb pad {147*rscale}                       ; as Rpua
Rgd pd gd {1000*rscale}                          ; as Rgu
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
.ends drv
