* slicer: complementary-input StrongARM with an SR latch, one receive sampler.
*
* Ports (the architecture, §3 Blocks): inp inn ck t0 t1 t2 t3 t4 t5 q qb vdd vss
*   inp   the line (pad) voltage; inn the replica reference. Both ride on this
*         lane's own data near VDD/4 or 3*VDD/4; the slicer works from VDD/8 to
*         7*VDD/8 of common mode (the design review, DR-1).
*   ck    sampling clock. The RISING edge of ck starts the evaluation: ck high
*         (62.5 ps) is evaluation, ck low is reset. sa0 gets ck and decides at
*         its rising edge, sa1 gets ckb and so decides at ck's falling edge.
*         The inverted clock for the PMOS half is made inside (ckb).
*   q qb  q = 1 when inp > inn at the rising edge. The SR latch holds q/qb for
*         the whole 125 ps clock period: q is valid from about 40 ps after the
*         rising edge at tt (5 mV input, worst sign and common mode) to the
*         same point after the next rising edge; q changes at most once a period.
*   t5..t0 offset trim, t5 the MSB. Code 32 is the untrimmed (balanced) state;
*         a higher code moves the threshold to negative inp - inn (about
*         -1.9 mV per code at 3*VDD/4, -3.0 at VDD/4), so code 63 shows the most negative offset and
*         code 0 the most positive one; monotonic by construction.
*
* Structure.
*   NMOS half: the classic StrongARM: tail Nntl, input pair Nnip/Nnin
*     discharging the integration nodes xp/xn, latch Nlna/Nlnb + Nlpa/Nlpb,
*     reset PMOS on oa, ob, xp, xn. It carries the decision at high common mode.
*   PMOS half: a dynamic PMOS pair (tail Nptl on ckb, inputs Npip/Npin, reset
*     to vss) whose outputs dpp/dpn rise during evaluation and drive a second
*     NMOS pair Ndp/Ndn onto the same integration nodes xp/xn. At VDD/4 the
*     NMOS inputs sit near their threshold and the PMOS pair (Vsg ~ 0.5 V)
*     carries the decision; both currents integrate on xp/xn, so one latch
*     resolves at every common mode in between.
*   Output: inverters ia/ib give oa/ob a load that does not depend on the held
*     decision (a NAND SR latch on oa/ob loads them by state and gave about
*     10 mV of hysteresis), then a NOR SR latch holds q/qb through reset.
*   Trim: binary-weighted charge injection onto the integration nodes. For bit
*     k, a NAND of ck and tk (p side) or of ck and its complement (n side) falls
*     at the start of evaluation and couples a step of 2^k * 9 aF * VDD into xp
*     or xn through an ideal capacitor. The weights are exact (the gates' own
*     wire loads are not on xp/xn), every code injects the same total, and a
*     fixed unit on xn driven by ckb balances code 32 (32 units each side).
*     Charge on xp/xn trims both halves at once, since the PMOS half's current
*     also integrates there.
*
* Mismatch: delvtrand ~ N(0, 27 mV/sqrt(nfin)) gives each 12-fin input device
* 7.8 mV, an input pair 11 mV; the latch devices enter divided by the
* integration gain. Six seeds at tt gave about 16 mV rms at both levels.
* Input gate capacitance (AC, 1 GHz, tt, each of inp and inn): 0.48 fF in reset,
* 1.1 to 1.4 fF in evaluation over VDD/8..7*VDD/8 (12 NMOS + 12 PMOS fins).

.subckt slicer inp inn ck t0 t1 t2 t3 t4 t5 q qb vdd vss
* internal clock for the PMOS half
Nckbn ckb ck vss vss nmos_slvt nfin=3 l=20n   $ 3 fins: ckb falls ~5 ps after ck into ~1.2 fF (Nptl gate, two resets)
Nckbp ckb ck vdd vdd pmos_slvt nfin=4 l=20n   $ 4 fins: ckb back high within the reset phase
* PMOS half: dynamic PMOS pair, outputs dpp/dpn reset low
Nptl sp ckb vdd vdd pmos_slvt nfin=12 l=20n   $ 12 fins: tail as wide as one input so it drops < 100 mV at VDD/8
Npip dpp inp sp vdd pmos_slvt nfin=12 l=20n   $ 12 fins: 11 mV pair sigma for mismatch; ~0.45 fF gate on inp
Npin dpn inn sp vdd pmos_slvt nfin=12 l=20n   $ 12 fins: matches Npip
Nrdp dpp ckb vss vss nmos_slvt nfin=2 l=20n   $ 2 fins: clears dpp (< 1 fF) well within the 62.5 ps reset
Nrdn dpn ckb vss vss nmos_slvt nfin=2 l=20n   $ 2 fins: matches Nrdp
* NMOS half: StrongARM input stage; Ndp/Ndn bring the PMOS half onto xp/xn
Nntl tn ck vss vss nmos_slvt nfin=16 l=20n    $ 16 fins: tail carries both NMOS pairs; keeps tn < 60 mV at VDD/4
Nnip xp inp tn vss nmos_slvt nfin=12 l=20n    $ 12 fins: 11 mV pair sigma; ~0.45 fF gate on inp
Nnin xn inn tn vss nmos_slvt nfin=12 l=20n    $ 12 fins: matches Nnip
Ndp xp dpn tn vss nmos_slvt nfin=8 l=20n      $ 8 fins: with dp near VDD at low common mode, discharges xp in ~5 ps
Ndn xn dpp tn vss nmos_slvt nfin=8 l=20n      $ 8 fins: matches Ndp
* regenerative latch, outputs oa/ob reset high; oa falls when inp > inn
Nlna oa ob xp vss nmos_slvt nfin=6 l=20n      $ 6 fins: regeneration time constant ~3 ps on oa (~1.5 fF)
Nlnb ob oa xn vss nmos_slvt nfin=6 l=20n      $ 6 fins: matches Nlna
Nlpa oa ob vdd vdd pmos_slvt nfin=4 l=20n     $ 4 fins: restores the high side; 2/3 of the NMOS keeps the trip point low
Nlpb ob oa vdd vdd pmos_slvt nfin=4 l=20n     $ 4 fins: matches Nlpa
Nrsoa oa ck vdd vdd pmos_slvt nfin=2 l=20n    $ 2 fins: resets oa within ~15 ps of ck falling
Nrsob ob ck vdd vdd pmos_slvt nfin=2 l=20n    $ 2 fins: matches Nrsoa
Nrsxp xp ck vdd vdd pmos_slvt nfin=2 l=20n    $ 2 fins: resets xp (no memory of the last decision)
Nrsxn xn ck vdd vdd pmos_slvt nfin=2 l=20n    $ 2 fins: matches Nrsxp
* output inverters: a state-independent load on oa/ob
Nbfna ia oa vss vss nmos_slvt nfin=3 l=20n    $ 3 fins: drives the SR latch input (~0.8 fF) in ~3 ps
Nbfpa ia oa vdd vdd pmos_slvt nfin=4 l=20n    $ 4 fins: ia rises as oa falls, the critical edge
Nbfnb ib ob vss vss nmos_slvt nfin=3 l=20n    $ 3 fins: matches Nbfna
Nbfpb ib ob vdd vdd pmos_slvt nfin=4 l=20n    $ 4 fins: matches Nbfpa
* NOR SR latch: ia high sets q, ib high resets it; holds through reset
Nsn1qb qb ia vss vss nmos_slvt nfin=4 l=20n   $ 4 fins: pulls qb down fast into the 2 fF next-stage load
Nsn2qb qb q vss vss nmos_slvt nfin=4 l=20n    $ 4 fins: holding side, as the set side
Nsp1qb mqb ia vdd vdd pmos_slvt nfin=6 l=20n  $ 6 fins: stacked pull-up, 1.5x NMOS for the stack
Nsp2qb qb q mqb vdd pmos_slvt nfin=6 l=20n    $ 6 fins: as Nsp1qb
Nsn1q q ib vss vss nmos_slvt nfin=4 l=20n     $ 4 fins: as Nsn1qb
Nsn2q q qb vss vss nmos_slvt nfin=4 l=20n     $ 4 fins: as Nsn2qb
Nsp1q mq ib vdd vdd pmos_slvt nfin=6 l=20n    $ 6 fins: as Nsp1qb (q rises 2 gates after ia: the slow sign)
Nsp2q q qb mq vdd pmos_slvt nfin=6 l=20n      $ 6 fins: as Nsp2qb
* offset trim: per bit a static complement, then two NANDs with ck whose
* falling step couples 2^k units (9 aF) into xp (tk = 1) or xn (tk = 0)
Ntin0 tb0 t0 vss vss nmos_lvt nfin=1 l=20n    $ 1 fin: static complement of t0
Ntip0 tb0 t0 vdd vdd pmos_lvt nfin=1 l=20n    $ 1 fin: static
Ngp1p0 gp0 ck vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: restores gp0 during reset (not timed)
Ngp2p0 gp0 t0 vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: holds gp0 high when the bit is off
Ngn1p0 gp0 ck mgp0 vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): same ~5 ps fall for every weight (9 aF + 0.2 fF)
Ngn2p0 mgp0 t0 vss vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): as above
Ctxp0 xp gp0 {9e-18*cscale}   $ weight 2^0 units
Ngp1n0 gn0 ck vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: restores gn0 during reset (not timed)
Ngp2n0 gn0 tb0 vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: holds gn0 high when the bit is off
Ngn1n0 gn0 ck mgn0 vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): same ~5 ps fall for every weight (9 aF + 0.2 fF)
Ngn2n0 mgn0 tb0 vss vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): as above
Ctxn0 xn gn0 {9e-18*cscale}   $ weight 2^0 units
Ntin1 tb1 t1 vss vss nmos_lvt nfin=1 l=20n    $ 1 fin: static complement of t1
Ntip1 tb1 t1 vdd vdd pmos_lvt nfin=1 l=20n    $ 1 fin: static
Ngp1p1 gp1 ck vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: restores gp1 during reset (not timed)
Ngp2p1 gp1 t1 vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: holds gp1 high when the bit is off
Ngn1p1 gp1 ck mgp1 vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): same ~5 ps fall for every weight (18 aF + 0.2 fF)
Ngn2p1 mgp1 t1 vss vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): as above
Ctxp1 xp gp1 {18e-18*cscale}   $ weight 2^1 units
Ngp1n1 gn1 ck vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: restores gn1 during reset (not timed)
Ngp2n1 gn1 tb1 vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: holds gn1 high when the bit is off
Ngn1n1 gn1 ck mgn1 vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): same ~5 ps fall for every weight (18 aF + 0.2 fF)
Ngn2n1 mgn1 tb1 vss vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): as above
Ctxn1 xn gn1 {18e-18*cscale}   $ weight 2^1 units
Ntin2 tb2 t2 vss vss nmos_lvt nfin=1 l=20n    $ 1 fin: static complement of t2
Ntip2 tb2 t2 vdd vdd pmos_lvt nfin=1 l=20n    $ 1 fin: static
Ngp1p2 gp2 ck vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: restores gp2 during reset (not timed)
Ngp2p2 gp2 t2 vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: holds gp2 high when the bit is off
Ngn1p2 gp2 ck mgp2 vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): same ~5 ps fall for every weight (36 aF + 0.2 fF)
Ngn2p2 mgp2 t2 vss vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): as above
Ctxp2 xp gp2 {36e-18*cscale}   $ weight 2^2 units
Ngp1n2 gn2 ck vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: restores gn2 during reset (not timed)
Ngp2n2 gn2 tb2 vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: holds gn2 high when the bit is off
Ngn1n2 gn2 ck mgn2 vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): same ~5 ps fall for every weight (36 aF + 0.2 fF)
Ngn2n2 mgn2 tb2 vss vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): as above
Ctxn2 xn gn2 {36e-18*cscale}   $ weight 2^2 units
Ntin3 tb3 t3 vss vss nmos_lvt nfin=1 l=20n    $ 1 fin: static complement of t3
Ntip3 tb3 t3 vdd vdd pmos_lvt nfin=1 l=20n    $ 1 fin: static
Ngp1p3 gp3 ck vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: restores gp3 during reset (not timed)
Ngp2p3 gp3 t3 vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: holds gp3 high when the bit is off
Ngn1p3 gp3 ck mgp3 vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): same ~5 ps fall for every weight (72 aF + 0.2 fF)
Ngn2p3 mgp3 t3 vss vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): as above
Ctxp3 xp gp3 {72e-18*cscale}   $ weight 2^3 units
Ngp1n3 gn3 ck vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: restores gn3 during reset (not timed)
Ngp2n3 gn3 tb3 vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: holds gn3 high when the bit is off
Ngn1n3 gn3 ck mgn3 vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): same ~5 ps fall for every weight (72 aF + 0.2 fF)
Ngn2n3 mgn3 tb3 vss vss nmos_slvt nfin=1 l=20n   $ 1 fin(s): as above
Ctxn3 xn gn3 {72e-18*cscale}   $ weight 2^3 units
Ntin4 tb4 t4 vss vss nmos_lvt nfin=1 l=20n    $ 1 fin: static complement of t4
Ntip4 tb4 t4 vdd vdd pmos_lvt nfin=1 l=20n    $ 1 fin: static
Ngp1p4 gp4 ck vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: restores gp4 during reset (not timed)
Ngp2p4 gp4 t4 vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: holds gp4 high when the bit is off
Ngn1p4 gp4 ck mgp4 vss nmos_slvt nfin=2 l=20n   $ 2 fin(s): same ~5 ps fall for every weight (144 aF + 0.2 fF)
Ngn2p4 mgp4 t4 vss vss nmos_slvt nfin=2 l=20n   $ 2 fin(s): as above
Ctxp4 xp gp4 {144e-18*cscale}   $ weight 2^4 units
Ngp1n4 gn4 ck vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: restores gn4 during reset (not timed)
Ngp2n4 gn4 tb4 vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: holds gn4 high when the bit is off
Ngn1n4 gn4 ck mgn4 vss nmos_slvt nfin=2 l=20n   $ 2 fin(s): same ~5 ps fall for every weight (144 aF + 0.2 fF)
Ngn2n4 mgn4 tb4 vss vss nmos_slvt nfin=2 l=20n   $ 2 fin(s): as above
Ctxn4 xn gn4 {144e-18*cscale}   $ weight 2^4 units
Ntin5 tb5 t5 vss vss nmos_lvt nfin=1 l=20n    $ 1 fin: static complement of t5
Ntip5 tb5 t5 vdd vdd pmos_lvt nfin=1 l=20n    $ 1 fin: static
Ngp1p5 gp5 ck vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: restores gp5 during reset (not timed)
Ngp2p5 gp5 t5 vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: holds gp5 high when the bit is off
Ngn1p5 gp5 ck mgp5 vss nmos_slvt nfin=2 l=20n   $ 2 fin(s): same ~5 ps fall for every weight (288 aF + 0.2 fF)
Ngn2p5 mgp5 t5 vss vss nmos_slvt nfin=2 l=20n   $ 2 fin(s): as above
Ctxp5 xp gp5 {288e-18*cscale}   $ weight 2^5 units
Ngp1n5 gn5 ck vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: restores gn5 during reset (not timed)
Ngp2n5 gn5 tb5 vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: holds gn5 high when the bit is off
Ngn1n5 gn5 ck mgn5 vss nmos_slvt nfin=2 l=20n   $ 2 fin(s): same ~5 ps fall for every weight (288 aF + 0.2 fF)
Ngn2n5 mgn5 tb5 vss vss nmos_slvt nfin=2 l=20n   $ 2 fin(s): as above
Ctxn5 xn gn5 {288e-18*cscale}   $ weight 2^5 units
Ctxf xn ckb {9e-18*cscale}   $ one fixed unit on xn: code 32 injects 32 units on each side
* wire loads of the internal nets
Cw_ckb ckb vss {0.15f*cscale}
Cw_sp sp vss {0.15f*cscale}
Cw_dpp dpp vss {0.15f*cscale}
Cw_dpn dpn vss {0.15f*cscale}
Cw_tn tn vss {0.15f*cscale}
Cw_xp xp vss {0.15f*cscale}
Cw_xn xn vss {0.15f*cscale}
Cw_oa oa vss {0.15f*cscale}
Cw_ob ob vss {0.15f*cscale}
Cw_ia ia vss {0.15f*cscale}
Cw_ib ib vss {0.15f*cscale}
Cw_mq mq vss {0.15f*cscale}
Cw_mqb mqb vss {0.15f*cscale}
Cw_tb0 tb0 vss {0.15f*cscale}
Cw_gp0 gp0 vss {0.15f*cscale}
Cw_gn0 gn0 vss {0.15f*cscale}
Cw_mgp0 mgp0 vss {0.15f*cscale}
Cw_mgn0 mgn0 vss {0.15f*cscale}
Cw_tb1 tb1 vss {0.15f*cscale}
Cw_gp1 gp1 vss {0.15f*cscale}
Cw_gn1 gn1 vss {0.15f*cscale}
Cw_mgp1 mgp1 vss {0.15f*cscale}
Cw_mgn1 mgn1 vss {0.15f*cscale}
Cw_tb2 tb2 vss {0.15f*cscale}
Cw_gp2 gp2 vss {0.15f*cscale}
Cw_gn2 gn2 vss {0.15f*cscale}
Cw_mgp2 mgp2 vss {0.15f*cscale}
Cw_mgn2 mgn2 vss {0.15f*cscale}
Cw_tb3 tb3 vss {0.15f*cscale}
Cw_gp3 gp3 vss {0.15f*cscale}
Cw_gn3 gn3 vss {0.15f*cscale}
Cw_mgp3 mgp3 vss {0.15f*cscale}
Cw_mgn3 mgn3 vss {0.15f*cscale}
Cw_tb4 tb4 vss {0.15f*cscale}
Cw_gp4 gp4 vss {0.15f*cscale}
Cw_gn4 gn4 vss {0.15f*cscale}
Cw_mgp4 mgp4 vss {0.15f*cscale}
Cw_mgn4 mgn4 vss {0.15f*cscale}
Cw_tb5 tb5 vss {0.15f*cscale}
Cw_gp5 gp5 vss {0.15f*cscale}
Cw_gn5 gn5 vss {0.15f*cscale}
Cw_mgp5 mgp5 vss {0.15f*cscale}
Cw_mgn5 mgn5 vss {0.15f*cscale}
.ends slicer
