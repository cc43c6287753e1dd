.subckt clk_tx ck ckb z0 z1 z2 z3 zb0 zb1 zb2 zb3 pad vdd vss
Ncp cd ckb vdd vdd pmos_lvt nfin=4 l=20n    ; 4 fins: cd = not ckb, ahead of ser8's last mux2 into the same load by the lead the unterminated clock wire takes back (5 fins put the clock 3.1 ps early at ss in the lane)
Ncn cd ckb vss vss nmos_lvt nfin=3 l=20n    ; 3 fins: P/N 4/3, rise delay = fall delay
Ncbp cdb ck vdd vdd pmos_lvt nfin=4 l=20n   ; 4 fins: the complement, like doutb
Ncbn cdb ck vss vss nmos_lvt nfin=3 l=20n   ; 3 fins: as Ncn
Xpc cd cdb vss cpu cpd vdd vss predrv     ; idle tied low: always in data mode
Xdc cpu cpd z0 z1 z2 z3 zb0 zb1 zb2 zb3 pad vdd vss drv   ; the same 50 ohm driver as the data, at its impedance code
Xpe cd cdb vss epu epd vdd vss predrv     ; the echo reference's predrv copy, as a load: dout and doutb drive two predrvs, so cd and cdb do too
* the wires between the blocks, as the lane assembly gives the data path (1 fF each)
Cw_cd cd vss {1f*cscale}
Cw_cdb cdb vss {1f*cscale}
Cw_cpu cpu vss {1f*cscale}
Cw_cpd cpd vss {1f*cscale}
Cw_epu epu vss {1f*cscale}
Cw_epd epd vss {1f*cscale}
Cw_rx pad vss {10f*cscale}     ; the line's slicer input wires (2 x 5 fF): the data pad carries them, so the clock pad does too
.ends clk_tx
