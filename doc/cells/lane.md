# lane

The assembly `cells/lane.sp` (the architecture, §1 Block diagram and §3 Blocks).

lane: one end of the kapok-duplex lane (the architecture, §1 Block diagram and
§3 Blocks). A parent: the benches .include it; its leaves are the listed cells
and the parents ser8, des8 and clk_tx.

Ports
  d0..d7        transmit word from the gearbox, captured on ck2tx (d0 sent first)
  ck8 ck8b      8 GHz transmit clock (the switch PLL; a bench source)
  ck2tx         2 GHz word clock out of the serialiser
  idle          1: transmitter at mid-level (half the legs high, half low)
  ec0..ec5 ee0..ee2   echo-reference amplitude and edge codes
  h1_0..h4_4 g2_0..g3_3   echo FIR codes: data taps 1 to 4 (5 b sign-magnitude each),
                edge taps 2 and 3 (4 b sign-magnitude each)
  atl0..ath5 btl0..bth5   the two offset trims of slicers sa0 (ck) and sa1 (ckb):
                tl set with own bit 0 (inputs near VDD/4), th with own bit 1
  cal           1: the slicers' inputs shorted, for offset calibration
  c0..c5        clock-path delay code
  z0..z3 zb0..zb3    drv's impedance code and its complement (a static strap: drv, clk_tx
                and the replica's legs; doc/cells/drv.md)
  rd0..rd7 ck2rx      received word and its 2 GHz clock
  dpad ckopad ckipad  package side of the data, clock-out and clock-in bumps
  vdd vss       this lane's local rails

Wire loads (the architecture, §6 Benches), all x cscale: 1 fF on every net
between blocks, 5 fF on the summing node (vref) and on each slicer input
(x wlx, which the wireload bench sets to 2), 3 fF on each clock to the
slicers. Local nets inside the cells carry their own 0.15 fF.
