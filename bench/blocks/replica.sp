kapok-duplex blocks: predrv copy + replica (efir's code-0 load) against the line node and the trace
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/channel.sp

* supplies: replica side (predrv copy + replica), efir, and line side (predrv + drv) apart
Vddr vddr 0 {vdd}
Vdde vdde 0 {vdd}
Vdd vdd 0 {vdd}
* data, 0101 at 16 Gb/s with 12 ps serialiser-like edges, and the static controls
Vidle idle 0 0
Vdin din 0 pulse(0 {vdd} 100p 12p 12p 50.5p 125p)
Vdinb dinb 0 pulse({vdd} 0 100p 12p 12p 50.5p 125p)
* ec = 38 (100110), the nominal code at tt; ee = 4 (12 fF), mid code
Vec0 ec0 0 0
Vec1 ec1 0 {vdd}
Vec2 ec2 0 {vdd}
Vec3 ec3 0 0
Vec4 ec4 0 0
Vec5 ec5 0 {vdd}
Vee0 ee0 0 0
Vee1 ee1 0 0
Vee2 ee2 0 {vdd}

* ---- replica side: predrv copy, replica, efir at code 0, the reference node's assembly loads ----
Xpr din dinb idle rpu rpd vddr 0 predrv
Cw_rpu rpu 0 {1f*cscale}
Cw_rpd rpd 0 {1f*cscale}
* the replica's legs and drv at the corner's impedance code z (the drv deck's pick)
Xr rpu rpd ec0 ec1 ec2 ec3 ec4 ec5 ee0 ee1 ee2 @Z@ vref vddr 0 replica
* efir at code 0 as its load on vref: the data slices' 623 ohm to the mid-level (half to each
* rail) and the edge capacitors' 14 fF through 12 ps, as in the cell (the echo deck measures it)
.subckt eqefir v vdd vss rt=1k ce=14f
Rd1 v vdd {2*rt}
Rd2 v vss {2*rt}
Re1 v ka {12p/(ce/2)*rscale}
Ce1 ka vdd {ce/2*cscale}
Re2 v kb {12p/(ce/2)*rscale}
Ce2 kb vss {ce/2*cscale}
.ends eqefir
Xe vref vdde 0 eqefir rt={623*rscale} ce=14f
* 5 fF summing node + 2 x 5 fF slicer inputs (wire) and two slicer gates (~2 fF each)
Cw_vref vref 0 {15f*cscale}
Cg_vref vref 0 {4f*cscale}

* ---- line side: predrv, drv, pad, the trace, far end idle (50 ohm to VDD/2, 150 fF pad) ----
Xpl din dinb idle lpu lpd vdd 0 predrv
Cw_lpu lpu 0 {1f*cscale}
Cw_lpd lpd 0 {1f*cscale}
Xd lpu lpd @Z@ pad vdd 0 drv
Cpad pad 0 {150f*cscale}
* 1 fF between blocks + 2 x 5 fF slicer inputs (wire) and two slicer gates (~2 fF each)
Cw_pad pad 0 {11f*cscale}
Cg_pad pad 0 {4f*cscale}
Xch pad fpad 0 channel
Vmid vmid 0 {vdd/2}
Rfar fpad vmid 50
Cfar fpad 0 150f
* the ideal line of the node time constant: drv and pad into an ideal 50 ohm far end
Xpi din dinb idle ipu ipd vdd 0 predrv
Xdi ipu ipd @Z@ ipad vdd 0 drv
Cipad ipad 0 {165f*cscale}
Rifar ipad vmid 50

* small-signal test currents (node impedance and time constant)
Itr 0 vref dc 0 ac 1
Itl 0 ipad dc 0 ac 1

.control
op
let vdq = v(vdd)
set vdv = "$&vdq"
* ---- static levels at the nominal codes: own bit 1, own bit 0, idle ----
alter vdin dc = $vdv
alter vdinb dc = 0
op
let replica_vref_hi_mv = 1000*v(vref)
echo "replica_vref_hi_mv = $&replica_vref_hi_mv"
set vh32 = "$&replica_vref_hi_mv"
let replica_line_hi_mv = 1000*v(pad)
echo "replica_line_hi_mv = $&replica_line_hi_mv"
set lh32 = "$&replica_line_hi_mv"
* node time constants, own bit 1, from the node admittance at 20 GHz (above the load's
* R2 C2 corner): tau = C / G with C = Im(Y)/w and G = Re(Y); the ideal line (drv, 165 fF,
* 50 ohm) for the design review's 100 ohm x C_ref = 25 ohm x C_line
ac lin 1 20g 20g
let yr = 1/v(vref)
let yl = 1/v(ipad)
let replica_tau_ps = 1e12*imag(yr)/(2*pi*20e9)/real(yr)
let replica_line_tau_ps = 1e12*imag(yl)/(2*pi*20e9)/real(yl)
let replica_node_hf_ohm = 1/real(yr)
let replica_cnode_ff = 1e15*imag(yr)/(2*pi*20e9)
echo "replica_tau_ps = $&replica_tau_ps"
echo "replica_line_tau_ps = $&replica_line_tau_ps"
echo "replica_node_hf_ohm = $&replica_node_hf_ohm"
echo "replica_cnode_ff = $&replica_cnode_ff"
ac lin 1 100meg 100meg
let replica_node_ohm = abs(v(vref))
let replica_line_node_ohm = abs(v(ipad))
echo "replica_node_ohm = $&replica_node_ohm"
echo "replica_line_node_ohm = $&replica_line_node_ohm"
alter vdin dc = 0
alter vdinb dc = $vdv
op
let replica_vref_lo_mv = 1000*v(vref)
echo "replica_vref_lo_mv = $&replica_vref_lo_mv"
set vl32 = "$&replica_vref_lo_mv"
let replica_line_lo_mv = 1000*v(pad)
echo "replica_line_lo_mv = $&replica_line_lo_mv"
* the replica's swing change from the nominal code that matches the line's settled swing with
* efir's taps at 0 (the taps' settled share, and so the code the model picks, come on top); its
* spread over corners is what ec takes up once z holds drv at 50 ohm
let replica_ec_need_pct = 100*(($lh32 - replica_line_lo_mv)/($vh32 - $vl32) - 1)
echo "replica_ec_need_pct = $&replica_ec_need_pct"
alter vidle dc = $vdv
op
let replica_vref_mid_mv = 1000*v(vref)
echo "replica_vref_mid_mv = $&replica_vref_mid_mv"
* ---- amplitude code range: swing at code 0 and code 63 against the nominal code ----
alter vec0 dc = 0
alter vec1 dc = 0
alter vec2 dc = 0
alter vec5 dc = 0
op
let replica_vref_mid0_mv = 1000*v(vref)
echo "replica_vref_mid0_mv = $&replica_vref_mid0_mv"
alter vidle dc = 0
alter vdin dc = $vdv
alter vdinb dc = 0
op
set vh0 = "$&v(vref)"
alter vdin dc = 0
alter vdinb dc = $vdv
op
let replica_ec_gain_min_pct = 100*((1000*v(vref) - $vh0*1000)/($vl32 - $vh32) - 1)
echo "replica_ec_gain_min_pct = $&replica_ec_gain_min_pct"
alter vec0 dc = $vdv
alter vec1 dc = $vdv
alter vec2 dc = $vdv
alter vec3 dc = $vdv
alter vec4 dc = $vdv
alter vec5 dc = $vdv
op
set vl63 = "$&v(vref)"
alter vdin dc = $vdv
alter vdinb dc = 0
op
let replica_ec_gain_max_pct = 100*((1000*v(vref) - $vl63*1000)/($vh32 - $vl32) - 1)
echo "replica_ec_gain_max_pct = $&replica_ec_gain_max_pct"
alter vidle dc = $vdv
op
let replica_vref_mid63_mv = 1000*v(vref)
echo "replica_vref_mid63_mv = $&replica_vref_mid63_mv"
alter vidle dc = 0
alter vec0 dc = 0
alter vec1 dc = $vdv
alter vec2 dc = $vdv
alter vec3 dc = 0
alter vec4 dc = 0
alter vec5 dc = $vdv
* ---- transient at the nominal codes: power and the uncancelled own edge, far end idle ----
tran 0.2p 600p
meas tran irep avg i(vddr) from=225p to=475p
let replica_power_uw = -irep*$vdv*1e6
echo "replica_power_uw = $&replica_power_uw"
let vdec = v(pad) - v(vref)
meas tran dmax max vdec from=225p to=475p
meas tran dmin min vdec from=225p to=475p
let replica_echo_pp_mv = 1000*(dmax - dmin)
echo "replica_echo_pp_mv = $&replica_echo_pp_mv"
* mid-swing crossings of the line and of the reference (reference minus line, rise and fall)
let vmd = $vdv/2
meas tran tlr when v(pad)=vmd rise=2
meas tran trr when v(vref)=vmd rise=2
meas tran tlf when v(pad)=vmd fall=2
meas tran trf when v(vref)=vmd fall=2
let replica_skew_rise_ps = (trr - tlr)*1e12
let replica_skew_fall_ps = (trf - tlf)*1e12
echo "replica_skew_rise_ps = $&replica_skew_rise_ps"
echo "replica_skew_fall_ps = $&replica_skew_fall_ps"
echo KD_DONE
.endc
.end
