ck8buf: the transmit clock buffer under the lane's clock load
* The switch PLL's 8 GHz pair (the architecture, section 3, bench fixtures): 0..VDD with
* 15 ps 20-80 % edges (25 ps 0-100 % on a linear ramp), rising through VDD/2 at
* 100 ps + n*125 ps, each phase behind 100 ohm (a fixture: not scaled by the corner), into
* ck8_buf on its own supply (its power); the lane's load on each output from the cells
* themselves (bench/ck8_load.sp) and the lane's 3 fF of wire (a 1 fF wire to each of ser8,
* clk_tx and efir). Printed: the skew of ck8 and ck8b (the larger of ck8's rise against
* ck8b's fall and ck8's fall against ck8b's rise), the duty cycle (of ck8 and ck8b, the one
* further from 50 %), the delay from the PLL's crossing to ck8's, ck8's edges (10-90 %) and the power, over four
* periods after 400 ps.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/ck8_load.sp
* The pair is PULSE(0 {vdd} 87.5p 25p 25p 37.5p 125p) and its complement written as
* behavioural sources (u: the time from a rising edge's start, modulo the period): a pulse's
* corners are breakpoints, after each of which ngspice cuts its step to a tenth
Bpll pll 0 V = time < 87.5p ? 0 : {vdd}*max(0, min(1, min((time - 87.5p - 125p*floor((time - 87.5p)/125p))/25p,
+ (87.5p - (time - 87.5p - 125p*floor((time - 87.5p)/125p)))/25p)))
Bpllb pllb 0 V = time < 87.5p ? {vdd} : {vdd}*(1 - max(0, min(1, min((time - 87.5p - 125p*floor((time - 87.5p)/125p))/25p,
+ (87.5p - (time - 87.5p - 125p*floor((time - 87.5p)/125p)))/25p))))
Rpll pll in 100
Rpllb pllb inb 100
Vbuf vbuf 0 {vdd}
Vdd vdd 0 {vdd}
Xbuf in inb ck8 ck8b vbuf 0 ck8_buf
Cw_ck8 ck8 0 {3f*cscale}
Cw_ck8b ck8b 0 {3f*cscale}
* half-rate streams for ser8's final latches: two unrelated patterns at up to 4 Gb/s
Ve e 0 PULSE(0 {vdd} 30p 10p 10p 240p 500p)
Vo o 0 PULSE(0 {vdd} 155p 10p 10p 365p 750p)
Xload ck8 ck8b e o vdd 0 ck8_lane_load
.ic v(xload.xd4.m)=0 v(xload.xd4.mi)={vdd} v(xload.xd4.sp)=0 v(xload.xd4.sn)={vdd}
.tran 0.5p 1000p 0 1p
.control
run
let vh = v(vbuf)[0]/2
let worst = 0
let dmax = 50
let dmin = 50
let dsum = 0
let n = 0
let k = 1
while k le 4
  let tr = -1
  let tf = -1
  let tbf = -1
  let tbr = -1
  let tbf2 = -1
  let t0 = 400p + (k - 1)*125p
  meas tran tr when v(ck8)=vh rise=1 from=$&t0
  let t1 = tr - 30p
  meas tran tbf when v(ck8b)=vh fall=1 from=$&t1
  meas tran tf when v(ck8)=vh fall=1 from=$&tr
  let t2 = tf - 30p
  meas tran tbr when v(ck8b)=vh rise=1 from=$&t2
  meas tran tbf2 when v(ck8b)=vh fall=1 from=$&tbr
  if tr gt 0 and tf gt 0 and tbf gt 0 and tbr gt 0 and tbf2 gt 0
    let s1 = abs(tr - tbf)*1e12
    let s2 = abs(tf - tbr)*1e12
    if s1 gt worst
      let worst = s1
    end
    if s2 gt worst
      let worst = s2
    end
    let du = (tf - tr)/125p*100
    let dub = (tbf2 - tbr)/125p*100
    if du gt dmax
      let dmax = du
    end
    if du lt dmin
      let dmin = du
    end
    if dub gt dmax
      let dmax = dub
    end
    if dub lt dmin
      let dmin = dub
    end
    let tpll = 100p + floor((tr - 100p)/125p)*125p
    let dsum = dsum + (tr - tpll)*1e12
    let n = n + 1
  end
  let k = k + 1
end
let ck8buf_periods = n
echo "ck8buf_periods = $&ck8buf_periods"
* the figures only when all four periods were read
if n eq 4
  let ck8buf_skew_ps = worst
  echo "ck8buf_skew_ps = $&ck8buf_skew_ps"
  let ck8buf_duty_pct = dmax
  if (50 - dmin) gt (dmax - 50)
    let ck8buf_duty_pct = dmin
  end
  echo "ck8buf_duty_pct = $&ck8buf_duty_pct"
  let ck8buf_delay_ps = dsum/n
  echo "ck8buf_delay_ps = $&ck8buf_delay_ps"
end
* ck8's edges, 10-90 %, in the last period read
let v10 = v(vbuf)[0]*0.1
let v90 = v(vbuf)[0]*0.9
meas tran r10 when v(ck8)=v10 rise=1 from=775p
meas tran r90 when v(ck8)=v90 rise=1 from=775p
meas tran f90 when v(ck8)=v90 fall=1 from=775p
meas tran f10 when v(ck8)=v10 fall=1 from=775p
let ck8buf_rise_ps = (r90 - r10)*1e12
let ck8buf_fall_ps = (f10 - f90)*1e12
echo "ck8buf_rise_ps = $&ck8buf_rise_ps"
echo "ck8buf_fall_ps = $&ck8buf_fall_ps"
meas tran ib avg i(vbuf) from=400p to=900p
let ck8buf_power_uw = -ib*v(vbuf)[0]*1e6
echo "ck8buf_power_uw = $&ck8buf_power_uw"
echo KD_DONE
.endc
.end
