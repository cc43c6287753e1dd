supply: this lane's local rails under its own transmit switching and fifteen neighbours
* The stated supply network (bench/supply.sp, the architecture, section 6) with
* its fifteen seeded neighbours, and this lane's largest switching loads on
* transistors: predrv and drv sending PRBS7 into the line's stand-in (50 ohm to
* VDD/2 on the package plane pks, where the traces return, and the 150 fF pad),
* and clk_tx sending the forwarded clock into the same, both on the lane's decap
* cell. The receive side draws a stated 1.6 mA (its share of the first lane's
* 4.57 mW at tt). Printed, after 2 ns: the local rails' noise peak to peak (the
* model's supply noise; the lane bench's own supply_noise_mv is the whole
* lane's) and their mean; their common mode less VDD/2 against the package plane,
* peak to peak and rms (the design review R-15).
* Three more cases in the same deck:
* - the far clock held still (the design review R-19): two copies of the lane's
*   receive clock input on the local rails, each the far end (bench/far_end.sp)
*   with its clock source held at a DC level on the package plane (one low, one
*   high), the clock trace, the pad cell and clk_rx into the delay line's input
*   inverter; clk_rx's output transitions over the whole run, from the operating
*   point (the still state), are counted: clkrx_still_toggles.
* - the shares (circuit two, ac): the line (predrv, drv, pad, the lane's wire and
*   gate loads, the trace, the far end's 50 ohm and 150 fF to VDD/2 on the plane)
*   and vref (predrv copy, replica at ec 38 and ee 4, efir's code-0 load, the
*   lane's vref loads), at own 1 and own 0, on local rails that move together
*   by 1 V of ac against the package plane (node 0 there): how much of the
*   rails' common mode reaches the line, vref and the slicer input line - vref.
* - clk_rx's hysteresis (circuit three, dc) on ideal rails at the corner: its
*   mid-level node held at VDD/2, the pad swept up and then down; the pad's
*   distance from the mid-level where ckout rises and where it falls.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/tx/clk_tx.sp
.include @ROOT@/bench/ck8_load.sp
.include @ROOT@/bench/channel.sp
.include @ROOT@/bench/far_end.sp
@SUPPLY@
xsup vdds vssl pks supply
Vmeas vdds vddl 0
xdec vddl vssl decap
* ---- STIMULUS: own data at 16 Gb/s (ideal serialiser edges, 12 ps) and the 8 GHz clock ----
@DATA@
Vidle idle vssl 0
* the switch PLL's pair (on this die: referred to the local vss), 15 ps 20-80 % edges behind
* 100 ohm a phase, into ck8_buf on the local rails; it drives clk_tx here and the rest of the
* lane's load on ck8 as bare gates (ser8's and efir's, 113 fins a phase; bench/ck8_load.sp)
* with the lane's 3 fF of wire. The PLL rises through VDD/2 at 80 ps + n*125 ps, ck8 about
* 20 ps later, on the data's and the neighbours' edges
* The pair is PULSE(0 {vdd} 67.5p 25p 25p 37.5p 125p) and its complement written as
* behavioural sources (u: the time from a rising edge's start, modulo the period): a pulse's
* corners are breakpoints, after each of which ngspice cuts its step to a tenth
Bpll pll vssl V = time < 67.5p ? 0 : {vdd}*max(0, min(1, min((time - 67.5p - 125p*floor((time - 67.5p)/125p))/25p,
+ (87.5p - (time - 67.5p - 125p*floor((time - 67.5p)/125p)))/25p)))
Bpllb pllb vssl V = time < 67.5p ? {vdd} : {vdd}*(1 - max(0, min(1, min((time - 67.5p - 125p*floor((time - 67.5p)/125p))/25p,
+ (87.5p - (time - 67.5p - 125p*floor((time - 67.5p)/125p)))/25p))))
Rpll pll pllin 100
Rpllb pllb pllinb 100
xck8 pllin pllinb ck8 ck8b vddl vssl ck8_buf
xck8l ck8 ck8b vddl vssl ck8_gates fins=113
Cw_ck8 ck8 vssl {3f*cscale}
Cw_ck8b ck8b vssl {3f*cscale}
* ---- transmit data path: predrv, drv, pad, the line's 50 ohm to VDD/2 on the package plane ----
xpdrv din dinb idle pu pd vddl vssl predrv
xdrv pu pd @Z@ line vddl vssl drv
Cwpu pu vssl {1f*cscale}
Cwpd pd vssl {1f*cscale}
Cpad line vssl {151f*cscale}
Vmidd mid pks {vdd/2}
Rline line mid 50
* ---- forwarded clock: clk_tx into the same stand-in ----
* its enable high and its word clock held low (no ser8 here): the enable's flip-flop at rest,
* its latches set as after a high enable
xclktx ck8 ck8b vssl vddl @Z@ ckline vddl vssl clk_tx
.ic v(xclktx.xe1.x)=0 v(xclktx.e1)={vdd} v(xclktx.xe2.x)=0 v(xclktx.e2)={vdd} v(xclktx.xe3.x)=0 v(xclktx.e3)={vdd}
.ic v(xclktx.xe4.x)=0 v(xclktx.e4)={vdd} v(xclktx.xe5.x)=0 v(xclktx.e5)={vdd} v(xclktx.xe6.x)=0 v(xclktx.e6)={vdd}
.ic v(xclktx.xe7.x)=0 v(xclktx.e7)={vdd}
.ic v(xclktx.gb)=0 v(xclktx.cg)={vdd} v(xclktx.lk)=0 v(xclktx.lkb)={vdd} v(xclktx.idl)=0 v(xclktx.d1)=0 v(xclktx.d2)={vdd} v(xclktx.d3)=0 v(xclktx.d4)={vdd} v(xclktx.d5)=0 v(xclktx.e7d)={vdd}
Cpadc ckline vssl {151f*cscale}
Rclk ckline mid 50
* ---- receive side: a stated load ----
Irx vddl vssl 1.6m
* ---- the far clock held still: low (copy l) and at mid-level (copy m), on the package plane ----
* the far end's data source idles at VDD/2 (mid) and its clock-in bump is tied to its
* ground; its clock source is held at 0 (copy l) or at VDD/2 (copy m: the still wire of
* the design review DR-6, the comparator's hardest case)
Vfkl fkl pks 0
xfarl mid fdpl fdrl fkl fkpl pks pks far_end
xchkl fkpl ckipl pks channel
xpadkl ckipl ckil vssl pad
Cw_ckil ckil vssl {1f*cscale}
xrxl ckil ckrl vddl vssl clk_rx
Cw_ckrl ckrl vssl {1f*cscale}
Nldln nldl ckrl vssl vssl nmos_slvt nfin=3 l=20n    $ the delay line's input inverter as the load (as dly's first stage)
Nldlp nldl ckrl vddl vddl pmos_slvt nfin=3 l=20n    $ as above, its pull-up
xfarm mid fdpm fdrm mid fkpm pks pks far_end
xchkm fkpm ckipm pks channel
xpadkm ckipm ckim vssl pad
Cw_ckim ckim vssl {1f*cscale}
xrxm ckim ckrm vddl vssl clk_rx
Cw_ckrm ckrm vssl {1f*cscale}
Nldmn nldm ckrm vssl vssl nmos_slvt nfin=3 l=20n    $ the delay line's input inverter as the load
Nldmp nldm ckrm vddl vddl pmos_slvt nfin=3 l=20n    $ as above, its pull-up
.tran 1p 4n 0 1p
.control
set noaskquit
run
let vl = v(vddl) - v(vssl)
let vhi = -1e3
let vlo = 1e3
let vav = -1e3
let iav = 1e3
meas tran vhi max vl from=2n to=4n
meas tran vlo min vl from=2n to=4n
meas tran vav avg vl from=2n to=4n
meas tran iav avg i(vmeas) from=2n to=4n
* the rails' common mode less VDD/2, against the package plane
let vdq = @VDD@
let vc = (v(vddl) + v(vssl) - vdq)/2 - v(pks)
let chi = -1e3
let clo = 1e3
let cav = 1e3
let crms = -1
meas tran chi max vc from=2n to=4n
meas tran clo min vc from=2n to=4n
meas tran cav avg vc from=2n to=4n
meas tran crms rms vc from=2n to=4n
set ok = 1
if vhi < -1 or vlo > 1 or vav < -1 or iav > 1 or chi < -1 or clo > 1 or cav > 1 or crms < 0
  set ok = 0
  echo "supply: a measure of the rails failed"
end
let npp = (vhi - vlo)*1000
let cpp = (chi - clo)*1000
let crmsm = sqrt(abs(crms^2 - cav^2))*1000
let cavm = cav*1000
let vavm = vav*1000
let iavm = iav*1000
echo "supply_deck_noise_mv = $&npp"
echo "supply_local_mv = $&vavm"
echo "supply_lane_ma = $&iavm"
echo "supply_cm_pp_mv = $&cpp"
echo "supply_cm_rms_mv = $&crmsm"
echo "supply_cm_mean_mv = $&cavm"
* clk_rx's output transitions with the far clock held (crossings of the local
* mid-level) after the start-up, from @TSTILL@ ps: the mid-level wire's latch starts
* balanced at the operating point and falls to one side once
let md = (v(vddl) + v(vssl))/2
let nt = length(md) - 1
let nt0 = nt - 1
let aft = time[1,nt] gt @TSTILL@e-12
let sl = v(ckrl) gt md
let sm = v(ckrm) gt md
let tgl = mean(aft*abs(sl[1,nt] - sl[0,nt0]))*nt
let tgm = mean(aft*abs(sm[1,nt] - sm[0,nt0]))*nt
let tgl0 = mean(abs(sl[1,nt] - sl[0,nt0]))*nt
let tgm0 = mean(abs(sm[1,nt] - sm[0,nt0]))*nt
let tgs = tgl + tgm
echo "clkrx_still_toggles = $&tgs"
echo "clkrx_still_toggles_low = $&tgl"
echo "clkrx_still_toggles_mid = $&tgm"
echo "clkrx_still_startup_low = $&tgl0"
echo "clkrx_still_startup_mid = $&tgm0"
* the comparator's input with the wire held: pad less clk_rx's mid-level (mV)
let dil = abs(v(ckil) - v(xrxl.ref))
let dim = abs(v(ckim) - v(xrxm.ref))
let dilm = vecmax(dil)*1000
let dimm = vecmax(dim)*1000
echo "clkrx_still_in_low_mv = $&dilm"
echo "clkrx_still_in_mid_mv = $&dimm"
destroy all
* ==== circuit two: the shares of the rails' common mode (ac) ====
circbyline * supply: the local rails' common mode at the line and vref
circbyline .include @HEADER@
circbyline .include @NETLIST@
circbyline .include @ROOT@/bench/channel.sp
circbyline Vsd sdd scm {vdd}
circbyline Vcm scm 0 dc 0 ac 1
circbyline Vfm fm 0 {vdd/2}
circbyline .subckt eqefir v vdd vss rt=1k ce=14f
circbyline Rd1 v vdd {2*rt}
circbyline Rd2 v vss {2*rt}
circbyline Re1 v ka {12p/(ce/2)*rscale}
circbyline Ce1 ka vdd {ce/2*cscale}
circbyline Re2 v kb {12p/(ce/2)*rscale}
circbyline Ce2 kb vss {ce/2*cscale}
circbyline .ends eqefir
circbyline xpl1 sdd scm scm lpu1 lpd1 sdd scm predrv
circbyline Cwl1a lpu1 scm {1f*cscale}
circbyline Cwl1b lpd1 scm {1f*cscale}
circbyline xdl1 lpu1 lpd1 @ZS@ line1 sdd scm drv
circbyline Cwline1 line1 scm {15f*cscale}
circbyline xpad1 dpad1 line1 scm pad
circbyline xch1 dpad1 fpad1 0 channel
circbyline Rfar1 fpad1 fm 50
circbyline Cfar1 fpad1 0 150f
circbyline xpr1 sdd scm scm rpu1 rpd1 sdd scm predrv
circbyline Cwr1a rpu1 scm {1f*cscale}
circbyline Cwr1b rpd1 scm {1f*cscale}
circbyline xr1 rpu1 rpd1 scm sdd sdd scm scm sdd scm scm sdd @ZS@ vref1 sdd scm replica
circbyline xe1 vref1 sdd scm eqefir rt={623*rscale} ce=14f
circbyline Cwvref1 vref1 scm {19f*cscale}
circbyline xpl0 scm sdd scm lpu0 lpd0 sdd scm predrv
circbyline Cwl0a lpu0 scm {1f*cscale}
circbyline Cwl0b lpd0 scm {1f*cscale}
circbyline xdl0 lpu0 lpd0 @ZS@ line0 sdd scm drv
circbyline Cwline0 line0 scm {15f*cscale}
circbyline xpad0 dpad0 line0 scm pad
circbyline xch0 dpad0 fpad0 0 channel
circbyline Rfar0 fpad0 fm 50
circbyline Cfar0 fpad0 0 150f
circbyline xpr0 scm sdd scm rpu0 rpd0 sdd scm predrv
circbyline Cwr0a rpu0 scm {1f*cscale}
circbyline Cwr0b rpd0 scm {1f*cscale}
circbyline xr0 rpu0 rpd0 scm sdd sdd scm scm sdd scm scm sdd @ZS@ vref0 sdd scm replica
circbyline xe0 vref0 sdd scm eqefir rt={623*rscale} ce=14f
circbyline Cwvref0 vref0 scm {19f*cscale}
circbyline .option gminsteps=0 klu noopiter
circbyline .end
ac lin 1 8e9 8e9
let sl1 = mag(v(line1))
let sl0 = mag(v(line0))
let sv1 = mag(v(vref1))
let sv0 = mag(v(vref0))
let si1 = mag(v(vref1) - v(line1))
let si0 = mag(v(vref0) - v(line0))
echo "supply_cm_share_line_1 = $&sl1"
echo "supply_cm_share_line_0 = $&sl0"
echo "supply_cm_share_vref_1 = $&sv1"
echo "supply_cm_share_vref_0 = $&sv0"
echo "supply_cm_share_input_1 = $&si1"
echo "supply_cm_share_input_0 = $&si0"
ac dec 10 0.1e9 16e9
let sb1 = vecmax(mag(v(vref1) - v(line1)))
let sb0 = vecmax(mag(v(vref0) - v(line0)))
let sbl = vecmin(mag(v(vref1) - v(line1)))
echo "supply_cm_share_input_band_1 = $&sb1"
echo "supply_cm_share_input_band_0 = $&sb0"
echo "supply_cm_share_input_band_min = $&sbl"
* the model's share (figures.json supply.cm_share_input): the larger at own 1 and own 0
* of the largest over the band, whatever the common mode's spectrum
let sbx = sb1
if sb0 > sb1
  let sbx = sb0
end
echo "supply_cm_share_input = $&sbx"
destroy all
* ==== circuit three: clk_rx's hysteresis (dc, ideal rails) ====
circbyline * supply: clk_rx's hysteresis
circbyline .include @HEADER@
circbyline .include @NETLIST@
circbyline Vhd hd 0 {vdd}
circbyline Vhm hm 0 {vdd/2}
circbyline Vhp hp hm dc 0
circbyline xrxq hp hq hd 0 clk_rx
circbyline Vhr xrxq.ref hm 0
circbyline Cwq hq 0 {1f*cscale}
circbyline Nqn nq hq 0 0 nmos_slvt nfin=3 l=20n
circbyline Nqp nq hq hd hd pmos_slvt nfin=3 l=20n
circbyline .end
* each sweep from a pad far from the mid-level, each point from the last one's solution:
* the state is kept until it can no longer be, as on a slowly moving wire
dc vhp -0.15 0.15 0.0005
let hup = 1
meas dc hup when v(hq)=@VDD@/2 rise=1
let hupm = hup*1000
set hupv = "$&hupm"
destroy all
dc vhp 0.15 -0.15 -0.0005
let hdn = -1
meas dc hdn when v(hq)=@VDD@/2 fall=1
let hdnm = hdn*1000
set hdnv = "$&hdnm"
destroy all
let hw = $hupv - $hdnv
if $hupv > 149 or $hdnv < -149
  set ok = 0
  echo "supply: clk_rx's hysteresis was not found within +-150 mV"
end
echo "clkrx_hyst_up_mv = $hupv"
echo "clkrx_hyst_dn_mv = $hdnv"
echo "clkrx_hyst_width_mv = $&hw"
echo "supply_meas_ok = $ok"
echo KD_DONE
.endc
.end
