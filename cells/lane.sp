* lane: one end of the kapok-duplex lane (the architecture, §1 Block diagram and
* §3 Blocks). A parent: the benches .include it; its leaves are the listed cells
* and the parents ser8, des8 and clk_tx.
*
* Ports
*   d0..d7        transmit word from the gearbox, captured on ck2tx (d0 sent first)
*   ck8 ck8b      8 GHz transmit clock (the switch PLL; a bench source)
*   ck2tx         2 GHz word clock out of the serialiser
*   idle          1: transmitter at mid-level (half the legs high, half low)
*   ec0..ec5 ee0..ee2   echo-reference amplitude and edge codes
*   ta0..ta5 tb0..tb5   offset trims of slicers sa0 (ck) and sa1 (ckb)
*   c0..c5        clock-path delay code
*   rd0..rd7 ck2rx      received word and its 2 GHz clock
*   dpad ckopad ckipad  package side of the data, clock-out and clock-in bumps
*   vdd vss       this lane's local rails
*
* Wire loads (the architecture, §6 Benches), all x cscale: 1 fF on every net
* between blocks, 5 fF on the summing node (vref) and on each slicer input
* (x wlx, which the wireload bench sets to 2), 3 fF on each clock to the
* slicers. Local nets inside the cells carry their own 0.15 fF.
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b ck2tx idle
+ ec0 ec1 ec2 ec3 ec4 ec5 ee0 ee1 ee2
+ ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5
+ c0 c1 c2 c3 c4 c5
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 ck2rx
+ dpad ckopad ckipad vdd vss

* ---- transmit ----
xser d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b dout doutb ck2tx vdd vss ser8
xpdrv dout doutb idle pu pd vdd vss predrv
xdrv pu pd line vdd vss drv
xpadd dpad line vss pad
* forwarded clock: copies of the data path's last stages (DR-9)
xclktx ck8 ck8b ckoline vdd vss clk_tx
xpadco ckopad ckoline vss pad

* ---- echo reference: a predrv copy on the same serial bits, and the replica ----
xpdrr dout doutb idle rpu rpd vdd vss predrv
xrep rpu rpd ec0 ec1 ec2 ec3 ec4 ec5 ee0 ee1 ee2 vref vdd vss replica

* ---- receive clock path ----
xpadci ckipad ckiline vss pad
xclkrx ckiline ckr vdd vss clk_rx
xdly ckr ckd c0 c1 c2 c3 c4 c5 vdd vss dly
xbuf ckd ck ckb vdd vss clk_buf
xdr4 ck ckb ck4 ck4b vdd vss div2
xdr2 ck4 ck4b ck2rx ck2rxb vdd vss div2

* ---- slicers and deserialiser ----
xsa0 line vref ck ta0 ta1 ta2 ta3 ta4 ta5 q0 q0b vdd vss slicer
xsa1 line vref ckb tb0 tb1 tb2 tb3 tb4 tb5 q1 q1b vdd vss slicer
xdes q0 q1 ck4 ck2rx rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 vdd vss des8

* ---- on-die decoupling ----
xdec vdd vss decap

* ---- wire loads between blocks ----
Cw_dout   dout   vss {1f*cscale}
Cw_doutb  doutb  vss {1f*cscale}
Cw_pu     pu     vss {1f*cscale}
Cw_pd     pd     vss {1f*cscale}
Cw_rpu    rpu    vss {1f*cscale}
Cw_rpd    rpd    vss {1f*cscale}
Cw_line   line   vss {1f*cscale}
Cw_ckol   ckoline vss {1f*cscale}
Cw_ckil   ckiline vss {1f*cscale}
Cw_ckr    ckr    vss {1f*cscale}
Cw_ckd    ckd    vss {1f*cscale}
Cw_ck4    ck4    vss {1f*cscale}
Cw_ck4b   ck4b   vss {1f*cscale}
Cw_ck2rx  ck2rx  vss {1f*cscale}
Cw_ck2rxb ck2rxb vss {1f*cscale}
Cw_q0     q0     vss {1f*cscale}
Cw_q1     q1     vss {1f*cscale}
Cw_q0b    q0b    vss {0.15f*cscale}
Cw_q1b    q1b    vss {0.15f*cscale}
* summing node and slicer inputs (doubled by the wireload bench)
Cw_sum    vref   vss {5f*wlx*cscale}
Cw_sa0p   line   vss {5f*wlx*cscale}
Cw_sa0n   vref   vss {5f*wlx*cscale}
Cw_sa1p   line   vss {5f*wlx*cscale}
Cw_sa1n   vref   vss {5f*wlx*cscale}
* clocks to the slicers
Cw_ck     ck     vss {3f*cscale}
Cw_ckb    ckb    vss {3f*cscale}
.ends lane
