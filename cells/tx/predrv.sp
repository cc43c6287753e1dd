.subckt predrv din dinb idle pu pd vdd vss
* idle inverse (static)
Nib_p idleb idle vdd vdd pmos_lvt nfin=1 l=20n   ; 1 fin: static control, no speed needed
Nib_n idleb idle vss vss nmos_lvt nfin=1 l=20n   ; 1 fin: as above
* path U, stage 1: au = NOT din in data mode, forced low in idle
Nu1pe su1 idle vdd vdd pmos_lvt nfin=4 l=20n     ; 4 fins: series enable, off in idle; the data P's size, so the stack of two equals one 2-fin P
Nu1p au din su1 vdd pmos_lvt nfin=4 l=20n        ; 4 fins: data P, stacked (two 4-fin P in series ~ one 2-fin P)
Nu1n au din tu1 vss nmos_lvt nfin=3 l=20n        ; 3 fins: data N, stacked, P/N 4/3 for equal rise and fall
Nu1ne tu1 vdd vss vss nmos_lvt nfin=3 l=20n      ; 3 fins: always-on series N, keeps the U and D stage-1 stacks identical
Nu1ov au idle vss vss nmos_lvt nfin=1 l=20n      ; 1 fin: idle override to 0 (static)
* path U, stage 2
Nu2p bu au vdd vdd pmos_lvt nfin=7 l=20n         ; 7 fins: fan-out ~4 into the last stage, a sharp input edge for it
Nu2n bu au vss vss nmos_lvt nfin=6 l=20n         ; 6 fins: P/N 7/6 with the last stage's 28/22
* path U, stage 3 (last): drives leg U of drv (~29 fF of gates) and 1 fF of wire
Nu3p pu bu vdd vdd pmos_lvt nfin=28 l=20n        ; 28 fins: the gates (~29 fF, ~15 more behind drv's 1 kohm) near settled within a bit at ss: a pad edge after a run leaves at most 1.7 ps after one after a single bit; more puts ff's pad edge under 20 ps
Nu3n pu bu vss vss nmos_lvt nfin=22 l=20n        ; 22 fins: P/N 28/22 brings the pad's rise delay within 1 ps of its fall delay at tt, ss and ff, so a data rise at a falling clock edge leaves with the clock's fall
* path D, stage 1: ad = NOT din in data mode, forced high in idle
Nd1pe sd1 vss vdd vdd pmos_lvt nfin=4 l=20n      ; 4 fins: always-on series P, keeps the stacks identical to path U
Nd1p ad din sd1 vdd pmos_lvt nfin=4 l=20n        ; 4 fins: as Nu1p
Nd1n ad din td1 vss nmos_lvt nfin=3 l=20n        ; 3 fins: as Nu1n
Nd1ne td1 idleb vss vss nmos_lvt nfin=3 l=20n    ; 3 fins: series enable, off in idle
Nd1ov ad idleb vdd vdd pmos_lvt nfin=1 l=20n     ; 1 fin: idle override to 1 (static)
* path D, stage 2
Nd2p bd ad vdd vdd pmos_lvt nfin=7 l=20n         ; as Nu2p
Nd2n bd ad vss vss nmos_lvt nfin=6 l=20n         ; as Nu2n
* path D, stage 3 (last): drives leg D
Nd3p pd bd vdd vdd pmos_lvt nfin=28 l=20n        ; as Nu3p
Nd3n pd bd vss vss nmos_lvt nfin=22 l=20n        ; as Nu3n
* dinb: gate load equal to din (the two stage-1 data pairs), as a dummy inverter on a local
* node, so that its Miller share matches too and no device has drain and source shorted
Ndbp xdb dinb vdd vdd pmos_lvt nfin=8 l=20n       ; 8 fins: the two 4-fin data P gates on din
Ndbn xdb dinb vss vss nmos_lvt nfin=6 l=20n       ; 6 fins: the two 3-fin data N gates on din
Cw_idleb idleb vss {0.15f*cscale}
Cw_su1 su1 vss {0.15f*cscale}
Cw_tu1 tu1 vss {0.15f*cscale}
Cw_au au vss {0.15f*cscale}
Cw_bu bu vss {0.15f*cscale}
Cw_sd1 sd1 vss {0.15f*cscale}
Cw_td1 td1 vss {0.15f*cscale}
Cw_ad ad vss {0.15f*cscale}
Cw_bd bd vss {0.15f*cscale}
Cw_xdb xdb vss {0.15f*cscale}
.ends predrv
