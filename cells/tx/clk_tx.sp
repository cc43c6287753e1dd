.subckt clk_tx ck ckb ck2 en z0 z1 z2 z3 zb0 zb1 zb2 zb3 pad vdd vss
Ngp cg gb vdd vdd pmos_lvt nfin=24 l=20n    ; 24 fins: the gate's header, on while the clock runs: with Ncp at 5 fins the pull-up is the 4-fin inverter's it replaced (next to cd, its drains put the clock 4.5 ps later)
Ncp cd ckb cg vdd pmos_lvt nfin=5 l=20n     ; 5 fins: cd = not ckb, ahead of ser8's last mux2 into the same load by the lead the unterminated clock wire takes back (P/N 5/4 alone put the clock 3.1 ps early at ss in the lane)
Ncn cd ckb vss vss nmos_lvt nfin=3 l=20n    ; 3 fins: as before the gate (4 put the clock 1.2 to 2.2 ps earlier and its duty under 50 %)
Ngn cd gb vss vss nmos_lvt nfin=1 l=20n     ; 1 fin: holds cd low while the gate is shut
Ncbp cdb ck vdd vdd pmos_lvt nfin=4 l=20n   ; 4 fins: the complement, like doutb
Ncbn cdb ck vss vss nmos_lvt nfin=3 l=20n   ; 3 fins: as Ncn
* enable: taken on ck2's fall, again on its rise, then on ck8: the gate on cd and the predrv's idle
Nk2p ck2b ck2 vdd vdd pmos_lvt nfin=3 l=20n ; 3 fins: ck2's complement, fan-out 4 into the flip-flops' 12 gate fins on it
Nk2n ck2b ck2 vss vss nmos_lvt nfin=3 l=20n ; 3 fins: as Nk2p
Xe1 en ck2 ck2b e1 vdd vss latch            ; master, open while ck2 is high: en has any phase to ck2, so e1 may hang
Xe2 e1 ck2b ck2 e2 vdd vss latch            ; slave: en as it stood at ck2's fall
Xe3 e2 ck2b ck2 e3 vdd vss latch            ; a second flip-flop, on ck2's rise: e1 has 250 ps to settle, so that
Xe4 e3 ck2 ck2b e4 vdd vss latch            ; e4 moves 54 to 103 ps after a ck8 rise (ff to ss), whenever e1 settles
Nlkp lk ckb vdd vdd pmos_lvt nfin=1 l=20n   ; 1 fin: lk = not ckb, ck8 late by about 10 to 20 ps (ff to ss) for Xe5 and Xe6
Nlkn lk ckb vss vss nmos_lvt nfin=1 l=20n   ; as Nlkp
Nlbp lkb ck vdd vdd pmos_lvt nfin=1 l=20n   ; as Nlkp: lkb = not ck
Nlbn lkb ck vss vss nmos_lvt nfin=1 l=20n   ; as Nlkp
Xe5 e4 lkb lk e5 vdd vss latch              ; open while ck8 is low and closed late: e4 comes up to 103 ps after a ck8 rise (ss, in the lane)
Xe6 e5 lk lkb e6 vdd vss latch              ; open while ck8 is high: e6 moves after ck8's rise
Xe7 e6 ckb ck e7 vdd vss latch              ; open while ck8 is low: e7, the gate, moves just after ck8's fall, while cd is low
Ngbp gb e7 vdd vdd pmos_lvt nfin=4 l=20n    ; 4 fins: gb = not e7 into the header's 24 fins and Ngn, 15 to 30 ps after ck8's fall (ff to ss)
Ngbn gb e7 vss vss nmos_lvt nfin=4 l=20n    ; 4 fins: as Ngbp
* e7 delayed: the pad's last fall under way before the idle lifts it to mid-level
Nd1p d1 e7 vdd vdd pmos_lvt nfin=1 l=20n    ; 1 fin: six slow stages; the idle rises 39 to 71 ps after ck8's fall (ff to ss), the pad's fall past the far receiver's threshold
Nd1n d1 e7 vss vss nmos_lvt nfin=1 l=20n    ; as Nd1p
Nd2p d2 d1 vdd vdd pmos_lvt nfin=1 l=20n    ; as Nd1p
Nd2n d2 d1 vss vss nmos_lvt nfin=1 l=20n    ; as Nd1p
Nd3p d3 d2 vdd vdd pmos_lvt nfin=1 l=20n    ; as Nd1p
Nd3n d3 d2 vss vss nmos_lvt nfin=1 l=20n    ; as Nd1p
Nd4p d4 d3 vdd vdd pmos_lvt nfin=1 l=20n    ; as Nd1p
Nd4n d4 d3 vss vss nmos_lvt nfin=1 l=20n    ; as Nd1p
Nd5p d5 d4 vdd vdd pmos_lvt nfin=1 l=20n    ; as Nd1p
Nd5n d5 d4 vss vss nmos_lvt nfin=1 l=20n    ; as Nd1p
Nd6p e7d d5 vdd vdd pmos_lvt nfin=1 l=20n   ; as Nd1p
Nd6n e7d d5 vss vss nmos_lvt nfin=1 l=20n   ; as Nd1p
* idle = not (e6 or e7d): rises after the gate has shut, once the pad's last fall is under way
* (no cd edge to race), and falls half a period before the gate opens
Nip1 ip e6 vdd vdd pmos_lvt nfin=4 l=20n    ; 4 fins: two in series, each twice the N's 2
Nip2 idl e7d ip vdd pmos_lvt nfin=4 l=20n   ; 4 fins: as Nip1
Nin1 idl e6 vss vss nmos_lvt nfin=2 l=20n   ; 2 fins: into the predrv's 7 gate fins on idle
Nin2 idl e7d vss vss nmos_lvt nfin=2 l=20n  ; 2 fins: as Nin1
Xpc cd cdb idl cpu cpd vdd vss predrv       ; idle high: the pad at mid-level, the wire still
Xdc cpu cpd z0 z1 z2 z3 zb0 zb1 zb2 zb3 pad vdd vss drv   ; the same 50 ohm driver as the data, at its impedance code
Xpe cd cdb vss epu epd vdd vss predrv       ; the echo reference's predrv copy, as a load: dout and doutb drive two predrvs, so cd and cdb do too
* the wires between the blocks, as the lane assembly gives the data path (1 fF each)
Cw_cd cd vss {1f*cscale}
Cw_cdb cdb vss {1f*cscale}
Cw_cpu cpu vss {1f*cscale}
Cw_cpd cpd vss {1f*cscale}
Cw_epu epu vss {1f*cscale}
Cw_epd epd vss {1f*cscale}
Cw_rx pad vss {10f*cscale}     ; the line's slicer input wires (2 x 5 fF): the data pad carries them, so the clock pad does too
* local nets of the enable
Cw_cg cg vss {0.15f*cscale}
Cw_lk lk vss {0.15f*cscale}
Cw_lkb lkb vss {0.15f*cscale}
Cw_gb gb vss {0.15f*cscale}
Cw_ck2b ck2b vss {0.15f*cscale}
Cw_e1 e1 vss {0.15f*cscale}
Cw_e2 e2 vss {0.15f*cscale}
Cw_e3 e3 vss {0.15f*cscale}
Cw_e4 e4 vss {0.15f*cscale}
Cw_e5 e5 vss {0.15f*cscale}
Cw_e6 e6 vss {0.15f*cscale}
Cw_e7 e7 vss {0.15f*cscale}
Cw_d1 d1 vss {0.15f*cscale}
Cw_d2 d2 vss {0.15f*cscale}
Cw_d3 d3 vss {0.15f*cscale}
Cw_d4 d4 vss {0.15f*cscale}
Cw_d5 d5 vss {0.15f*cscale}
Cw_e7d e7d vss {0.15f*cscale}
Cw_ip ip vss {0.15f*cscale}
Cw_idl idl vss {0.15f*cscale}
.ends clk_tx
