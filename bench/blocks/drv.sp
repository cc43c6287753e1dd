kapok-duplex blocks: predrv + drv at the corner's impedance code, output impedance, idle level, pad edges and power
.include @HEADER@
.include @NETLIST@

* supplies: predrv and drv on separate sources so that each share can be read
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
* static controls and data; 0101 at 16 Gb/s in the transient (12 ps serialiser-like edges)
Vidle idle 0 0
Vdin din 0 pulse(0 {vdd} 100p 12p 12p 50.5p 125p)
Vdinb dinb 0 pulse({vdd} 0 100p 12p 12p 50.5p 125p)
Xp din dinb idle pu pd vddp 0 predrv
Cw_pu pu 0 {1f*cscale}
Cw_pd pd 0 {1f*cscale}
* the corner's impedance code z (picked from the drv_z deck's sweep, bench/lane.py z_pick)
Xd pu pd @Z@ pad vdd 0 drv
* the ideal matched load: 150 fF pad (x cscale), 1 fF wire, 50 ohm to VDD/2 (the line and far
* end are fixtures and do not move with the die's corner)
Cpad pad 0 {151f*cscale}
Vmid vmid 0 {vdd/2}
Rload pad vmid 50
* small-signal test current for the output impedance
Itest 0 pad dc 0 ac 1

.control
* ---- output impedance: |v(pad)| per 1 A = Zout || 50 ohm, at 1 MHz, static states ----
* (each analysis opens a new plot: figures are echoed where they are computed, and the
* supply value of this corner is kept as a variable)
op
let vdq = v(vdd)
set vdv = "$&vdq"
alter vdin dc = $vdv
alter vdinb dc = 0
ac lin 1 1meg 1meg
let drv_zout_hi_ohm = 1/(1/abs(v(pad)) - 1/50)
echo "drv_zout_hi_ohm = $&drv_zout_hi_ohm"
alter vdin dc = 0
alter vdinb dc = $vdv
ac lin 1 1meg 1meg
let drv_zout_lo_ohm = 1/(1/abs(v(pad)) - 1/50)
echo "drv_zout_lo_ohm = $&drv_zout_lo_ohm"
alter vidle dc = $vdv
ac lin 1 1meg 1meg
let drv_zout_idle_ohm = 1/(1/abs(v(pad)) - 1/50)
set zid = "$&drv_zout_idle_ohm"
echo "drv_zout_idle_ohm = $&drv_zout_idle_ohm"
op
* idle level as the open-circuit (Thevenin) pad voltage
let drv_idle_mv = 1000*(v(pad) + (v(pad) - $vdv/2)*$zid/50)
echo "drv_idle_mv = $&drv_idle_mv"

* ---- transient: 0101 at 16 Gb/s into the matched load ----
alter vidle dc = 0
tran 0.2p 600p
meas tran plo min v(pad) from=200p to=450p
meas tran phi max v(pad) from=200p to=450p
let v10 = plo + 0.1*(phi - plo)
let v90 = plo + 0.9*(phi - plo)
let v50 = (plo + phi)/2
meas tran tr10 when v(pad)=v10 rise=2
meas tran tr90 when v(pad)=v90 rise=2
meas tran tf90 when v(pad)=v90 fall=2
meas tran tf10 when v(pad)=v10 fall=2
meas tran tdr trig v(din) val=$vdv/2 rise=2 targ v(pad) val=v50 rise=2
meas tran tdf trig v(din) val=$vdv/2 fall=2 targ v(pad) val=v50 fall=2
meas tran idrv avg i(vdd) from=225p to=475p
meas tran ipre avg i(vddp) from=225p to=475p
let drv_edge_rise_ps = (tr90 - tr10)*1e12
let drv_edge_fall_ps = (tf10 - tf90)*1e12
let drv_delay_rise_ps = tdr*1e12
let drv_delay_fall_ps = tdf*1e12
let drv_power_uw = -(idrv + ipre)*$vdv*1e6
let drv_power_predrv_uw = -ipre*$vdv*1e6
echo "drv_edge_rise_ps = $&drv_edge_rise_ps"
echo "drv_edge_fall_ps = $&drv_edge_fall_ps"
echo "drv_delay_rise_ps = $&drv_delay_rise_ps"
echo "drv_delay_fall_ps = $&drv_delay_fall_ps"
echo "drv_power_uw = $&drv_power_uw"
echo "drv_power_predrv_uw = $&drv_power_predrv_uw"
echo KD_DONE
.endc
.end
