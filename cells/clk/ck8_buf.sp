.subckt ck8_buf in inb ck8 ck8b vdd vss
* input stage: the PLL's pair is complementary already, so each branch is an inverter on one phase
N1an a in vss vss nmos_lvt nfin=4 l=20n       $ true branch input: 4 fins, fan-out 4 into the 34-fin output; 8 gate fins on the 100 ohm source (under 0.1 ps)
N1ap a in vdd vdd pmos_lvt nfin=4 l=20n       $ true branch input: 4 fins (ASAP7 P and N fins near equal)
N1bn b inb vss vss nmos_lvt nfin=4 l=20n      $ complement branch input: the true branch's twin
N1bp b inb vdd vdd pmos_lvt nfin=4 l=20n      $ complement branch input: the true branch's twin
* cross-coupled pair between the middle nodes: pulls a's and b's crossings together
Nxan b a vss vss nmos_lvt nfin=2 l=20n        $ a -> b: 2 fins, as clk_buf's pair: aligns without slowing the 4-fin stage much
Nxap b a vdd vdd pmos_lvt nfin=2 l=20n        $ a -> b: 2 fins
Nxbn a b vss vss nmos_lvt nfin=2 l=20n        $ b -> a: 2 fins
Nxbp a b vdd vdd pmos_lvt nfin=2 l=20n        $ b -> a: 2 fins
* outputs: each drives the lane's 125 gate fins a phase (ser8 33, clk_tx 12, efir 80) and 3 fF of wire
N2an ck8 a vss vss nmos_lvt nfin=18 l=20n     $ ck8 pull-down: 18 fins, the fall meets ck8b's rise (16: rises led falls, skew 0.95 ps at ss)
N2ap ck8 a vdd vdd pmos_lvt nfin=16 l=20n     $ ck8 pull-up: 16 fins, 11 ps edge (10-90 %) at tt, 89 uW for both phases
N2bn ck8b b vss vss nmos_lvt nfin=18 l=20n    $ ck8b pull-down: the ck8 driver's twin
N2bp ck8b b vdd vdd pmos_lvt nfin=16 l=20n    $ ck8b pull-up: the ck8 driver's twin
Cw_a a vss {0.15f*cscale}
Cw_b b vss {0.15f*cscale}
.ends ck8_buf
