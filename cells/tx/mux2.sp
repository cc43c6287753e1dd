.subckt mux2 a b s sb y vdd vss
* branch a (on while s=1)
Nap1 ap a vdd vdd pmos_lvt nfin=4 l=20n     ; 4 fins: p stack one fin above the n stack, so m rises as fast as it falls
Nap2 m sb ap vdd pmos_lvt nfin=4 l=20n      ; 4 fins: select device, same as its stack partner
Nan2 m s an vss nmos_lvt nfin=3 l=20n       ; 3 fins: select device; m edge ~6 ps into the output stage
Nan1 an a vss vss nmos_lvt nfin=3 l=20n     ; 3 fins: as Nan2
* branch b (on while s=0)
Nbp1 bp b vdd vdd pmos_lvt nfin=4 l=20n     ; 4 fins: same as branch a, both bits see the same edge
Nbp2 m s bp vdd pmos_lvt nfin=4 l=20n       ; 4 fins: select device
Nbn2 m sb bn vss nmos_lvt nfin=3 l=20n      ; 3 fins: select device
Nbn1 bn b vss vss nmos_lvt nfin=3 l=20n     ; 3 fins: as Nbn2
* output inverter: drives the pre-driver input (~2.5 fF with wire) at 16 Gb/s
Nop y m vdd vdd pmos_lvt nfin=6 l=20n       ; 6 fins: 8 ps (20-80 %) edge into 2.5 fF; P/N 6/5 sets rise delay = fall delay
Non y m vss vss nmos_lvt nfin=5 l=20n       ; 5 fins: with Nop, s-to-y 13.9 ps rising, 14.2 ps falling at tt
Cw_m m vss {0.15f*cscale}
Cw_ap ap vss {0.15f*cscale}
Cw_an an vss {0.15f*cscale}
Cw_bp bp vss {0.15f*cscale}
Cw_bn bn vss {0.15f*cscale}
.ends mux2
