.subckt dly in out c0 c1 c2 c3 c4 c5 vdd vss
* unit: the gate of an SLVT NMOS on a node, its source and drain a plate that a
* switch holds at vss (bit 1: the channel's charge loads the node) or leaves
* floating (bit 0). A gate's load falls as the threshold rises, which offsets
* the slower stage: ss/ff 1.1 where a switched 0.4 fF capacitor gave 2.4
* input inverter: isolates the loaded nodes from the driver outside, so every
* loaded node is driven by the same inverter with the same input edge
Nd0n n0 in vss vss nmos_slvt nfin=3 l=20n    $ input inverter: 3 fins, as the line's stages
Nd0p n0 in vdd vdd pmos_slvt nfin=3 l=20n    $ input inverter: 3 fins, matched pull-up
Cw_n0 n0 vss {0.15f*cscale}
* node n1: c5 2, c4 1
Nd1n n1 n0 vss vss nmos_slvt nfin=3 l=20n    $ stage: 3 fins SLVT, about 2.5 ps a 16-fin unit at tt
Nd1p n1 n0 vdd vdd pmos_slvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Nc1b5a x1b5a n1 x1b5a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns1b5a x1b5a c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x1b5a x1b5a vss {0.15f*cscale}
Nc1b5b x1b5b n1 x1b5b vss nmos_slvt nfin=15 l=20n    $ c5 unit, 1 fin short: c5 weighed 32.5 steps at ss with all at 16
Ns1b5b x1b5b c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x1b5b x1b5b vss {0.15f*cscale}
Nc1b4a x1b4a n1 x1b4a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns1b4a x1b4a c4 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x1b4a x1b4a vss {0.15f*cscale}
Cw_n1 n1 vss {0.15f*cscale}
* node n2: c5 2, c4 1, c3 1
Nd2n n2 n1 vss vss nmos_slvt nfin=3 l=20n    $ stage: 3 fins SLVT, about 2.5 ps a 16-fin unit at tt
Nd2p n2 n1 vdd vdd pmos_slvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Nc2b5a x2b5a n2 x2b5a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns2b5a x2b5a c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x2b5a x2b5a vss {0.15f*cscale}
Nc2b5b x2b5b n2 x2b5b vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns2b5b x2b5b c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x2b5b x2b5b vss {0.15f*cscale}
Nc2b4a x2b4a n2 x2b4a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns2b4a x2b4a c4 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x2b4a x2b4a vss {0.15f*cscale}
Nc2b3a x2b3a n2 x2b3a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: c3 on two odd and two even nodes
Ns2b3a x2b3a c3 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x2b3a x2b3a vss {0.15f*cscale}
Cw_n2 n2 vss {0.15f*cscale}
* node n3: c5 2, c4 1, c3 1
Nd3n n3 n2 vss vss nmos_slvt nfin=3 l=20n    $ stage: 3 fins SLVT, about 2.5 ps a 16-fin unit at tt
Nd3p n3 n2 vdd vdd pmos_slvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Nc3b5a x3b5a n3 x3b5a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns3b5a x3b5a c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x3b5a x3b5a vss {0.15f*cscale}
Nc3b5b x3b5b n3 x3b5b vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns3b5b x3b5b c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x3b5b x3b5b vss {0.15f*cscale}
Nc3b4a x3b4a n3 x3b4a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns3b4a x3b4a c4 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x3b4a x3b4a vss {0.15f*cscale}
Nc3b3a x3b3a n3 x3b3a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: c3 on two odd and two even nodes
Ns3b3a x3b3a c3 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x3b3a x3b3a vss {0.15f*cscale}
Cw_n3 n3 vss {0.15f*cscale}
* node n4: c5 2, c4 1, c2 1, c1 1, c0 1
Nd4n n4 n3 vss vss nmos_slvt nfin=3 l=20n    $ stage: 3 fins SLVT, about 2.5 ps a 16-fin unit at tt
Nd4p n4 n3 vdd vdd pmos_slvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Nc4b5a x4b5a n4 x4b5a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns4b5a x4b5a c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x4b5a x4b5a vss {0.15f*cscale}
Nc4b5b x4b5b n4 x4b5b vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns4b5b x4b5b c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x4b5b x4b5b vss {0.15f*cscale}
Nc4b4a x4b4a n4 x4b4a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns4b4a x4b4a c4 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x4b4a x4b4a vss {0.15f*cscale}
Nc4b2a x4b2a n4 x4b2a vss nmos_slvt nfin=17 l=20n    $ 17 fins: a unit on the middle nodes weighed about 6 % less at ss
Ns4b2a x4b2a c2 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x4b2a x4b2a vss {0.15f*cscale}
Nc4b1a x4b1a n4 x4b1a vss nmos_slvt nfin=10 l=20n    $ c1: 10 + 9 fins over n4/n5 (rising and falling edge alike), sized on ss and ff together
Ns4b1a x4b1a c1 vss vss nmos_slvt nfin=3 l=20n    $ switch: 3 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x4b1a x4b1a vss {0.15f*cscale}
Nc4b0a x4b0a n4 x4b0a vss nmos_slvt nfin=5 l=20n    $ c0: 5 + 6 fins over n4/n5 (rising and falling edge alike), sized on ss and ff together
Ns4b0a x4b0a c0 vss vss nmos_slvt nfin=2 l=20n    $ switch: 2 fins, the smallest in the line (a 1-fin switch made a unit's worth edge-dependent)
Cw_x4b0a x4b0a vss {0.15f*cscale}
Cw_n4 n4 vss {0.15f*cscale}
* node n5: c5 2, c4 1, c2 1, c1 1, c0 1
Nd5n n5 n4 vss vss nmos_slvt nfin=3 l=20n    $ stage: 3 fins SLVT, about 2.5 ps a 16-fin unit at tt
Nd5p n5 n4 vdd vdd pmos_slvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Nc5b5a x5b5a n5 x5b5a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns5b5a x5b5a c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x5b5a x5b5a vss {0.15f*cscale}
Nc5b5b x5b5b n5 x5b5b vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns5b5b x5b5b c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x5b5b x5b5b vss {0.15f*cscale}
Nc5b4a x5b4a n5 x5b4a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns5b4a x5b4a c4 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x5b4a x5b4a vss {0.15f*cscale}
Nc5b2a x5b2a n5 x5b2a vss nmos_slvt nfin=17 l=20n    $ 17 fins: a unit on the middle nodes weighed about 6 % less at ss
Ns5b2a x5b2a c2 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x5b2a x5b2a vss {0.15f*cscale}
Nc5b1a x5b1a n5 x5b1a vss nmos_slvt nfin=9 l=20n    $ c1: the n5 half, 9 fins
Ns5b1a x5b1a c1 vss vss nmos_slvt nfin=3 l=20n    $ switch: 3 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x5b1a x5b1a vss {0.15f*cscale}
Nc5b0a x5b0a n5 x5b0a vss nmos_slvt nfin=6 l=20n    $ c0: the n5 half, 6 fins
Ns5b0a x5b0a c0 vss vss nmos_slvt nfin=2 l=20n    $ switch: 2 fins, the smallest in the line (a 1-fin switch made a unit's worth edge-dependent)
Cw_x5b0a x5b0a vss {0.15f*cscale}
Cw_n5 n5 vss {0.15f*cscale}
* node n6: c5 2, c4 1, c3 1
Nd6n n6 n5 vss vss nmos_slvt nfin=3 l=20n    $ stage: 3 fins SLVT, about 2.5 ps a 16-fin unit at tt
Nd6p n6 n5 vdd vdd pmos_slvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Nc6b5a x6b5a n6 x6b5a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns6b5a x6b5a c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x6b5a x6b5a vss {0.15f*cscale}
Nc6b5b x6b5b n6 x6b5b vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns6b5b x6b5b c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x6b5b x6b5b vss {0.15f*cscale}
Nc6b4a x6b4a n6 x6b4a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns6b4a x6b4a c4 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x6b4a x6b4a vss {0.15f*cscale}
Nc6b3a x6b3a n6 x6b3a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: c3 on two odd and two even nodes
Ns6b3a x6b3a c3 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x6b3a x6b3a vss {0.15f*cscale}
Cw_n6 n6 vss {0.15f*cscale}
* node n7: c5 2, c4 1, c3 1
Nd7n n7 n6 vss vss nmos_slvt nfin=3 l=20n    $ stage: 3 fins SLVT, about 2.5 ps a 16-fin unit at tt
Nd7p n7 n6 vdd vdd pmos_slvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Nc7b5a x7b5a n7 x7b5a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns7b5a x7b5a c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x7b5a x7b5a vss {0.15f*cscale}
Nc7b5b x7b5b n7 x7b5b vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns7b5b x7b5b c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x7b5b x7b5b vss {0.15f*cscale}
Nc7b4a x7b4a n7 x7b4a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns7b4a x7b4a c4 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x7b4a x7b4a vss {0.15f*cscale}
Nc7b3a x7b3a n7 x7b3a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: c3 on two odd and two even nodes
Ns7b3a x7b3a c3 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x7b3a x7b3a vss {0.15f*cscale}
Cw_n7 n7 vss {0.15f*cscale}
* node n8: c5 2, c4 1
Nd8n n8 n7 vss vss nmos_slvt nfin=3 l=20n    $ stage: 3 fins SLVT, about 2.5 ps a 16-fin unit at tt
Nd8p n8 n7 vdd vdd pmos_slvt nfin=3 l=20n    $ stage: 3 fins, equal to the pull-down (odd/even nodes cancel the rest)
Nc8b5a x8b5a n8 x8b5a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns8b5a x8b5a c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x8b5a x8b5a vss {0.15f*cscale}
Nc8b5b x8b5b n8 x8b5b vss nmos_slvt nfin=15 l=20n    $ c5 unit, 1 fin short: c5 weighed 32.5 steps at ss with all at 16
Ns8b5b x8b5b c5 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x8b5b x8b5b vss {0.15f*cscale}
Nc8b4a x8b4a n8 x8b4a vss nmos_slvt nfin=16 l=20n    $ the 16-fin unit: about two steps
Ns8b4a x8b4a c4 vss vss nmos_slvt nfin=4 l=20n    $ switch: 4 fins, about a quarter of the unit's (on: the plate held at vss)
Cw_x8b4a x8b4a vss {0.15f*cscale}
Cw_n8 n8 vss {0.15f*cscale}
* output inverter: restores the edge of n8 (up to about 25 ps) for clk_buf's input
Nbon out n8 vss vss nmos_slvt nfin=5 l=20n    $ output: 5 fins into clk_buf's input (about 4 fins of gates) and 1 fF of wire
Nbop out n8 vdd vdd pmos_slvt nfin=5 l=20n    $ output: 5 fins, matched pull-up
.ends dly
