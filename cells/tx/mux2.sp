.subckt mux2 a b s sb y vdd vss
* input inverters: each input drives its own node at all times, so no node of a branch keeps charge from earlier bits
Nia ai a vdd vdd pmos_lvt nfin=4 l=20n      ; 4 fins: same gate load on a (4 P + 3 N) as the stacked mux before, for the latches and efir
Nian ai a vss vss nmos_lvt nfin=3 l=20n     ; 3 fins: P/N 4/3, ai rises as fast as it falls
Nib bi b vdd vdd pmos_lvt nfin=4 l=20n      ; 4 fins: as Nia, both bits see the same edge
Nibn bi b vss vss nmos_lvt nfin=3 l=20n     ; 3 fins: as Nian
* select: transmission gates next to m, so the switching instant is set by s/sb
Nsan m s ai vss nmos_lvt nfin=3 l=20n       ; 3 fins: passes ai while s=1; the size of the earlier select device, so s carries the same fins
Nsap m sb ai vdd pmos_lvt nfin=4 l=20n      ; 4 fins: its P partner; s and sb each carry 3 N + 4 P fins, as before, and their kicks on m cancel
Nsbn m sb bi vss nmos_lvt nfin=3 l=20n      ; 3 fins: as Nsan, passes bi while s=0
Nsbp m s bi vdd pmos_lvt nfin=4 l=20n       ; 4 fins: as Nsap
* output inverter: drives the pre-driver inputs (two predrvs and wire in the lane) at 16 Gb/s
Nop y m vdd vdd pmos_lvt nfin=6 l=20n       ; 6 fins: 8 ps (20-80 %) edge into 2.5 fF; P/N 6/5 sets rise delay = fall delay
Non y m vss vss nmos_lvt nfin=5 l=20n       ; 5 fins: with Nop, s-to-y 13.0 ps rising, 13.2 ps falling at tt
Cw_m m vss {0.15f*cscale}
Cw_ai ai vss {0.15f*cscale}
Cw_bi bi vss {0.15f*cscale}
.ends mux2
