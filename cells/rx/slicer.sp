.subckt slicer inp inn ck tl0 tl1 tl2 tl3 tl4 tl5 th0 th1 th2 th3 th4 th5 cal q qb vdd vss
+ dv_cbn=0 dv_cbp=0 dv_spn=0 dv_spp=0 dv_snn=0 dv_snp=0 dv_scn=0 dv_scp=0
+ dv_sdn=0 dv_sdp=0 dv_ckbn=0 dv_ckbp=0 dv_kbn=0 dv_kbp=0 dv_ptl=0 dv_pip=0
+ dv_pin=0 dv_rdp=0 dv_rdn=0 dv_ntl=0 dv_nip=0 dv_nin=0 dv_tdl=0 dv_dp=0
+ dv_dn=0 dv_lna=0 dv_lnb=0 dv_lpa=0 dv_lpb=0 dv_rsoa=0 dv_rsob=0 dv_rsxp=0
+ dv_rsxn=0 dv_bfna=0 dv_bfpa=0 dv_bfnb=0 dv_bfpb=0 dv_sn1qb=0 dv_sn2qb=0 dv_sp1qb=0
+ dv_sp2qb=0 dv_sn1q=0 dv_sn2q=0 dv_sp1q=0 dv_sp2q=0 dv_hi5n=0 dv_hi5p=0 dv_hc0=0
+ dv_hh0=0 dv_hd0=0 dv_hc1=0 dv_hh1=0 dv_hd1=0 dv_hc2=0 dv_hh2=0 dv_hd2=0
+ dv_hc3=0 dv_hh3=0 dv_hd3=0 dv_hc4=0 dv_hh4=0 dv_hd4=0 dv_hc5=0 dv_hh5=0
+ dv_hd5=0 dv_li5n=0 dv_li5p=0 dv_lc0=0 dv_lh0=0 dv_ld0=0 dv_lc1=0 dv_lh1=0
+ dv_ld1=0 dv_lc2=0 dv_lh2=0 dv_ld2=0 dv_lc3=0 dv_lh3=0 dv_ld3=0 dv_lc4=0
+ dv_lh4=0 dv_ld4=0 dv_lc5=0 dv_lh5=0 dv_ld5=0
* mismatch: one delvtrand per transistor (volts) above, set by a bench; 0 is the nominal device
* CAL SWITCH (R-11): series pass gates to the input devices; cal = 1 puts inp on both gates
Ncbn calb cal vss vss nmos_slvt nfin=1 l=20n delvtrand={dv_cbn}   $ 1 fin: static complement of cal
Ncbp calb cal vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_cbp}
* inp to gp, always on: the twin of the inn gate, so that cal = 0 delays both inputs alike
Nspn inp vdd gp vss nmos_slvt nfin=4 l=20n delvtrand={dv_spn}   $ 4 fins: about 1.5 kOhm at VDD/2: ~2 ps into the input gates, and less kickback and noise
Nspp inp vss gp vdd pmos_slvt nfin=4 l=20n delvtrand={dv_spp}   $ 4 fins: carries the upper half of VDD/8..7VDD/8
* inn to gn, open while cal = 1 (same sizes as the inp gate)
Nsnn inn calb gn vss nmos_slvt nfin=4 l=20n delvtrand={dv_snn}
Nsnp inn cal gn vdd pmos_slvt nfin=4 l=20n delvtrand={dv_snp}
* the short: inp to gn while cal = 1, the twin of the inp gate, so both input gates see the line
* through the same resistance (a short from gp would leave gn behind on every kickback)
Nscn inp cal gn vss nmos_slvt nfin=4 l=20n delvtrand={dv_scn}
Nscp inp calb gn vdd pmos_slvt nfin=4 l=20n delvtrand={dv_scp}
* inn to gp, always off: gives gp the off-switch load that the short gives gn, and inn the one it gives inp
Nsdn inn vss gp vss nmos_slvt nfin=4 l=20n delvtrand={dv_sdn}
Nsdp inn vdd gp vdd pmos_slvt nfin=4 l=20n delvtrand={dv_sdp}
* CLOCKS: ckb starts the PMOS half, kb kicks the trim plates
Nckbn ckb ck vss vss nmos_slvt nfin=3 l=20n delvtrand={dv_ckbn}   $ 3 fins: ckb falls ~5 ps after ck into ~1.2 fF
Nckbp ckb ck vdd vdd pmos_slvt nfin=4 l=20n delvtrand={dv_ckbp}   $ 4 fins: ckb back high within the reset phase
Nkbn kb ck vss vss nmos_slvt nfin=4 l=20n delvtrand={dv_kbn}   $ 4 fins: kb falls as dpp/dpn are let go, before either half has integrated
Nkbp kb ck vdd vdd pmos_slvt nfin=4 l=20n delvtrand={dv_kbp}   $ 4 fins: kb back high within the reset phase
* PMOS HALF: dynamic PMOS pair, outputs dpp/dpn reset low
Nptl sp ckb vdd vdd pmos_slvt nfin=12 l=20n delvtrand={dv_ptl}   $ 12 fins: tail drops < 100 mV at VDD/8
Npip dpp gp sp vdd pmos_slvt nfin=12 l=20n delvtrand={dv_pip}   $ 12 fins: 7.8 mV sigma each, carries the decision at VDD/4
Npin dpn gn sp vdd pmos_slvt nfin=12 l=20n delvtrand={dv_pin}
Nrdp dpp ckb vss vss nmos_slvt nfin=2 l=20n delvtrand={dv_rdp}   $ 2 fins: clears dpp (~1.5 fF) within the reset phase
Nrdn dpn ckb vss vss nmos_slvt nfin=2 l=20n delvtrand={dv_rdn}
* NMOS HALF: StrongARM pair on its own tail; Ndp/Ndn bring the PMOS half onto xp/xn through theirs
Nntl tn ck vss vss nmos_slvt nfin=6 l=20n delvtrand={dv_ntl}   $ 6 fins: limits the pair's current at 3VDD/4, so it integrates longer before the latch fires
Nnip xp gp tn vss nmos_slvt nfin=12 l=20n delvtrand={dv_nip}   $ 12 fins: 7.8 mV sigma each
Nnin xn gn tn vss nmos_slvt nfin=12 l=20n delvtrand={dv_nin}
Ntdl td ck vss vss nmos_slvt nfin=12 l=20n delvtrand={dv_tdl}   $ 12 fins: apart from tn, so the PMOS half keeps its full current at VDD/4
Ndp xp dpn td vss nmos_slvt nfin=10 l=20n delvtrand={dv_dp}   $ 10 fins: discharges xp in ~5 ps once dpn is up
Ndn xn dpp td vss nmos_slvt nfin=10 l=20n delvtrand={dv_dn}
* LATCH: oa/ob reset high; oa falls when inp > inn
Nlna oa ob xp vss nmos_slvt nfin=12 l=20n delvtrand={dv_lna}   $ 12 fins: its mismatch is the largest term at 3VDD/4 (7.8 mV sigma)
Nlnb ob oa xn vss nmos_slvt nfin=12 l=20n delvtrand={dv_lnb}
Nlpa oa ob vdd vdd pmos_slvt nfin=7 l=20n delvtrand={dv_lpa}   $ 7 fins: ~0.6 of the NMOS keeps the trip point low
Nlpb ob oa vdd vdd pmos_slvt nfin=7 l=20n delvtrand={dv_lpb}
Nrsoa oa ck vdd vdd pmos_slvt nfin=2 l=20n delvtrand={dv_rsoa}   $ 2 fins: resets oa within ~15 ps of ck falling
Nrsob ob ck vdd vdd pmos_slvt nfin=2 l=20n delvtrand={dv_rsob}
Nrsxp xp ck vdd vdd pmos_slvt nfin=2 l=20n delvtrand={dv_rsxp}   $ 2 fins: resets xp fully, no memory of the last decision
Nrsxn xn ck vdd vdd pmos_slvt nfin=2 l=20n delvtrand={dv_rsxn}
* OUTPUT: inverters give oa/ob a load independent of the held decision
Nbfna ia oa vss vss nmos_slvt nfin=3 l=20n delvtrand={dv_bfna}   $ 3 fins: drives the SR latch input in ~3 ps
Nbfpa ia oa vdd vdd pmos_slvt nfin=4 l=20n delvtrand={dv_bfpa}   $ 4 fins: ia rises as oa falls, the critical edge
Nbfnb ib ob vss vss nmos_slvt nfin=3 l=20n delvtrand={dv_bfnb}
Nbfpb ib ob vdd vdd pmos_slvt nfin=4 l=20n delvtrand={dv_bfpb}
* NOR SR latch: ia high sets q, ib high resets it; q holds through the reset phase
Nsn1qb qb ia vss vss nmos_slvt nfin=4 l=20n delvtrand={dv_sn1qb}   $ 4 fins: pulls qb down fast into 2 fF
Nsn2qb qb q vss vss nmos_slvt nfin=4 l=20n delvtrand={dv_sn2qb}   $ 4 fins: holding side
Nsp1qb mqb ia vdd vdd pmos_slvt nfin=6 l=20n delvtrand={dv_sp1qb}   $ 6 fins: stacked pull-up, 1.5x the NMOS
Nsp2qb qb q mqb vdd pmos_slvt nfin=6 l=20n delvtrand={dv_sp2qb}
Nsn1q q ib vss vss nmos_slvt nfin=4 l=20n delvtrand={dv_sn1q}
Nsn2q q qb vss vss nmos_slvt nfin=4 l=20n delvtrand={dv_sn2q}
Nsp1q mq ib vdd vdd pmos_slvt nfin=6 l=20n delvtrand={dv_sp1q}
Nsp2q q qb mq vdd pmos_slvt nfin=6 l=20n delvtrand={dv_sp2q}
* TRIM th, mostly the NMOS half: about 2.0 mV a code at 3VDD/4, 1.6 at VDD/4 (ss).
* A plate whose bit is set falls with kb; bits 0..4 (18 aF x 2^k) kick xp, bit 5 CLEAR kicks
* 32 units onto xn: code 32 kicks nothing, and the kick on xp minus xn is (code - 32) units.
* Plates whose bit is off are held at VDD, so xp and xn each carry 32 units at every code.
Nhi5n th5b th5 vss vss nmos_lvt nfin=1 l=20n delvtrand={dv_hi5n}   $ 1 fin: static complement of th5
Nhi5p th5b th5 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dv_hi5p}
Nhc0 gh0 ck vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_hc0}   $ 1 fin: precharges the plate in the reset phase
Nhh0 gh0 th0 vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_hh0}   $ 1 fin: holds the plate while its bit is off, R x C alike for every weight
Nhd0 gh0 th0 kb vss nmos_slvt nfin=1 l=20n delvtrand={dv_hd0}   $ 1 fin: the same ~2 ps fall for every weight
Ch0 xp gh0 {18e-18*cscale}
Nhc1 gh1 ck vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_hc1}
Nhh1 gh1 th1 vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_hh1}   $ 1 fin: holds the plate while its bit is off
Nhd1 gh1 th1 kb vss nmos_slvt nfin=1 l=20n delvtrand={dv_hd1}
Ch1 xp gh1 {36e-18*cscale}
Nhc2 gh2 ck vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_hc2}
Nhh2 gh2 th2 vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_hh2}   $ 1 fin: holds the plate while its bit is off
Nhd2 gh2 th2 kb vss nmos_slvt nfin=1 l=20n delvtrand={dv_hd2}
Ch2 xp gh2 {72e-18*cscale}
Nhc3 gh3 ck vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_hc3}
Nhh3 gh3 th3 vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_hh3}   $ 1 fin: holds the plate while its bit is off
Nhd3 gh3 th3 kb vss nmos_slvt nfin=1 l=20n delvtrand={dv_hd3}
Ch3 xp gh3 {144e-18*cscale}
Nhc4 gh4 ck vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_hc4}
Nhh4 gh4 th4 vdd vdd pmos_slvt nfin=2 l=20n delvtrand={dv_hh4}   $ 2 fins: holds the plate while its bit is off, R x C alike for every weight
Nhd4 gh4 th4 kb vss nmos_slvt nfin=2 l=20n delvtrand={dv_hd4}   $ 2 fins: the same ~2 ps fall for every weight
Ch4 xp gh4 {288e-18*cscale}
Nhc5 gh5 ck vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_hc5}
Nhh5 gh5 th5b vdd vdd pmos_slvt nfin=3 l=20n delvtrand={dv_hh5}   $ 3 fins: holds the plate while its bit is off, R x C alike for every weight
Nhd5 gh5 th5b kb vss nmos_slvt nfin=3 l=20n delvtrand={dv_hd5}   $ 3 fins: the same ~2 ps fall for every weight
Ch5 xn gh5 {576e-18*cscale}
Chs xp vdd {18e-18*cscale}   $ the 32nd unit on xp, static
* TRIM tl, the PMOS half only: about 1.4 mV a code at VDD/4, 0.35 at VDD/2, under 0.1 at 3VDD/4 (ss).
* A plate whose bit is set falls with kb; bits 0..4 (16 aF x 2^k) kick dpp, bit 5 CLEAR kicks
* 32 units onto dpn: code 32 kicks nothing, and the kick on dpp minus dpn is (code - 32) units.
* Plates whose bit is off are held at VDD, so dpp and dpn each carry 32 units at every code.
Nli5n tl5b tl5 vss vss nmos_lvt nfin=1 l=20n delvtrand={dv_li5n}   $ 1 fin: static complement of tl5
Nli5p tl5b tl5 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dv_li5p}
Nlc0 gl0 ck vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_lc0}   $ 1 fin: precharges the plate in the reset phase
Nlh0 gl0 tl0 vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_lh0}   $ 1 fin: holds the plate while its bit is off, R x C alike for every weight
Nld0 gl0 tl0 kb vss nmos_slvt nfin=1 l=20n delvtrand={dv_ld0}   $ 1 fin: the same ~2 ps fall for every weight
Cl0 dpp gl0 {16e-18*cscale}
Cln0 xp gl0 {2.56e-18*cscale}   $ 0.16 of the plate onto the far x node: cancels the kick that Ndp/Ndn's gate-drain capacitance carries to xp/xn
Nlc1 gl1 ck vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_lc1}
Nlh1 gl1 tl1 vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_lh1}   $ 1 fin: holds the plate while its bit is off
Nld1 gl1 tl1 kb vss nmos_slvt nfin=1 l=20n delvtrand={dv_ld1}
Cl1 dpp gl1 {32e-18*cscale}
Cln1 xp gl1 {5.12e-18*cscale}
Nlc2 gl2 ck vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_lc2}
Nlh2 gl2 tl2 vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_lh2}   $ 1 fin: holds the plate while its bit is off
Nld2 gl2 tl2 kb vss nmos_slvt nfin=1 l=20n delvtrand={dv_ld2}
Cl2 dpp gl2 {64e-18*cscale}
Cln2 xp gl2 {10.24e-18*cscale}
Nlc3 gl3 ck vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_lc3}
Nlh3 gl3 tl3 vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_lh3}   $ 1 fin: holds the plate while its bit is off
Nld3 gl3 tl3 kb vss nmos_slvt nfin=1 l=20n delvtrand={dv_ld3}
Cl3 dpp gl3 {128e-18*cscale}
Cln3 xp gl3 {20.48e-18*cscale}
Nlc4 gl4 ck vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_lc4}
Nlh4 gl4 tl4 vdd vdd pmos_slvt nfin=2 l=20n delvtrand={dv_lh4}   $ 2 fins: holds the plate while its bit is off, R x C alike for every weight
Nld4 gl4 tl4 kb vss nmos_slvt nfin=2 l=20n delvtrand={dv_ld4}   $ 2 fins: the same ~2 ps fall for every weight
Cl4 dpp gl4 {256e-18*cscale}
Cln4 xp gl4 {40.96e-18*cscale}
Nlc5 gl5 ck vdd vdd pmos_slvt nfin=1 l=20n delvtrand={dv_lc5}
Nlh5 gl5 tl5b vdd vdd pmos_slvt nfin=3 l=20n delvtrand={dv_lh5}   $ 3 fins: holds the plate while its bit is off, R x C alike for every weight
Nld5 gl5 tl5b kb vss nmos_slvt nfin=3 l=20n delvtrand={dv_ld5}   $ 3 fins: the same ~2 ps fall for every weight
Cl5 dpn gl5 {512e-18*cscale}
Cln5 xn gl5 {81.92e-18*cscale}
Cls dpp vdd {16e-18*cscale}   $ the 32nd unit on dpp, static
* WIRE LOADS of the local nets
Cw_calb calb vss {0.15f*cscale}
Cw_ckb ckb vss {0.15f*cscale}
Cw_dpn dpn vss {0.15f*cscale}
Cw_dpp dpp vss {0.15f*cscale}
Cw_gh0 gh0 vss {0.15f*cscale}
Cw_gh1 gh1 vss {0.15f*cscale}
Cw_gh2 gh2 vss {0.15f*cscale}
Cw_gh3 gh3 vss {0.15f*cscale}
Cw_gh4 gh4 vss {0.15f*cscale}
Cw_gh5 gh5 vss {0.15f*cscale}
Cw_gl0 gl0 vss {0.15f*cscale}
Cw_gl1 gl1 vss {0.15f*cscale}
Cw_gl2 gl2 vss {0.15f*cscale}
Cw_gl3 gl3 vss {0.15f*cscale}
Cw_gl4 gl4 vss {0.15f*cscale}
Cw_gl5 gl5 vss {0.15f*cscale}
Cw_gn gn vss {0.15f*cscale}
Cw_gp gp vss {0.15f*cscale}
Cw_ia ia vss {0.15f*cscale}
Cw_ib ib vss {0.15f*cscale}
Cw_kb kb vss {0.15f*cscale}
Cw_mq mq vss {0.15f*cscale}
Cw_mqb mqb vss {0.15f*cscale}
Cw_oa oa vss {0.15f*cscale}
Cw_ob ob vss {0.15f*cscale}
Cw_sp sp vss {0.15f*cscale}
Cw_td td vss {0.15f*cscale}
Cw_th5b th5b vss {0.15f*cscale}
Cw_tl5b tl5b vss {0.15f*cscale}
Cw_tn tn vss {0.15f*cscale}
Cw_xn xn vss {0.15f*cscale}
Cw_xp xp vss {0.15f*cscale}
.ends slicer
