* des8 block deck: q0/q1 at this corner's slicer clock-to-q into des8, dividers from an ideal 8 GHz clock; words, setup/hold margins and power
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/rx/des8.sp
* ideal differential 8 GHz receive clock, 10 ps edges; ck crosses vdd/2 rising at R_m = 5 ps + m*125 ps.
* The same trapezoid as pulse(0 {vdd} 0 10p 10p 52.5p 125p), written as an expression: a
* pulse source's corners are breakpoints, where ngspice cuts its step to a tenth (a seventh
* of this deck's time points)
Bck ck 0 V = {vdd}*max(0, min(min(1, (time - 125p*floor(time/125p))/10p), (72.5p - (time - 125p*floor(time/125p)))/10p))
Bckb ckb 0 V = {vdd} - v(ck)
* slicer decisions: sa0 decides b(m) at R_m, sa1 c(m) at R_m + 62.5 ps. Their outputs are valid
* tf = @CQ_FAST@ ps (the slicer deck's faster edge at 50 mV) or ts = @CQ_SLOW@ ps (its slowest
* decision, 5 mV or 50 mV) after their edge, at this corner, from the same blocks run.
* Written by bench/blocks/des8.py (sources and margin search; bench/lane.py fills them in):
* decisions 0-17 PRBS7, q0 at tf for even m and ts for odd m, q1 the reverse (the words);
* decisions 18-47 alternate, ten steps of three at the arrivals the margin search sets.
@SOURCES@
vdds0 vs0 0 {vdd}    ; des8 supply
vddd0 vdv0 0 {vdd}   ; its two dividers' supply
xd4_0 ck ckb ck4_0 ck4b_0 vdv0 0 div2
xd2_0 ck4_0 ck4b_0 ck2_0 ck2b_0 vdv0 0 div2
cw4_0 ck4_0 0 {1f*cscale}    ; wire between blocks
cw2_0 ck2_0 0 {1f*cscale}    ; wire between blocks
xr0 q0 q1 ck ckb ck4_0 ck2_0 d0_0 d1_0 d2_0 d3_0 d4_0 d5_0 d6_0 d7_0 vs0 0 des8
cd0_0 d0_0 0 {1f*cscale}    ; wire to the gearbox
cd1_0 d1_0 0 {1f*cscale}    ; wire to the gearbox
cd2_0 d2_0 0 {1f*cscale}    ; wire to the gearbox
cd3_0 d3_0 0 {1f*cscale}    ; wire to the gearbox
cd4_0 d4_0 0 {1f*cscale}    ; wire to the gearbox
cd5_0 d5_0 0 {1f*cscale}    ; wire to the gearbox
cd6_0 d6_0 0 {1f*cscale}    ; wire to the gearbox
cd7_0 d7_0 0 {1f*cscale}    ; wire to the gearbox

* Stated initial states. The dividers as the operating point's gmin stepping left them to
* resolve (ck4 high, falling with the first rise of ck; ck2 low, first rising at about
* 180 ps); every latch's storage node x low, where that operating point put them. With
* every state given, source stepping finds the operating point in about 60 iterations
* (about 1,200 with gmin stepping).
.ic v(xd4_0.sp)={vdd} v(xd4_0.sn)=0 v(xd4_0.m)=0 v(xd4_0.mi)={vdd}
.ic v(xd2_0.sp)=0 v(xd2_0.sn)={vdd} v(xd2_0.m)=0 v(xd2_0.mi)={vdd}
.ic v(xr0.xret.x)=0 v(xr0.xlar1.x)=0 v(xr0.xlar2.x)=0 v(xr0.xlar3.x)=0 v(xr0.xlaf1.x)=0 v(xr0.xlaf2.x)=0 v(xr0.xlbr1.x)=0 v(xr0.xlbr2.x)=0 v(xr0.xlbr3.x)=0 v(xr0.xlbf1.x)=0 v(xr0.xlbf2.x)=0 v(xr0.xlarf1.x)=0 v(xr0.xlarf2.x)=0 v(xr0.xlarf3.x)=0 v(xr0.xlarr1.x)=0 v(xr0.xlarr2.x)=0 v(xr0.xlbrf1.x)=0 v(xr0.xlbrf2.x)=0 v(xr0.xlbrf3.x)=0 v(xr0.xlbrr1.x)=0 v(xr0.xlbrr2.x)=0 v(xr0.xlaff1.x)=0 v(xr0.xlaff2.x)=0 v(xr0.xlaff3.x)=0 v(xr0.xlafr1.x)=0 v(xr0.xlafr2.x)=0 v(xr0.xlbff1.x)=0 v(xr0.xlbff2.x)=0 v(xr0.xlbff3.x)=0 v(xr0.xlbfr1.x)=0 v(xr0.xlbfr2.x)=0
.option noopiter gminsteps=0

.control
* One circuit, one transient, stopped for the margin search (bench/blocks/des8.py): each
* step's arrivals are set between its edges and the last step's, and each step's two
* captures are read 80 ps after the rise of ck that follows them, in the first stage-1
* latch that closed then (ar1/br1 after a rise of c4d, stage 1's clock, af1/bf1 after a fall).
* At most 2 ps steps: with 3.5 ps or more a divider's stacked node (mwp) stops converging
* at ff ("timestep too small").
let vh = @vdds0[dc]/2
@MARGIN@
set vhs = "$&vh"
* stage 1's clock (des8's c4d) behind ck (its 20th crossing follows R_19): the captures must be
* settled when read
meas tran tck4 when v(xr0.c4d)=$vhs cross=20
let d4 = tck4*1e12 - (5 + 125*19)
set d4s = "$&d4"
if d4 gt @TREAD@ - 25
  echo "des8 deck error: stage 1's clock follows ck by $&d4 ps, too late for reads @TREAD@ ps after ck"
end
meas tran des8_iavg avg i(vdds0) from=@P0@p to=@P1@p
meas tran des8_idiv avg i(vddd0) from=@P0@p to=@P1@p
let des8_core_uw = -des8_iavg*v(vs0)[0]*1e6
let des8_div_uw = -des8_idiv*v(vs0)[0]*1e6
let des8_tot_uw = des8_core_uw + des8_div_uw
set pcore = "$&des8_core_uw"
set pdiv = "$&des8_div_uw"
set ptot = "$&des8_tot_uw"
linearize v(ck2_0) v(d0_0) v(d1_0) v(d2_0) v(d3_0) v(d4_0) v(d5_0) v(d6_0) v(d7_0)
let vh = $vhs
let dt = time[1] - time[0]
* a read past the run's last point would be clamped by ngspice to that point (its warning
* "upper limit ... should be ..."), a value not read at its instant: such reads are
* counted, and with any the deck fails (no KD_DONE)
let ilast = length(time) - 1
let nover = 0
compose bb values 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1
compose cc values 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1
* A rising edge of ck2 is found between reads 115 ps after consecutive rising
* edges of ck (R_M = 5 ps + M*125 ps). The word is read 300 ps after R_M
* (ck2 low, mid-window) and must be: d0 = b(M-5), d1 = c(M-5), d2 = b(M-4),
* d3 = c(M-4), d4 = b(M-3), d5 = c(M-3), d6 = b(M-2), d7 = c(M-2); M up to 18
* (decisions up to 16, inside the word part).
let nwords = 0
let nbad = 0
let ix = floor((120e-12 + 125e-12*5)/dt)
if ix gt ilast
  let nover = nover + 1
end
let sprev = (v(ck2_0)[ix] gt vh)
let m = 6
while m lt 19
  let r = 5e-12 + 125e-12*m
  let ix = floor((r + 115e-12)/dt)
  if ix gt ilast
    let nover = nover + 1
  end
  let scur = (v(ck2_0)[ix] gt vh)
  if (sprev lt 0.5) and (scur gt 0.5)
    let nwords = nwords + 1
    let wi = floor((r + 300e-12)/dt)
    if wi gt ilast
      let nover = nover + 1
    end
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
echo "des8 words: $&nwords wrong bits $&nbad"
let hold0 = $hold0
let hold1 = $hold1
let setup0 = $setup0
let setup1 = $setup1
let des8_ok = 0
if (nbad eq 0) and (nwords gt 2)
  let des8_ok = 1
end
let hm = hold0
if hold1 lt hm
  let hm = hold1
end
let sm = setup0
if setup1 lt sm
  let sm = setup1
end
let mm = hm
if sm lt mm
  let mm = sm
end
echo "des8_ok = $&des8_ok"
echo "des8_words = $&nwords"
echo "des8_cq_fast_ps = @CQ_FAST@"
echo "des8_cq_slow_ps = @CQ_SLOW@"
echo "des8_stage1_clock_ps = $d4s"
echo "des8_hold_q0_ps = $&hold0"
echo "des8_hold_q1_ps = $&hold1"
echo "des8_setup_q0_ps = $&setup0"
echo "des8_setup_q1_ps = $&setup1"
echo "des8_hold_margin_ps = $&hm"
echo "des8_setup_margin_ps = $&sm"
echo "des8_margin_ps = $&mm"
echo "des8_power_uw = $ptot"
echo "des8_core_power_uw = $pcore"
echo "des8_div_power_uw = $pdiv"
if nover gt 0
  echo "des8: $&nover reads past the end of the run: the check did not run"
else
  echo KD_DONE
end
.endc
.end
