* supply: the stated supply network of the architecture, §6 Benches. Not product.
* Board 0.7 V -> 5 mohm + 100 pH (package plane and balls, shared) -> 100 nF
* package decap (10 mohm, 20 pH) -> 2.5 mohm + 5 pH (bumps, shared) -> die node of
* 16 lanes -> per lane 0.2 ohm + 2 pH -> local rail with 40 pF, 0.2 ohm ESR.
* VSS mirrors VDD. Ideal R and C scale with the corner. This lane's local rails
* are vdds (through the bench's current probe to vddl) and vssl. pks is the
* package plane, the VSS side between the balls and the bumps: the channels'
* return conductor and the far end's reference (the architecture, section 6;
* the design review R-15), so the lane's signal currents return through the
* bumps and the plane, and only the supply's net current through the balls
* to the board's source on node 0. This lane's decap is
* the decap cell inside the lane. The fifteen neighbours (their currents written in by
* the bench, below) each draw 10 mA plus a 6 mA, 30 ps pulse at each
* transition of their own seeded PRBS7, behind their own lane path and decap.
.subckt supply vdds vssl pks
Vbrd brd 0 {vdd}
Rpk  brd  pk1  {5m*rscale}
Lpk  pk1  pkv  100p
Rpks 0    pk1s {5m*rscale}
Lpks pk1s pks  100p
Cpd  pkv  pd1  {100n*cscale}
Rpd  pd1  pd2  {10m*rscale}
Lpd  pd2  pks  20p
Rbu  pkv  bu1  {2.5m*rscale}
Lbu  bu1  dv   5p
Rbus pks  bu1s {2.5m*rscale}
Lbus bu1s ds   5p
* this lane
Rln  dv   ln1  {0.2*rscale}
Lln  ln1  vdds 2p
Rlns ds   ln1s {0.2*rscale}
Llns ln1s vssl 2p
@NEIGHBOURS@
.ends supply
