* des8 block deck: slicer-timed q0/q1 into des8, dividers from an ideal 8 GHz clock, words and power
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/rx/des8.sp
* ideal differential 8 GHz receive clock, 10 ps edges; ck crosses vdd/2 rising at R_m = 5 ps + m*125 ps.
* The same trapezoid as pulse(0 {vdd} 0 10p 10p 52.5p 125p), written as an expression: a
* pulse source's corners are breakpoints, where ngspice cuts its step to a tenth (a seventh
* of this deck's time points)
Bck ck 0 V = {vdd}*max(0, min(min(1, (time - 125p*floor(time/125p))/10p), (72.5p - (time - 125p*floor(time/125p)))/10p))
Bckb ckb 0 V = {vdd} - v(ck)
* slicer decisions (PRBS7): sa0 decides b(m) at R_m, sa1 decides c(m) at R_m + 62.5 ps
* b: 11011000110100101110111001
* c: 11100110010101011111110000
* copy 0: q0 valid 15 ps after its edge, q1 40 ps after (earliest/latest slicer); copy 1 the reverse
vq0_0 q0_0 0 pwl(0 {1*vdd} 266p {1*vdd} 274p {0*vdd} 391p {0*vdd} 399p {1*vdd} 641p {1*vdd} 649p {0*vdd} 1016p {0*vdd} 1024p {1*vdd} 1266p {1*vdd} 1274p {0*vdd} 1391p {0*vdd} 1399p {1*vdd} 1516p {1*vdd} 1524p {0*vdd} 1766p {0*vdd} 1774p {1*vdd} 1891p {1*vdd} 1899p {0*vdd} 2016p {0*vdd} 2024p {1*vdd} 2391p {1*vdd} 2399p {0*vdd} 2516p {0*vdd} 2524p {1*vdd} 2891p {1*vdd} 2899p {0*vdd} 3141p {0*vdd} 3149p {1*vdd})
vq1_0 q1_0 0 pwl(0 {1*vdd} 478.5p {1*vdd} 486.5p {0*vdd} 728.5p {0*vdd} 736.5p {1*vdd} 978.5p {1*vdd} 986.5p {0*vdd} 1228.5p {0*vdd} 1236.5p {1*vdd} 1353.5p {1*vdd} 1361.5p {0*vdd} 1478.5p {0*vdd} 1486.5p {1*vdd} 1603.5p {1*vdd} 1611.5p {0*vdd} 1728.5p {0*vdd} 1736.5p {1*vdd} 1853.5p {1*vdd} 1861.5p {0*vdd} 1978.5p {0*vdd} 1986.5p {1*vdd} 2853.5p {1*vdd} 2861.5p {0*vdd})
vdds0 vs0 0 {vdd}    ; des8 supply
vddd0 vdv0 0 {vdd}   ; its two dividers' supply
xd4_0 ck ckb ck4_0 ck4b_0 vdv0 0 div2
xd2_0 ck4_0 ck4b_0 ck2_0 ck2b_0 vdv0 0 div2
cw4_0 ck4_0 0 {1f*cscale}    ; wire between blocks
cw2_0 ck2_0 0 {1f*cscale}    ; wire between blocks
xr0 q0_0 q1_0 ck4_0 ck2_0 d0_0 d1_0 d2_0 d3_0 d4_0 d5_0 d6_0 d7_0 vs0 0 des8
cd0_0 d0_0 0 {1f*cscale}    ; wire to the gearbox
cd1_0 d1_0 0 {1f*cscale}    ; wire to the gearbox
cd2_0 d2_0 0 {1f*cscale}    ; wire to the gearbox
cd3_0 d3_0 0 {1f*cscale}    ; wire to the gearbox
cd4_0 d4_0 0 {1f*cscale}    ; wire to the gearbox
cd5_0 d5_0 0 {1f*cscale}    ; wire to the gearbox
cd6_0 d6_0 0 {1f*cscale}    ; wire to the gearbox
cd7_0 d7_0 0 {1f*cscale}    ; wire to the gearbox
* copy 1 (the same with its own dividers, q0 and q1 timed the reverse way) is built in
* its own circuit in the control section below

* Stated initial states. The dividers as the operating point's gmin stepping left them to
* resolve (ck4 high, falling with the first rise of ck; ck2 low, first rising at about
* 180 ps); every latch's storage node x low, where that operating point put them. With
* every state given, source stepping finds the operating point in about 60 iterations
* (about 1,200 with gmin stepping).
.ic v(xd4_0.sp)={vdd} v(xd4_0.sn)=0 v(xd4_0.m)=0 v(xd4_0.mi)={vdd}
.ic v(xd2_0.sp)=0 v(xd2_0.sn)={vdd} v(xd2_0.m)=0 v(xd2_0.mi)={vdd}
.ic v(xr0.xlar1.x)=0 v(xr0.xlar2.x)=0 v(xr0.xlar3.x)=0 v(xr0.xlaf1.x)=0 v(xr0.xlaf2.x)=0 v(xr0.xlbr1.x)=0 v(xr0.xlbr2.x)=0 v(xr0.xlbr3.x)=0 v(xr0.xlbf1.x)=0 v(xr0.xlbf2.x)=0 v(xr0.xlarf1.x)=0 v(xr0.xlarf2.x)=0 v(xr0.xlarf3.x)=0 v(xr0.xlarr1.x)=0 v(xr0.xlarr2.x)=0 v(xr0.xlbrf1.x)=0 v(xr0.xlbrf2.x)=0 v(xr0.xlbrf3.x)=0 v(xr0.xlbrr1.x)=0 v(xr0.xlbrr2.x)=0 v(xr0.xlaff1.x)=0 v(xr0.xlaff2.x)=0 v(xr0.xlaff3.x)=0 v(xr0.xlafr1.x)=0 v(xr0.xlafr2.x)=0 v(xr0.xlbff1.x)=0 v(xr0.xlbff2.x)=0 v(xr0.xlbff3.x)=0 v(xr0.xlbfr1.x)=0 v(xr0.xlbfr2.x)=0
.option noopiter gminsteps=0

.control
* Copy 1 runs in its own circuit after copy 0, only as long as its check needs: three
* words, the last read at 2.43 ns (copy 0 runs to 3 ns for its power).
* at most 2 ps steps: with 3.5 ps or more a divider's stacked node (mwp) stops converging
* at ff ("timestep too small")
tran 2p 3000p 0 2p
let vhalf = v(vs0)[0]/2
set vhs = "$&vhalf"
meas tran des8_iavg avg i(vdds0) from=1n to=3n
meas tran des8_idiv avg i(vddd0) from=1n to=3n
let des8_core_uw = -des8_iavg*v(vs0)[0]*1e6
let des8_div_uw = -des8_idiv*v(vs0)[0]*1e6
let des8_tot_uw = des8_core_uw + des8_div_uw
set pcore = "$&des8_core_uw"
set pdiv = "$&des8_div_uw"
set ptot = "$&des8_tot_uw"
linearize v(ck2_0) v(d0_0) v(d1_0) v(d2_0) v(d3_0) v(d4_0) v(d5_0) v(d6_0) v(d7_0)
let vh = $vhs
let dt = time[1] - time[0]
compose bb values 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1
compose cc values 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0
* A rising edge of ck2 is found between reads 115 ps after consecutive rising
* edges of ck (R_M = 5 ps + M*125 ps). The word is read 300 ps after R_M
* (ck2 low, mid-window) and must be: d0 = b(M-5), d1 = c(M-5), d2 = b(M-4),
* d3 = c(M-4), d4 = b(M-3), d5 = c(M-3), d6 = b(M-2), d7 = c(M-2).
let ngood = 0

* copy 0
let nwords = 0
let nbad = 0
let ix = floor((120e-12 + 125e-12*5)/dt)
let sprev = (v(ck2_0)[ix] gt vh)
let m = 6
while m lt 22
  let r = 5e-12 + 125e-12*m
  let ix = floor((r + 115e-12)/dt)
  let scur = (v(ck2_0)[ix] gt vh)
  if (sprev lt 0.5) and (scur gt 0.5)
    let nwords = nwords + 1
    let wi = floor((r + 300e-12)/dt)
    let ie = m - 5 + 0
    if (v(d0_0)[wi] gt vh) ne bb[ie]
      let nbad = nbad + 1
    end
    let ie = m - 5 + 0
    if (v(d1_0)[wi] gt vh) ne cc[ie]
      let nbad = nbad + 1
    end
    let ie = m - 5 + 1
    if (v(d2_0)[wi] gt vh) ne bb[ie]
      let nbad = nbad + 1
    end
    let ie = m - 5 + 1
    if (v(d3_0)[wi] gt vh) ne cc[ie]
      let nbad = nbad + 1
    end
    let ie = m - 5 + 2
    if (v(d4_0)[wi] gt vh) ne bb[ie]
      let nbad = nbad + 1
    end
    let ie = m - 5 + 2
    if (v(d5_0)[wi] gt vh) ne cc[ie]
      let nbad = nbad + 1
    end
    let ie = m - 5 + 3
    if (v(d6_0)[wi] gt vh) ne bb[ie]
      let nbad = nbad + 1
    end
    let ie = m - 5 + 3
    if (v(d7_0)[wi] gt vh) ne cc[ie]
      let nbad = nbad + 1
    end
  end
  let sprev = scur
  let m = m + 1
end
if (nbad eq 0) and (nwords gt 2)
  let ngood = ngood + 1
end
echo "des8 copy 0: words $&nwords wrong bits $&nbad"
set ng = "$&ngood"

* copy 1, its own circuit, to 2.45 ns
circbyline * des8 block deck: slicer-timed q0/q1 into des8, dividers from an ideal 8 GHz clock, words and power (copy 1)
circbyline .include @HEADER@
circbyline .include @NETLIST@
circbyline .include @ROOT@/cells/rx/des8.sp
circbyline Bck ck 0 V = {vdd}*max(0, min(min(1, (time - 125p*floor(time/125p))/10p), (72.5p - (time - 125p*floor(time/125p)))/10p))
circbyline Bckb ckb 0 V = {vdd} - v(ck)
circbyline vq0_1 q0_1 0 pwl(0 {1*vdd} 291p {1*vdd} 299p {0*vdd} 416p {0*vdd} 424p {1*vdd} 666p {1*vdd} 674p {0*vdd} 1041p {0*vdd} 1049p {1*vdd} 1291p {1*vdd} 1299p {0*vdd} 1416p {0*vdd} 1424p {1*vdd} 1541p {1*vdd} 1549p {0*vdd} 1791p {0*vdd} 1799p {1*vdd} 1916p {1*vdd} 1924p {0*vdd} 2041p {0*vdd} 2049p {1*vdd} 2416p {1*vdd} 2424p {0*vdd} 2541p {0*vdd} 2549p {1*vdd} 2916p {1*vdd} 2924p {0*vdd} 3166p {0*vdd} 3174p {1*vdd})
circbyline vq1_1 q1_1 0 pwl(0 {1*vdd} 453.5p {1*vdd} 461.5p {0*vdd} 703.5p {0*vdd} 711.5p {1*vdd} 953.5p {1*vdd} 961.5p {0*vdd} 1203.5p {0*vdd} 1211.5p {1*vdd} 1328.5p {1*vdd} 1336.5p {0*vdd} 1453.5p {0*vdd} 1461.5p {1*vdd} 1578.5p {1*vdd} 1586.5p {0*vdd} 1703.5p {0*vdd} 1711.5p {1*vdd} 1828.5p {1*vdd} 1836.5p {0*vdd} 1953.5p {0*vdd} 1961.5p {1*vdd} 2828.5p {1*vdd} 2836.5p {0*vdd})
circbyline vdds1 vs1 0 {vdd}
circbyline vddd1 vdv1 0 {vdd}
circbyline xd4_1 ck ckb ck4_1 ck4b_1 vdv1 0 div2
circbyline xd2_1 ck4_1 ck4b_1 ck2_1 ck2b_1 vdv1 0 div2
circbyline cw4_1 ck4_1 0 {1f*cscale}
circbyline cw2_1 ck2_1 0 {1f*cscale}
circbyline xr1 q0_1 q1_1 ck4_1 ck2_1 d0_1 d1_1 d2_1 d3_1 d4_1 d5_1 d6_1 d7_1 vs1 0 des8
circbyline cd0_1 d0_1 0 {1f*cscale}
circbyline cd1_1 d1_1 0 {1f*cscale}
circbyline cd2_1 d2_1 0 {1f*cscale}
circbyline cd3_1 d3_1 0 {1f*cscale}
circbyline cd4_1 d4_1 0 {1f*cscale}
circbyline cd5_1 d5_1 0 {1f*cscale}
circbyline cd6_1 d6_1 0 {1f*cscale}
circbyline cd7_1 d7_1 0 {1f*cscale}
circbyline .ic v(xd4_1.sp)={vdd} v(xd4_1.sn)=0 v(xd4_1.m)=0 v(xd4_1.mi)={vdd}
circbyline .ic v(xd2_1.sp)=0 v(xd2_1.sn)={vdd} v(xd2_1.m)=0 v(xd2_1.mi)={vdd}
circbyline .ic v(xr1.xlar1.x)=0 v(xr1.xlar2.x)=0 v(xr1.xlar3.x)=0 v(xr1.xlaf1.x)=0 v(xr1.xlaf2.x)=0 v(xr1.xlbr1.x)=0 v(xr1.xlbr2.x)=0 v(xr1.xlbr3.x)=0 v(xr1.xlbf1.x)=0 v(xr1.xlbf2.x)=0 v(xr1.xlarf1.x)=0 v(xr1.xlarf2.x)=0 v(xr1.xlarf3.x)=0 v(xr1.xlarr1.x)=0 v(xr1.xlarr2.x)=0 v(xr1.xlbrf1.x)=0 v(xr1.xlbrf2.x)=0 v(xr1.xlbrf3.x)=0 v(xr1.xlbrr1.x)=0 v(xr1.xlbrr2.x)=0 v(xr1.xlaff1.x)=0 v(xr1.xlaff2.x)=0 v(xr1.xlaff3.x)=0 v(xr1.xlafr1.x)=0 v(xr1.xlafr2.x)=0 v(xr1.xlbff1.x)=0 v(xr1.xlbff2.x)=0 v(xr1.xlbff3.x)=0 v(xr1.xlbfr1.x)=0 v(xr1.xlbfr2.x)=0
circbyline .option noopiter gminsteps=0
circbyline .end
tran 2p 2450p 0 2p
linearize v(ck2_1) v(d0_1) v(d1_1) v(d2_1) v(d3_1) v(d4_1) v(d5_1) v(d6_1) v(d7_1)
let vh = $vhs
let dt = time[1] - time[0]
compose bb values 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1
compose cc values 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0
let ngood = $ng
let nwords = 0
let nbad = 0
let ix = floor((120e-12 + 125e-12*5)/dt)
let sprev = (v(ck2_1)[ix] gt vh)
let m = 6
while m lt 18
  let r = 5e-12 + 125e-12*m
  let ix = floor((r + 115e-12)/dt)
  let scur = (v(ck2_1)[ix] gt vh)
  if (sprev lt 0.5) and (scur gt 0.5)
    let nwords = nwords + 1
    let wi = floor((r + 300e-12)/dt)
    let ie = m - 5 + 0
    if (v(d0_1)[wi] gt vh) ne bb[ie]
      let nbad = nbad + 1
    end
    let ie = m - 5 + 0
    if (v(d1_1)[wi] gt vh) ne cc[ie]
      let nbad = nbad + 1
    end
    let ie = m - 5 + 1
    if (v(d2_1)[wi] gt vh) ne bb[ie]
      let nbad = nbad + 1
    end
    let ie = m - 5 + 1
    if (v(d3_1)[wi] gt vh) ne cc[ie]
      let nbad = nbad + 1
    end
    let ie = m - 5 + 2
    if (v(d4_1)[wi] gt vh) ne bb[ie]
      let nbad = nbad + 1
    end
    let ie = m - 5 + 2
    if (v(d5_1)[wi] gt vh) ne cc[ie]
      let nbad = nbad + 1
    end
    let ie = m - 5 + 3
    if (v(d6_1)[wi] gt vh) ne bb[ie]
      let nbad = nbad + 1
    end
    let ie = m - 5 + 3
    if (v(d7_1)[wi] gt vh) ne cc[ie]
      let nbad = nbad + 1
    end
  end
  let sprev = scur
  let m = m + 1
end
if (nbad eq 0) and (nwords gt 2)
  let ngood = ngood + 1
end
echo "des8 copy 1: words $&nwords wrong bits $&nbad"

let des8_ok = (ngood eq 2)
echo "des8_ok = $&des8_ok"
echo "des8_power_uw = $ptot"
echo "des8_core_power_uw = $pcore"
echo "des8_div_power_uw = $pdiv"
echo KD_DONE
.endc
.end
