.subckt dly in out c0 c1 c2 c3 c4 c5 vdd vss
* input inverter: isolates the first loaded node from the driver outside, so
* every loaded node is driven by the same inverter with the same input edge
Nd0n n0 in vss vss nmos_lvt nfin=3 l=20n     $ input inverter: 3 fins, the same as the line's stages
Nd0p n0 in vdd vdd pmos_lvt nfin=3 l=20n     $ input inverter: 3 fins, matched pull-up
Cw_n0 n0 vss {0.15f*cscale}
* node n1: 6 units (c5 x3, c4 x1, c3 x1, c1 x1)
Nd1n n1 n0 vss vss nmos_lvt nfin=3 l=20n    $ stage: 3 fins, a 0.4 fF unit then adds about 1.35 ps
Nd1p n1 n0 vdd vdd pmos_lvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Ns1b5u0 x1b5u0 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs1b5u0 n1 x1b5u0 {0.4f*cscale}    $ the unit load
Cw_x1b5u0 x1b5u0 vss {0.15f*cscale}
Ns1b5u1 x1b5u1 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs1b5u1 n1 x1b5u1 {0.4f*cscale}    $ the unit load
Cw_x1b5u1 x1b5u1 vss {0.15f*cscale}
Ns1b5u2 x1b5u2 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs1b5u2 n1 x1b5u2 {0.4f*cscale}    $ the unit load
Cw_x1b5u2 x1b5u2 vss {0.15f*cscale}
Ns1b4u0 x1b4u0 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs1b4u0 n1 x1b4u0 {0.4f*cscale}    $ the unit load
Cw_x1b4u0 x1b4u0 vss {0.15f*cscale}
Ns1b3u0 x1b3u0 c3 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs1b3u0 n1 x1b3u0 {0.4f*cscale}    $ the unit load
Cw_x1b3u0 x1b3u0 vss {0.15f*cscale}
Ns1b1u0 x1b1u0 c1 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs1b1u0 n1 x1b1u0 {0.408f*cscale}    $ the unit load, 2 % more for c1 (see above)
Cw_x1b1u0 x1b1u0 vss {0.15f*cscale}
Cw_n1 n1 vss {0.15f*cscale}
* node n2: 6 units (c5 x3, c4 x1, c3 x1, c1 x1)
Nd2n n2 n1 vss vss nmos_lvt nfin=3 l=20n    $ stage: 3 fins, a 0.4 fF unit then adds about 1.35 ps
Nd2p n2 n1 vdd vdd pmos_lvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Ns2b5u0 x2b5u0 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs2b5u0 n2 x2b5u0 {0.4f*cscale}    $ the unit load
Cw_x2b5u0 x2b5u0 vss {0.15f*cscale}
Ns2b5u1 x2b5u1 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs2b5u1 n2 x2b5u1 {0.4f*cscale}    $ the unit load
Cw_x2b5u1 x2b5u1 vss {0.15f*cscale}
Ns2b5u2 x2b5u2 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs2b5u2 n2 x2b5u2 {0.4f*cscale}    $ the unit load
Cw_x2b5u2 x2b5u2 vss {0.15f*cscale}
Ns2b4u0 x2b4u0 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs2b4u0 n2 x2b4u0 {0.4f*cscale}    $ the unit load
Cw_x2b4u0 x2b4u0 vss {0.15f*cscale}
Ns2b3u0 x2b3u0 c3 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs2b3u0 n2 x2b3u0 {0.4f*cscale}    $ the unit load
Cw_x2b3u0 x2b3u0 vss {0.15f*cscale}
Ns2b1u0 x2b1u0 c1 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs2b1u0 n2 x2b1u0 {0.408f*cscale}    $ the unit load, 2 % more for c1 (see above)
Cw_x2b1u0 x2b1u0 vss {0.15f*cscale}
Cw_n2 n2 vss {0.15f*cscale}
* node n3: 6 units (c5 x3, c4 x1, c3 x1, c0 x1)
Nd3n n3 n2 vss vss nmos_lvt nfin=3 l=20n    $ stage: 3 fins, a 0.4 fF unit then adds about 1.35 ps
Nd3p n3 n2 vdd vdd pmos_lvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Ns3b5u0 x3b5u0 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs3b5u0 n3 x3b5u0 {0.4f*cscale}    $ the unit load
Cw_x3b5u0 x3b5u0 vss {0.15f*cscale}
Ns3b5u1 x3b5u1 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs3b5u1 n3 x3b5u1 {0.4f*cscale}    $ the unit load
Cw_x3b5u1 x3b5u1 vss {0.15f*cscale}
Ns3b5u2 x3b5u2 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs3b5u2 n3 x3b5u2 {0.4f*cscale}    $ the unit load
Cw_x3b5u2 x3b5u2 vss {0.15f*cscale}
Ns3b4u0 x3b4u0 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs3b4u0 n3 x3b4u0 {0.4f*cscale}    $ the unit load
Cw_x3b4u0 x3b4u0 vss {0.15f*cscale}
Ns3b3u0 x3b3u0 c3 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs3b3u0 n3 x3b3u0 {0.4f*cscale}    $ the unit load
Cw_x3b3u0 x3b3u0 vss {0.15f*cscale}
Ns3b0u0 x3b0u0 c0 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs3b0u0 n3 x3b0u0 {0.4f*cscale}    $ the unit load
Cw_x3b0u0 x3b0u0 vss {0.15f*cscale}
Cw_n3 n3 vss {0.15f*cscale}
* node n4: 5 units (c5 x3, c4 x1, c3 x1)
Nd4n n4 n3 vss vss nmos_lvt nfin=3 l=20n    $ stage: 3 fins, a 0.4 fF unit then adds about 1.35 ps
Nd4p n4 n3 vdd vdd pmos_lvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Ns4b5u0 x4b5u0 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs4b5u0 n4 x4b5u0 {0.4f*cscale}    $ the unit load
Cw_x4b5u0 x4b5u0 vss {0.15f*cscale}
Ns4b5u1 x4b5u1 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs4b5u1 n4 x4b5u1 {0.4f*cscale}    $ the unit load
Cw_x4b5u1 x4b5u1 vss {0.15f*cscale}
Ns4b5u2 x4b5u2 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs4b5u2 n4 x4b5u2 {0.4f*cscale}    $ the unit load
Cw_x4b5u2 x4b5u2 vss {0.15f*cscale}
Ns4b4u0 x4b4u0 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs4b4u0 n4 x4b4u0 {0.4f*cscale}    $ the unit load
Cw_x4b4u0 x4b4u0 vss {0.15f*cscale}
Ns4b3u0 x4b3u0 c3 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs4b3u0 n4 x4b3u0 {0.4f*cscale}    $ the unit load
Cw_x4b3u0 x4b3u0 vss {0.15f*cscale}
Cw_n4 n4 vss {0.15f*cscale}
* node n5: 5 units (c5 x3, c4 x1, c3 x1)
Nd5n n5 n4 vss vss nmos_lvt nfin=3 l=20n    $ stage: 3 fins, a 0.4 fF unit then adds about 1.35 ps
Nd5p n5 n4 vdd vdd pmos_lvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Ns5b5u0 x5b5u0 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs5b5u0 n5 x5b5u0 {0.4f*cscale}    $ the unit load
Cw_x5b5u0 x5b5u0 vss {0.15f*cscale}
Ns5b5u1 x5b5u1 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs5b5u1 n5 x5b5u1 {0.4f*cscale}    $ the unit load
Cw_x5b5u1 x5b5u1 vss {0.15f*cscale}
Ns5b5u2 x5b5u2 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs5b5u2 n5 x5b5u2 {0.4f*cscale}    $ the unit load
Cw_x5b5u2 x5b5u2 vss {0.15f*cscale}
Ns5b4u0 x5b4u0 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs5b4u0 n5 x5b4u0 {0.4f*cscale}    $ the unit load
Cw_x5b4u0 x5b4u0 vss {0.15f*cscale}
Ns5b3u0 x5b3u0 c3 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs5b3u0 n5 x5b3u0 {0.4f*cscale}    $ the unit load
Cw_x5b3u0 x5b3u0 vss {0.15f*cscale}
Cw_n5 n5 vss {0.15f*cscale}
* node n6: 5 units (c5 x3, c4 x1, c3 x1)
Nd6n n6 n5 vss vss nmos_lvt nfin=3 l=20n    $ stage: 3 fins, a 0.4 fF unit then adds about 1.35 ps
Nd6p n6 n5 vdd vdd pmos_lvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Ns6b5u0 x6b5u0 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs6b5u0 n6 x6b5u0 {0.4f*cscale}    $ the unit load
Cw_x6b5u0 x6b5u0 vss {0.15f*cscale}
Ns6b5u1 x6b5u1 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs6b5u1 n6 x6b5u1 {0.4f*cscale}    $ the unit load
Cw_x6b5u1 x6b5u1 vss {0.15f*cscale}
Ns6b5u2 x6b5u2 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs6b5u2 n6 x6b5u2 {0.4f*cscale}    $ the unit load
Cw_x6b5u2 x6b5u2 vss {0.15f*cscale}
Ns6b4u0 x6b4u0 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs6b4u0 n6 x6b4u0 {0.4f*cscale}    $ the unit load
Cw_x6b4u0 x6b4u0 vss {0.15f*cscale}
Ns6b3u0 x6b3u0 c3 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs6b3u0 n6 x6b3u0 {0.4f*cscale}    $ the unit load
Cw_x6b3u0 x6b3u0 vss {0.15f*cscale}
Cw_n6 n6 vss {0.15f*cscale}
* node n7: 5 units (c5 x3, c4 x1, c3 x1)
Nd7n n7 n6 vss vss nmos_lvt nfin=3 l=20n    $ stage: 3 fins, a 0.4 fF unit then adds about 1.35 ps
Nd7p n7 n6 vdd vdd pmos_lvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Ns7b5u0 x7b5u0 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs7b5u0 n7 x7b5u0 {0.4f*cscale}    $ the unit load
Cw_x7b5u0 x7b5u0 vss {0.15f*cscale}
Ns7b5u1 x7b5u1 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs7b5u1 n7 x7b5u1 {0.4f*cscale}    $ the unit load
Cw_x7b5u1 x7b5u1 vss {0.15f*cscale}
Ns7b5u2 x7b5u2 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs7b5u2 n7 x7b5u2 {0.4f*cscale}    $ the unit load
Cw_x7b5u2 x7b5u2 vss {0.15f*cscale}
Ns7b4u0 x7b4u0 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs7b4u0 n7 x7b4u0 {0.4f*cscale}    $ the unit load
Cw_x7b4u0 x7b4u0 vss {0.15f*cscale}
Ns7b3u0 x7b3u0 c3 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs7b3u0 n7 x7b3u0 {0.4f*cscale}    $ the unit load
Cw_x7b3u0 x7b3u0 vss {0.15f*cscale}
Cw_n7 n7 vss {0.15f*cscale}
* node n8: 5 units (c5 x3, c4 x1, c3 x1)
Nd8n n8 n7 vss vss nmos_lvt nfin=3 l=20n    $ stage: 3 fins, a 0.4 fF unit then adds about 1.35 ps
Nd8p n8 n7 vdd vdd pmos_lvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Ns8b5u0 x8b5u0 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs8b5u0 n8 x8b5u0 {0.4f*cscale}    $ the unit load
Cw_x8b5u0 x8b5u0 vss {0.15f*cscale}
Ns8b5u1 x8b5u1 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs8b5u1 n8 x8b5u1 {0.4f*cscale}    $ the unit load
Cw_x8b5u1 x8b5u1 vss {0.15f*cscale}
Ns8b5u2 x8b5u2 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs8b5u2 n8 x8b5u2 {0.4f*cscale}    $ the unit load
Cw_x8b5u2 x8b5u2 vss {0.15f*cscale}
Ns8b4u0 x8b4u0 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs8b4u0 n8 x8b4u0 {0.4f*cscale}    $ the unit load
Cw_x8b4u0 x8b4u0 vss {0.15f*cscale}
Ns8b3u0 x8b3u0 c3 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs8b3u0 n8 x8b3u0 {0.4f*cscale}    $ the unit load
Cw_x8b3u0 x8b3u0 vss {0.15f*cscale}
Cw_n8 n8 vss {0.15f*cscale}
* node n9: 5 units (c5 x2, c4 x2, c2 x1)
Nd9n n9 n8 vss vss nmos_lvt nfin=3 l=20n    $ stage: 3 fins, a 0.4 fF unit then adds about 1.35 ps
Nd9p n9 n8 vdd vdd pmos_lvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Ns9b5u0 x9b5u0 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs9b5u0 n9 x9b5u0 {0.4f*cscale}    $ the unit load
Cw_x9b5u0 x9b5u0 vss {0.15f*cscale}
Ns9b5u1 x9b5u1 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs9b5u1 n9 x9b5u1 {0.4f*cscale}    $ the unit load
Cw_x9b5u1 x9b5u1 vss {0.15f*cscale}
Ns9b4u0 x9b4u0 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs9b4u0 n9 x9b4u0 {0.4f*cscale}    $ the unit load
Cw_x9b4u0 x9b4u0 vss {0.15f*cscale}
Ns9b4u1 x9b4u1 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs9b4u1 n9 x9b4u1 {0.4f*cscale}    $ the unit load
Cw_x9b4u1 x9b4u1 vss {0.15f*cscale}
Ns9b2u0 x9b2u0 c2 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs9b2u0 n9 x9b2u0 {0.4f*cscale}    $ the unit load
Cw_x9b2u0 x9b2u0 vss {0.15f*cscale}
Cw_n9 n9 vss {0.15f*cscale}
* node n10: 5 units (c5 x2, c4 x2, c2 x1)
Nd10n n10 n9 vss vss nmos_lvt nfin=3 l=20n    $ stage: 3 fins, a 0.4 fF unit then adds about 1.35 ps
Nd10p n10 n9 vdd vdd pmos_lvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Ns10b5u0 x10b5u0 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs10b5u0 n10 x10b5u0 {0.4f*cscale}    $ the unit load
Cw_x10b5u0 x10b5u0 vss {0.15f*cscale}
Ns10b5u1 x10b5u1 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs10b5u1 n10 x10b5u1 {0.4f*cscale}    $ the unit load
Cw_x10b5u1 x10b5u1 vss {0.15f*cscale}
Ns10b4u0 x10b4u0 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs10b4u0 n10 x10b4u0 {0.4f*cscale}    $ the unit load
Cw_x10b4u0 x10b4u0 vss {0.15f*cscale}
Ns10b4u1 x10b4u1 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs10b4u1 n10 x10b4u1 {0.4f*cscale}    $ the unit load
Cw_x10b4u1 x10b4u1 vss {0.15f*cscale}
Ns10b2u0 x10b2u0 c2 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs10b2u0 n10 x10b2u0 {0.4f*cscale}    $ the unit load
Cw_x10b2u0 x10b2u0 vss {0.15f*cscale}
Cw_n10 n10 vss {0.15f*cscale}
* node n11: 5 units (c5 x2, c4 x2, c2 x1)
Nd11n n11 n10 vss vss nmos_lvt nfin=3 l=20n    $ stage: 3 fins, a 0.4 fF unit then adds about 1.35 ps
Nd11p n11 n10 vdd vdd pmos_lvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Ns11b5u0 x11b5u0 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs11b5u0 n11 x11b5u0 {0.4f*cscale}    $ the unit load
Cw_x11b5u0 x11b5u0 vss {0.15f*cscale}
Ns11b5u1 x11b5u1 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs11b5u1 n11 x11b5u1 {0.4f*cscale}    $ the unit load
Cw_x11b5u1 x11b5u1 vss {0.15f*cscale}
Ns11b4u0 x11b4u0 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs11b4u0 n11 x11b4u0 {0.4f*cscale}    $ the unit load
Cw_x11b4u0 x11b4u0 vss {0.15f*cscale}
Ns11b4u1 x11b4u1 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs11b4u1 n11 x11b4u1 {0.4f*cscale}    $ the unit load
Cw_x11b4u1 x11b4u1 vss {0.15f*cscale}
Ns11b2u0 x11b2u0 c2 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs11b2u0 n11 x11b2u0 {0.4f*cscale}    $ the unit load
Cw_x11b2u0 x11b2u0 vss {0.15f*cscale}
Cw_n11 n11 vss {0.15f*cscale}
* node n12: 5 units (c5 x2, c4 x2, c2 x1)
Nd12n n12 n11 vss vss nmos_lvt nfin=3 l=20n    $ stage: 3 fins, a 0.4 fF unit then adds about 1.35 ps
Nd12p n12 n11 vdd vdd pmos_lvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Ns12b5u0 x12b5u0 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs12b5u0 n12 x12b5u0 {0.4f*cscale}    $ the unit load
Cw_x12b5u0 x12b5u0 vss {0.15f*cscale}
Ns12b5u1 x12b5u1 c5 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs12b5u1 n12 x12b5u1 {0.4f*cscale}    $ the unit load
Cw_x12b5u1 x12b5u1 vss {0.15f*cscale}
Ns12b4u0 x12b4u0 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs12b4u0 n12 x12b4u0 {0.4f*cscale}    $ the unit load
Cw_x12b4u0 x12b4u0 vss {0.15f*cscale}
Ns12b4u1 x12b4u1 c4 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs12b4u1 n12 x12b4u1 {0.4f*cscale}    $ the unit load
Cw_x12b4u1 x12b4u1 vss {0.15f*cscale}
Ns12b2u0 x12b2u0 c2 vss vss nmos_lvt nfin=2 l=20n    $ unit switch: 2 fins, R_on*C about 1 ps (1 fin made the unit's worth edge-dependent)
Cs12b2u0 n12 x12b2u0 {0.4f*cscale}    $ the unit load
Cw_x12b2u0 x12b2u0 vss {0.15f*cscale}
Cw_n12 n12 vss {0.15f*cscale}
* output inverter: restores the edge of n12 (up to 25 ps) for clk_buf's input
Nb1n out n12 vss vss nmos_lvt nfin=5 l=20n    $ output: 5 fins into clk_buf's input (about 4 fins of gates) and 1 fF of wire
Nb1p out n12 vdd vdd pmos_lvt nfin=5 l=20n    $ output: 5 fins, matched pull-up
.ends dly
