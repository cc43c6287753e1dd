.subckt latch d ck ckb q vdd vss
* write stage (on while ck=1)
Nwp1 wp d vdd vdd pmos_lvt nfin=2 l=20n      ; 2 fins: writes x in about 6 ps at 8 GHz use (ser8 final stage)
Nwp2 x ckb wp vdd pmos_lvt nfin=2 l=20n      ; 2 fins: same strength as its stack partner
Nwn2 x ck wn vss nmos_lvt nfin=2 l=20n       ; 2 fins: same strength as the pull-up stack
Nwn1 wn d vss vss nmos_lvt nfin=2 l=20n      ; 2 fins: as above
* output inverter
Nop q x vdd vdd pmos_lvt nfin=2 l=20n        ; 2 fins: drives the next latch or mux input and 1 fF of wire in about 5 ps
Non q x vss vss nmos_lvt nfin=2 l=20n        ; 2 fins: matches the pull-up (ASAP7 p and n fins are near equal)
* keeper (on while ck=0): only holds x, so minimum size
Nkp1 kp q vdd vdd pmos_lvt nfin=1 l=20n      ; 1 fin: minimum, load on q kept small
Nkp2 x ck kp vdd pmos_lvt nfin=1 l=20n       ; 1 fin: minimum, least clock load
Nkn2 x ckb kn vss nmos_lvt nfin=1 l=20n      ; 1 fin: minimum, least clock load
Nkn1 kn q vss vss nmos_lvt nfin=1 l=20n      ; 1 fin: minimum
* wire loads of the local nets
Cw_x x vss {0.15f*cscale}
Cw_wp wp vss {0.15f*cscale}
Cw_wn wn vss {0.15f*cscale}
Cw_kp kp vss {0.15f*cscale}
Cw_kn kn vss {0.15f*cscale}
.ends latch
