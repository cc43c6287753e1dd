supply: this lane's local rails under its own transmit switching and fifteen neighbours
* The stated supply network (bench/supply.sp, the architecture, section 6) with
* its fifteen seeded neighbours, and this lane's largest switching loads on
* transistors: predrv and drv sending PRBS7 into the line's stand-in (50 ohm to
* VDD/2 and the 150 fF pad), and clk_tx sending the forwarded clock into the
* same, both on the lane's decap cell. The receive side draws a stated 1.6 mA
* (its share of the first lane's 4.57 mW at tt). Printed: the local rails'
* noise peak to peak after 2 ns (the model's supply noise; the lane bench's own
* supply_noise_mv is the whole lane's) and their mean; and their common mode's
* peak to peak against the bench's ground (the line's and the far end's
* reference), which vref follows whole and the line about half.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/tx/clk_tx.sp
.include @ROOT@/bench/ck8_load.sp
@SUPPLY@
xsup vdds vssl supply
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
Vpll pll vssl PULSE(0 {vdd} 67.5p 25p 25p 37.5p 125p)
Vpllb pllb vssl PULSE({vdd} 0 67.5p 25p 25p 37.5p 125p)
Rpll pll pllin 100
Rpllb pllb pllinb 100
xck8 pllin pllinb ck8 ck8b vddl vssl ck8_buf
xck8l ck8 ck8b vddl vssl ck8_gates fins=113
Cw_ck8 ck8 vssl {3f*cscale}
Cw_ck8b ck8b vssl {3f*cscale}
* ---- transmit data path: predrv, drv, pad, the line's 50 ohm to VDD/2 ----
xpdrv din dinb idle pu pd vddl vssl predrv
xdrv pu pd @Z@ line vddl vssl drv
Cwpu pu vssl {1f*cscale}
Cwpd pd vssl {1f*cscale}
Cpad line vssl {151f*cscale}
Vmidd mid 0 {vdd/2}
Rline line mid 50
* ---- forwarded clock: clk_tx into the same stand-in ----
xclktx ck8 ck8b @Z@ ckline vddl vssl clk_tx
Cpadc ckline vssl {151f*cscale}
Rclk ckline mid 50
* ---- receive side: a stated load ----
Irx vddl vssl 1.6m
.tran 1p 4n 0 1p
.control
run
let vl = v(vddl) - v(vssl)
meas tran vhi max vl from=2n to=4n
meas tran vlo min vl from=2n to=4n
meas tran vav avg vl from=2n to=4n
meas tran iav avg i(vmeas) from=2n to=4n
let vc = (v(vddl) + v(vssl))/2
meas tran chi max vc from=2n to=4n
meas tran clo min vc from=2n to=4n
let npp = (vhi - vlo)*1000
let cpp = (chi - clo)*1000
let vavm = vav*1000
let iavm = iav*1000
echo "supply_deck_noise_mv = $&npp"
echo "supply_local_mv = $&vavm"
echo "supply_deck_cm_mv = $&cpp"
echo "supply_lane_ma = $&iavm"
echo KD_DONE
.endc
.end
