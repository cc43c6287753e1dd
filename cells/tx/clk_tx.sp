.subckt clk_tx ck ckb z0 z1 z2 z3 zb0 zb1 zb2 zb3 pad vdd vss
Xmc vdd vss ck ckb cd vdd vss mux2        ; y = 1 while ck = 1: cd follows ck like dout follows the data
Xmcb vss vdd ck ckb cdb vdd vss mux2      ; the complement, like doutb
Xpc cd cdb vss cpu cpd vdd vss predrv     ; idle tied low: always in data mode
Xdc cpu cpd z0 z1 z2 z3 zb0 zb1 zb2 zb3 pad vdd vss drv   ; the same 50 ohm driver as the data, at its impedance code
* the wires between the blocks, as the lane assembly gives the data path (1 fF each)
Cw_cd cd vss {1f*cscale}
Cw_cdb cdb vss {1f*cscale}
Cw_cpu cpu vss {1f*cscale}
Cw_cpd cpd vss {1f*cscale}
.ends clk_tx
