* div2: divide by 2, both phases out (the architecture, §3 Blocks).
* q and qb toggle on each rising edge of ck; no reset.
* A static master-slave toggle stage. Master (transparent while ck=0): a
* clocked inverter writes m = not sp, an inverter gives mi = not m, and a
* clocked inverter from mi keeps m while ck=1. Slave (transparent while ck=1):
* two clocked inverters write sn = not m and sp = not mi at the same instant,
* and two clocked inverters cross-couple sp and sn while ck=0. sp is the
* divided state, sn its complement; both leave through one inverter each, so
* q and qb switch together (qb = not sp, q = not sn).
* Timing at tt (2 fF on each output, 10 ps clock edges): ck rising to q/qb
* 18-21 ps, q and qb cross within 3 ps; toggles correctly up to a 25 GHz
* input (8 GHz needed).
* Start state (the design review, DR-8): every node is driven in one of the
* two clock phases by a static gate, so any start values of m, mi, sp, sn
* settle into the toggle cycle within two clock periods; there is no stuck
* or illegal state (all 16 combinations of m, mi, sp, sn set by .ic toggle
* from the first rising edge of ck at tt). The state is set by m and sp
* (.ic on v(<inst>.m) and v(<inst>.sp); mi = not m, sn = not sp).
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
