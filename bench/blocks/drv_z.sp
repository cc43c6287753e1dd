kapok-duplex blocks: drv's output impedance at every impedance code z (high, low, idle)
.include @HEADER@
.include @NETLIST@

* three static copies, each predrv + drv into the matched load (50 ohm to VDD/2, 150 fF pad and
* 1 fF wire): own 1, own 0 and idle; one small-signal source a pad, so that one analysis reads all
* three (the copies share only ideal sources)
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vz0 z0 0 0
Vz1 z1 0 0
Vz2 z2 0 0
Vz3 z3 0 0
Vzb0 zb0 0 {vdd}
Vzb1 zb1 0 {vdd}
Vzb2 zb2 0 {vdd}
Vzb3 zb3 0 {vdd}
* own 1: din high
Xph vdd 0 0 puh pdh vdd 0 predrv
Xdh puh pdh z0 z1 z2 z3 zb0 zb1 zb2 zb3 pad_hi vdd 0 drv
Cph pad_hi 0 {151f*cscale}
Rlh pad_hi vmid 50
Ith 0 pad_hi dc 0 ac 1
* own 0: din low
Xpl 0 vdd 0 pul pdl vdd 0 predrv
Xdl pul pdl z0 z1 z2 z3 zb0 zb1 zb2 zb3 pad_lo vdd 0 drv
Cpl pad_lo 0 {151f*cscale}
Rll pad_lo vmid 50
Itl 0 pad_lo dc 0 ac 1
* idle: din low, idle high
Xpi 0 vdd vdd pui pdi vdd 0 predrv
Xdi pui pdi z0 z1 z2 z3 zb0 zb1 zb2 zb3 pad_idle vdd 0 drv
Cpi pad_idle 0 {151f*cscale}
Rli pad_idle vmid 50
Iti 0 pad_idle dc 0 ac 1

* operating points by source stepping: dynamic gmin stepping took six times the CPU for the
* same impedances (within 0.1 mohm at tt)
.option gminsteps=0

.control
op
let vdq = v(vdd)
set vdv = "$&vdq"
* at each code: the code's static levels, then |v(pad)| per 1 A = Zout || 50 ohm at 1 MHz
@SWEEP@
echo KD_DONE
.endc
.end
