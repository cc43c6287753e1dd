kapok-duplex blocks: forwarded clock launcher against the lane's transmit path, clock-to-data skew at the far pads, and power
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/tx/ser8.sp
.include @ROOT@/cells/tx/clk_tx.sp
.include @ROOT@/bench/channel.sp
.include @ROOT@/bench/far_end.sp
.include @ROOT@/bench/ck8_load.sp

* supplies: the clock launcher on its own source so that its power can be read
Vddc vddc 0 {vdd}
Vdd vdd 0 {vdd}
* the lane's transmit clock: the switch PLL's 8 GHz pair (bench/lane.py), 0..VDD with 15 ps
* 20-80 % edges, each phase behind 100 ohm, into ck8_buf on the deck's supply; it drives
* ser8, clk_tx and efir's first latches here, and the rest of the lane's load on ck8 as bare
* gates (efir's other six latches and eight mux2 copies, 74 fins a phase; bench/ck8_load.sp)
* with the lane's 3 fF of wire. The PLL rises through VDD/2 at 80 ps + n*125 ps, so that ck
* and ckb cross near 100 ps + n*125 ps (ck8_buf's delay, about 20 ps), where the words are set
* The pair is pulse(0 {vdd} 67.5p 25p 25p 37.5p 125p) and its complement written as
* behavioural sources (u: the time from a rising edge's start, modulo the period): a pulse's
* corners are breakpoints, four a period, after each of which ngspice cuts its step to a tenth
Bpll pll 0 V = time < 67.5p ? 0 : {vdd}*max(0, min(1, min((time - 67.5p - 125p*floor((time - 67.5p)/125p))/25p,
+ (87.5p - (time - 67.5p - 125p*floor((time - 67.5p)/125p)))/25p)))
Bpllb pllb 0 V = time < 67.5p ? {vdd} : {vdd}*(1 - max(0, min(1, min((time - 67.5p - 125p*floor((time - 67.5p)/125p))/25p,
+ (87.5p - (time - 67.5p - 125p*floor((time - 67.5p)/125p)))/25p))))
Rpll pll pllin 100
Rpllb pllb pllinb 100
Xck8 pllin pllinb ck ckb vdd 0 ck8_buf
Xrest ck ckb vdd 0 ck8_gates fins=74
Cw_ck ck 0 {3f*cscale}
Cw_ckb ckb 0 {3f*cscale}

* ---- clock: the launcher through its pad and wire to the far end's clock-in bump, where it
* ends unterminated (the lane deck: xpadco, xchco, the far end's Cpi) ----
Xc ck ckb ck2 vddc @Z@ ckoline vddc 0 clk_tx
Cw_ckol ckoline 0 {1f*cscale}
Xpadco ckopad ckoline 0 pad
Xchco ckopad fckin 0 channel

* ---- data: the lane's transmit path (the lane cell) through its pad and wire to the far end ----
* ser8 with ideal words. From the dividers' start state (the lane's, .ic below) ck2 rises at
* about 150 ps + n*500 ps and falls at about 400 ps + n*500 ps; each word changes at a rising
* edge and is captured at the next fall, and the word captured near 400 ps leaves dout from
* the ck rise at 600 ps, d0 first. Words, d0 first: 00000000 (the operating point's), then
* 11111000 01011010 01110010: twelve transitions from 600 to 2040 ps, six rises and six falls,
* each at both clock edges (rises 3 and 3, falls 2 and 4), after runs of 1 to 5 bits and after
* the start's long run
Vw0 w0 0 pwl(0 {0*vdd} 145p {0*vdd} 155p {1*vdd} 645p {1*vdd} 655p {0*vdd})
Vw1 w1 0 pwl(0 {0*vdd} 145p {0*vdd} 155p {1*vdd})
Vw2 w2 0 pwl(0 {0*vdd} 145p {0*vdd} 155p {1*vdd} 645p {1*vdd} 655p {0*vdd} 1145p {0*vdd} 1155p {1*vdd})
Vw3 w3 0 pwl(0 {0*vdd} 145p {0*vdd} 155p {1*vdd})
Vw4 w4 0 pwl(0 {0*vdd} 145p {0*vdd} 155p {1*vdd} 1145p {1*vdd} 1155p {0*vdd})
Vw5 w5 0 0
Vw6 w6 0 pwl(0 {0*vdd} 645p {0*vdd} 655p {1*vdd})
Vw7 w7 0 0
Xs w0 w1 w2 w3 w4 w5 w6 w7 ck ckb dout doutb ck2 fa fb vdd 0 ser8
Cck2 ck2 0 {1f*cscale}             ; wire to the gearbox
Cw_fa fa 0 {1f*cscale}             ; wire to efir
Cw_fb fb 0 {1f*cscale}             ; as above
Xla fb ckb ck la vdd 0 latch       ; efir's first latches, the load on fa and fb
Xlb fa ck ckb lb vdd 0 latch       ; (as the ser8 deck)
Cw_dout dout 0 {1f*cscale}
Cw_doutb doutb 0 {1f*cscale}
Vidle idle 0 0
* the line's predrv and the echo reference's predrv, both on dout/doutb as in the lane; the echo
* copy's outputs drive the replica there and only their wires here (its output load moves dout
* by under 0.01 ps: 30 fF tried)
Xp dout doutb idle pu pd vdd 0 predrv
Xpr dout doutb idle rpu rpd vdd 0 predrv
Cw_pu pu 0 {1f*cscale}
Cw_pd pd 0 {1f*cscale}
Cw_rpu rpu 0 {1f*cscale}
Cw_rpd rpd 0 {1f*cscale}
Xd pu pd @Z@ line vdd 0 drv
Cw_line line 0 {1f*cscale}
Cw_sa line 0 {10f*cscale}          ; the two slicers' input wires on the line (5 fF each in the lane)
Xpadd dpad line 0 pad
Xchd dpad fdpad 0 channel
* ---- the far end (bench/far_end.sp; its ground and the traces' return are this deck's ground,
* the supplies being ideal), idle: its data source at VDD/2 terminates the data wire
* through 50 ohm, and the bench reads its data pad less its own launched waveform (fdref);
* its clock-out is held at VDD/2 ----
Vfd fdsrc 0 {vdd/2}
Vfc fcksrc 0 {vdd/2}
Xfar fdsrc fdpad fdref fcksrc fckpad fckin 0 far_end
Bfd fdiff 0 V = v(fdpad) - v(fdref)    ; what the lane bench reads at the far data pad
.ic v(xs.xd4.m)=0 v(xs.xd4.mi)={vdd} v(xs.xd4.sp)=0 v(xs.xd4.sn)={vdd}
.ic v(xs.xd2.m)=0 v(xs.xd2.mi)={vdd} v(xs.xd2.sp)=0 v(xs.xd2.sn)={vdd}
* the launcher's enable held high (its latches as after a high enable)
.ic v(xc.xe1.x)=0 v(xc.e1)={vdd} v(xc.xe2.x)=0 v(xc.e2)={vdd} v(xc.xe3.x)=0 v(xc.e3)={vdd}
.ic v(xc.xe4.x)=0 v(xc.e4)={vdd} v(xc.xe5.x)=0 v(xc.e5)={vdd} v(xc.xe6.x)=0 v(xc.e6)={vdd}
.ic v(xc.xe7.x)=0 v(xc.e7)={vdd}
.ic v(xc.gb)=0 v(xc.cg)={vdd} v(xc.lk)=0 v(xc.lkb)={vdd} v(xc.idl)=0 v(xc.d1)=0 v(xc.d2)={vdd} v(xc.d3)=0 v(xc.d4)={vdd} v(xc.d5)=0 v(xc.e7d)={vdd}
.option noopiter

.control
* 2 ps steps: the mean skew within 0.08 ps, each edge within 0.1 ps, of 0.5 ps steps (tt, 2026-12-20)
tran 0.2p 2450p 0 2p
let vq = v(vdd)[0]/4
* as the lane bench reads tx_skew_ps: each transition of the far data pad less the far end's
* own waveform through VDD/4, against the nearest crossing of the far clock pad through its
* middle (the first after a quarter period, 31.25 ps, before the data's). Skew = data - clock.
meas tran ckmax max v(fckin) from=700p
meas tran ckmin min v(fckin) from=700p
let ckmid = (ckmax + ckmin)/2
let late = -1000
let early = 1000
let ssum = 0
let nedge = 0
let j = 1
while j le 12
  let tdat = -1
  meas tran tdat when v(fdiff)=vq cross=$&j from=650p
  if tdat gt 0
    let tq = tdat - 31.25e-12
    let tclk = -1
    meas tran tclk when v(fckin)=ckmid cross=1 td=$&tq
    if tclk gt 0
      let s = (tdat - tclk)*1e12
      let nedge = nedge + 1
      let ssum = ssum + s
      if s gt late
        let late = s
      end
      if s lt early
        let early = s
      end
    end
  end
  let j = j + 1
end
let clk_tx_edges = nedge
echo "clk_tx_edges = $&clk_tx_edges"
* the figures only when all twelve transitions were found
if nedge eq 12
  let clk_tx_skew_mean_ps = ssum/nedge
  let clk_tx_skew_late_ps = late
  let clk_tx_skew_early_ps = early
  echo "clk_tx_skew_mean_ps = $&clk_tx_skew_mean_ps"
  echo "clk_tx_skew_late_ps = $&clk_tx_skew_late_ps"
  echo "clk_tx_skew_early_ps = $&clk_tx_skew_early_ps"
  * the figure, as the lane's tx_skew_ps: the mean skew's size
  let clk_tx_skew_ps = abs(clk_tx_skew_mean_ps)
  echo "clk_tx_skew_ps = $&clk_tx_skew_ps"
end
meas tran ick avg i(vddc) from=1100p to=1600p
let clk_tx_power_uw = -ick*v(vdd)[0]*1e6
echo "clk_tx_power_uw = $&clk_tx_power_uw"
echo KD_DONE
.endc
.end
