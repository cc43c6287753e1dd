kapok-duplex blocks: the far end's pulse response at this end's slicer input (the architecture, section 5)
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/channel.sp
.include @ROOT@/bench/far_end.sp
* wlx: the factor on the slicer inputs' wire loads (1, the lane's; 2 in the wireload bench)
.param wlx=@WLX@

* Two copies of one circuit: the far end launches one bit from its mid-level,
* a 1 in copy P (VDD/2 -> VDD -> VDD/2) and a 0 in copy N (VDD/2 -> 0 -> VDD/2),
* each a trapezoid with the far end's 25 ps (0-100 %) ramps centred on the bit's
* edges at 400 and 462.5 ps. v(lineP) - v(lineN) is then the response to one
* 0 -> VDD bit about the idle level, with the even part of any nonlinearity of
* this end's idle driver taken out. This end idles at mid-level through its
* own predrv and drv (idle = 1), which terminate the line. The supplies are ideal:
* the far end's ground and the trace's return are the deck's ground.

* ---- SUPPLY AND CONTROLS ----
Vdd vdd 0 {vdd}
Vidle idle 0 {vdd}
Vdin din 0 0
Vdinb dinb 0 {vdd}
Vck cksrc 0 0

* ---- STIMULUS: the far end's one bit ----
VfP fsP 0 PWL(0 {vdd/2} 387.5p {vdd/2} 412.5p {vdd} 450p {vdd} 475p {vdd/2})
VfN fsN 0 PWL(0 {vdd/2} 387.5p {vdd/2} 412.5p 0 450p 0 475p {vdd/2})

* ---- COPY P ----
xfarP fsP fpadP frefP cksrc fckP 0 0 far_end
xchP fpadP dpadP 0 channel
xpadP dpadP lineP 0 pad
* the lane's wires on the line: 1 fF between blocks, 5 fF on each slicer input (x wlx),
* and the two slicers' input gates (about 2 fF each), as the echo deck's line carries them
Cw_lineP lineP 0 {(11f + 2*5f*(wlx - 1))*cscale}
Cg_lineP lineP 0 {4f*cscale}
xpdP din dinb idle puP pdP vdd 0 predrv
Cw_puP puP 0 {1f*cscale}
Cw_pdP pdP 0 {1f*cscale}
xdrP puP pdP @Z@ lineP vdd 0 drv

* ---- COPY N ----
xfarN fsN fpadN frefN cksrc fckN 0 0 far_end
xchN fpadN dpadN 0 channel
xpadN dpadN lineN 0 pad
Cw_lineN lineN 0 {(11f + 2*5f*(wlx - 1))*cscale}
Cg_lineN lineN 0 {4f*cscale}
xpdN din dinb idle puN pdN vdd 0 predrv
Cw_puN puN 0 {1f*cscale}
Cw_pdN pdN 0 {1f*cscale}
xdrN puN pdN @Z@ lineN vdd 0 drv

* ---- MEASUREMENT ----
.tran 0.5p 2700p 0 0.5p
.control
run
let vp = 1000*(v(lineP) - v(lineN))
meas tran pulse_peak_mv max vp from=400p to=900p
echo "pulse_peak_mv = $&pulse_peak_mv"
meas tran pulse_idle_mv find v(lineP) at=300p
let pulse_idle_mv = 1000*pulse_idle_mv
echo "pulse_idle_mv = $&pulse_idle_mv"
set wr_singlescale
set wr_vecnames
option numdgt=7
linearize v(lineP) v(lineN)
wrdata pulse.txt v(lineP) v(lineN)
echo KD_DONE
.endc
.end
