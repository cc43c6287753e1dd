.subckt div2 ck ckb q qb vdd vss
* master write (on while ck=0)
Nmwp1 mwp sp vdd vdd pmos_lvt nfin=2 l=20n     ; 2 fins: 8 GHz input, master settles in ~10 ps of the 62.5 ps half period
Nmwp2 m ck mwp vdd pmos_lvt nfin=2 l=20n       ; 2 fins: same as its stack partner
Nmwn2 m ckb mwn vss nmos_lvt nfin=2 l=20n      ; 2 fins: as above
Nmwn1 mwn sp vss vss nmos_lvt nfin=2 l=20n     ; 2 fins: as above
* master inverter
Nmip mi m vdd vdd pmos_lvt nfin=2 l=20n        ; 2 fins: drives the slave write gate and the master keeper
Nmin mi m vss vss nmos_lvt nfin=2 l=20n        ; 2 fins: as above
* master keeper (on while ck=1)
Nmkp1 mkp mi vdd vdd pmos_lvt nfin=1 l=20n     ; 1 fin: keeper, minimum
Nmkp2 m ckb mkp vdd pmos_lvt nfin=1 l=20n      ; 1 fin: minimum clock load
Nmkn2 m ck mkn vss nmos_lvt nfin=1 l=20n       ; 1 fin: minimum clock load
Nmkn1 mkn mi vss vss nmos_lvt nfin=1 l=20n     ; 1 fin: keeper, minimum
* slave write of sn = not m (on while ck=1)
Nsnp1 snp m vdd vdd pmos_lvt nfin=2 l=20n      ; 2 fins: ck to sn in ~7 ps against the keeper and output inverter
Nsnp2 sn ckb snp vdd pmos_lvt nfin=2 l=20n     ; 2 fins: as above
Nsnn2 sn ck snn vss nmos_lvt nfin=2 l=20n      ; 2 fins: as above
Nsnn1 snn m vss vss nmos_lvt nfin=2 l=20n      ; 2 fins: as above
* slave write of sp = not mi (on while ck=1)
Nspp1 spp mi vdd vdd pmos_lvt nfin=3 l=20n     ; 3 fins: sp also drives the master write (4 more fins than sn), one fin more keeps sp and sn together
Nspp2 sp ckb spp vdd pmos_lvt nfin=3 l=20n     ; 3 fins: as Nspp1
Nspn2 sp ck spn vss nmos_lvt nfin=3 l=20n      ; 3 fins: as Nspp1
Nspn1 spn mi vss vss nmos_lvt nfin=3 l=20n     ; 3 fins: as Nspp1
* slave keepers, sp and sn cross-coupled (on while ck=0)
Nkap1 kap sn vdd vdd pmos_lvt nfin=1 l=20n     ; 1 fin: keeper of sp, minimum
Nkap2 sp ck kap vdd pmos_lvt nfin=1 l=20n      ; 1 fin: minimum clock load
Nkan2 sp ckb kan vss nmos_lvt nfin=1 l=20n     ; 1 fin: minimum clock load
Nkan1 kan sn vss vss nmos_lvt nfin=1 l=20n     ; 1 fin: keeper of sp, minimum
Nkbp1 kbp sp vdd vdd pmos_lvt nfin=1 l=20n     ; 1 fin: keeper of sn, minimum
Nkbp2 sn ck kbp vdd pmos_lvt nfin=1 l=20n      ; 1 fin: minimum clock load
Nkbn2 sn ckb kbn vss nmos_lvt nfin=1 l=20n     ; 1 fin: minimum clock load
Nkbn1 kbn sp vss vss nmos_lvt nfin=1 l=20n     ; 1 fin: keeper of sn, minimum
* output inverters: each drives the clock of a latch-mux stage (~8 fF)
Noqp q sn vdd vdd pmos_lvt nfin=3 l=20n        ; 3 fins: ~10 ps edge into ~8 fF of latch clock gates
Noqn q sn vss vss nmos_lvt nfin=3 l=20n        ; 3 fins: rise = fall
Noqbp qb sp vdd vdd pmos_lvt nfin=3 l=20n      ; 3 fins: same as q, so q and qb cross together
Noqbn qb sp vss vss nmos_lvt nfin=3 l=20n      ; 3 fins: as above
* wire loads of the local nets
Cw_m m vss {0.15f*cscale}
Cw_mi mi vss {0.15f*cscale}
Cw_sp sp vss {0.15f*cscale}
Cw_sn sn vss {0.15f*cscale}
Cw_mwp mwp vss {0.15f*cscale}
Cw_mwn mwn vss {0.15f*cscale}
Cw_mkp mkp vss {0.15f*cscale}
Cw_mkn mkn vss {0.15f*cscale}
Cw_snp snp vss {0.15f*cscale}
Cw_snn snn vss {0.15f*cscale}
Cw_spp spp vss {0.15f*cscale}
Cw_spn spn vss {0.15f*cscale}
Cw_kap kap vss {0.15f*cscale}
Cw_kan kan vss {0.15f*cscale}
Cw_kbp kbp vss {0.15f*cscale}
Cw_kbn kbn vss {0.15f*cscale}
.ends div2
