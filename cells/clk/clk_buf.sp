.subckt clk_buf in ck ckb vdd vss
* split: the 2-fin gate and the 2-fin inverter have the same delay into the
* 3-fin inverters that follow (3 and 3 fins gave no better skew, more input load)
Ntgn in vdd a vss nmos_lvt nfin=2 l=20n     $ pass gate, NMOS half: 2 fins, delay matched to the 2-fin inverter
Ntgp in vss a vdd pmos_lvt nfin=2 l=20n     $ pass gate, PMOS half: 2 fins, passes the high level at full swing
N0n b in vss vss nmos_lvt nfin=2 l=20n      $ inverting branch: 2 fins, delay matched to the pass gate
N0p b in vdd vdd pmos_lvt nfin=2 l=20n      $ inverting branch: 2 fins, matched pull-up
* middle stage: 3 fins drive the 10-fin output stage at a fan-out of about 3
N1an a1 a vss vss nmos_lvt nfin=3 l=20n     $ true branch, middle: 3 fins, fan-out 3 into the output
N1ap a1 a vdd vdd pmos_lvt nfin=3 l=20n     $ true branch, middle: 3 fins (4 made ck's two edges differ by 1.5 ps)
N1bn b1 b vss vss nmos_lvt nfin=3 l=20n     $ complement branch, middle: the true branch's twin
N1bp b1 b vdd vdd pmos_lvt nfin=3 l=20n     $ complement branch, middle: the true branch's twin
* cross-coupled pair: 2 fins, strong enough to align a1 and b1 (1 fin left
* 0.9 ps of skew), weak enough not to slow the 3-fin middle stage much
Nxan b1 a1 vss vss nmos_lvt nfin=2 l=20n    $ a1 -> b1: 2 fins, aligns the crossings
Nxap b1 a1 vdd vdd pmos_lvt nfin=2 l=20n    $ a1 -> b1: 2 fins, aligns the crossings
Nxbn a1 b1 vss vss nmos_lvt nfin=2 l=20n    $ b1 -> a1: 2 fins, aligns the crossings
Nxbp a1 b1 vdd vdd pmos_lvt nfin=2 l=20n    $ b1 -> a1: 2 fins, aligns the crossings
* outputs: 10 fins give about 17 ps edges (10-90 %) into 7 fF
N2an ck a1 vss vss nmos_lvt nfin=10 l=20n   $ ck pull-down: 10 fins, 17 ps edge into 7 fF
N2ap ck a1 vdd vdd pmos_lvt nfin=10 l=20n   $ ck pull-up: 10 fins (11 skewed the two edge pairs by 0.9 ps)
N2bn ckb b1 vss vss nmos_lvt nfin=10 l=20n  $ ckb pull-down: the ck driver's twin
N2bp ckb b1 vdd vdd pmos_lvt nfin=11 l=20n  $ ckb pull-up: 11 fins, ckb's rise meets ck's fall under the lane's loads (10: 0.3 to 0.8 ps late)
Cw_a a vss {0.15f*cscale}
Cw_b b vss {0.15f*cscale}
Cw_a1 a1 vss {0.15f*cscale}
Cw_b1 b1 vss {0.15f*cscale}
.ends clk_buf
