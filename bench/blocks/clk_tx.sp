kapok-duplex blocks: forwarded clock launcher against the data path, clock-to-data skew and power
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/tx/clk_tx.sp

* supplies: the clock launcher on its own source so that its power can be read
Vddc vddc 0 {vdd}
Vdd vdd 0 {vdd}
* 8 GHz clock (12 ps edges), complementary
Vck ck 0 pulse(0 {vdd} 100p 12p 12p 50.5p 125p)
Vckb ckb 0 pulse({vdd} 0 100p 12p 12p 50.5p 125p)
* data-like mux inputs: a changes while ck = 0, b while ck = 1 (as the serialiser's latches do);
* the data then has runs and single bits: a falling edge at 418 ps (after 1 1 1) and a rising one
* at 731 ps (after 0 0 0 0 0), against clock edges that toggle every half period
Va a 0 pulse(0 {vdd} 190p 10p 10p 240p 500p)
Vab ab 0 pulse({vdd} 0 190p 10p 10p 240p 500p)
Vb b 0 pulse(0 {vdd} 255p 10p 10p 115p 500p)
Vbb bb 0 pulse({vdd} 0 255p 10p 10p 115p 500p)

* ---- clock: the launcher into a matched load (50 ohm to VDD/2, 150 fF pad, 1 fF wire) ----
Xc ck ckb @Z@ cpad vddc 0 clk_tx
Ccpad cpad 0 {151f*cscale}
Vmc vmc 0 {vdd/2}
Rcl cpad vmc 50

* ---- data: mux2 pair -> predrv -> drv into the same load ----
Xm a b ck ckb d vdd 0 mux2
Xmb ab bb ck ckb db vdd 0 mux2
Cw_d d 0 {1f*cscale}
Cw_db db 0 {1f*cscale}
Vidle idle 0 0
Xp d db idle pu pd vdd 0 predrv
Cw_pu pu 0 {1f*cscale}
Cw_pd pd 0 {1f*cscale}
Xd pu pd @Z@ dpad vdd 0 drv
Cdpad dpad 0 {151f*cscale}
Vmd vmd 0 {vdd/2}
Rdl dpad vmd 50

.control
op
let vdq = v(vdd)
set vdv = "$&vdq"
tran 0.2p 873.3p 0 0.5p
let vm = $vdv/2
* the clock edges that coincide with the data transitions, and the data transitions
meas tran tcf when v(cpad)=vm fall=3
meas tran tdf when v(dpad)=vm fall=1
meas tran tcr when v(cpad)=vm rise=6
meas tran tdr when v(dpad)=vm rise=2
meas tran tcr2 when v(cpad)=vm rise=2
meas tran tdr1 when v(dpad)=vm rise=1
let skf = (tdf - tcf)*1e12
let skr = (tdr - tcr)*1e12
let skr1 = (tdr1 - tcr2)*1e12
let clk_tx_skew_fall_ps = skf
let clk_tx_skew_rise_ps = skr
let clk_tx_skew_first_rise_ps = skr1
echo "clk_tx_skew_fall_ps = $&clk_tx_skew_fall_ps"
echo "clk_tx_skew_rise_ps = $&clk_tx_skew_rise_ps"
echo "clk_tx_skew_first_rise_ps = $&clk_tx_skew_first_rise_ps"
* the figure: the largest of the three, with its sign
let clk_tx_skew_ps = skf
if abs(skr) > abs(clk_tx_skew_ps)
  let clk_tx_skew_ps = skr
end
if abs(skr1) > abs(clk_tx_skew_ps)
  let clk_tx_skew_ps = skr1
end
echo "clk_tx_skew_ps = $&clk_tx_skew_ps"
meas tran ick avg i(vddc) from=225p to=725p
let clk_tx_power_uw = -ick*$vdv*1e6
echo "clk_tx_power_uw = $&clk_tx_power_uw"
echo KD_DONE
.endc
.end
