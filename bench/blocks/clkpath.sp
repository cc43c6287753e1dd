clkpath: the receive clock path (clk_rx, dly, clk_buf) on its block bench
* The forwarded 8 GHz clock reaches this end's pad through a stand-in of the
* clock wire, then clk_rx -> dly -> clk_buf drive the slicer clock loads.
* Printed: the path delay at every delay code, the line's range and steps,
* the complementary clocks' skew and duty cycle and ckb's rise against half a
* period after ck's rise, the path's power at mid code,
* the still-wire check of clk_rx (DR-6) and the delay's supply sensitivity.
.include @HEADER@
.include @NETLIST@

* ---- the far end and the clock wire (bench fixture, not scaled by corner) ----
* An ideal 0..VDD trapezoid at 8 GHz (125 ps period, 20 ps edges) starting
* on the middle of a rising edge, so that the operating point has the pad and
* clk_rx's mid-level both at VDD/2 (the wire's average) and each code's
* transient needs no settling of clk_rx's RC. The wire stand-in: the 50 ohm
* source termination, a two-pole RC (50 ohm, 250 fF, 50 ohm into the 150 fF
* pad) with 4.0 dB loss at 8 GHz, and an open end (no DC path), so the wave
* doubles back to the full 0..VDD at low frequency as on the source-terminated
* wire. The 65 ps of flight time is left out: delays are taken from the pad.
Vclk clkw 0 PWL(0 {vdd/2} 10p {vdd} 52.5p {vdd} 72.5p 0 115p 0 125p {vdd/2}) r=0
* still wire: VDD/2 plus +-5 mV of slow noise, a fixed-seed sequence held
* 100 ps a value (seed 7, uniform in +-5 mV)
Vnz nz 0 PWL(0p 0 100p -0.0035 200p 0.0015 300p -0.0043 400p 0.0004 500p -0.0013
+ 600p -0.0044 700p 0.0001 800p -0.0046 900p -0.0007 1000p -0.0043 1100p -0.0041
+ 1200p -0.0008 1300p 0.0033 1400p -0.0038 1500p -0.0028 1600p 0.0013 1700p 0.0045
+ 1800p 0.0008 1900p -0.0010 2000p 0.0048 2100p -0.0045 2200p 0.0036 2300p -0.0021
+ 2400p -0.0036 2500p -0.0038 2600p -0.0019 2700p 0.0032 2800p -0.0032 2900p 0.0008
+ 3000p 0.0014)
* krun = 1: the running clock; krun = 0: the still wire
Vkrun krun 0 1
Bsrc src 0 V = v(krun)*v(clkw) + (1-v(krun))*(vdd/2 + v(nz))
Rsrc src w1 50
Cw1 w1 0 250f
Rw2 w1 pad 50
Cpad pad 0 {150f*cscale}

* ---- the receive clock path; each block on its own supply for its power ----
Vdrx vdrx 0 {vdd}
Vddl vddl 0 {vdd}
Vdbf vdbf 0 {vdd}
Xrx pad ckr vdrx 0 clk_rx
Cwr ckr 0 {1f*cscale}
Xdly ckr ckd c0 c1 c2 c3 c4 c5 vddl 0 dly
Cwd ckd 0 {1f*cscale}
Xbuf ckd ck ckb vdbf 0 clk_buf
* each clock: 3 fF of wire and two slicer clock inputs (3 fF), one div2 input (1 fF).
* Against the lane's own loads (cells/lane.sp: a slicer and the first divider on
* each clock, the second divider on ck4; on the real clock wire, 2026-12-20) ckb's
* rise against half a period after ck's moved by at most 0.05 ps (tt), and ck's
* delay is 0.9 ps longer here; the lane's loads would treble the deck's cost
Cck ck 0 {7f*cscale}
Cckb ckb 0 {7f*cscale}
* the delay code: every code in turn, each bit ramping over 5 ps when the
* deck switches it (sources written by bench/lane.py), so one transient walks
* all 64 codes; with ksel = 0 the bits are the static mid code 32 instead
* (supply sensitivity, still wire)
@CODES@

.control
* Vectors live in the plot of the analysis that made them, so the figures
* that cross analyses are kept in shell variables (set) and every plot is
* destroyed after use.
set noaskquit
* the supply's value is the source's own: no operating point is needed for it
let vn0 = @vdrx[dc]
let vh0 = vn0/2
set vn = $&vn0
set vh = $&vh0
set ok = 1
set dlist = ( )
* each code's window: its bits switch at sw, the switches settle for 100 ps
* (tw), then the pad's next rising VDD/2 crossing (one period after sw) is
* followed to ck's rising crossing through ckr, the delay line's nodes n4 and
* n8 (both inverted) and ckd, one next crossing at a time: every link is
* shorter than a period, so the sum is the true delay and not the delay modulo
* the 125 ps period. The window ends at the first whole period after sw at
* which the edge has reached ck (followed on the time points while the run is
* stopped 5 ps before it, from the length of the code before on: the delay
* grows with the code); a code whose edge reaches ck later than
* sw + @WIN@ ps has no clock within its window. Mid code 32 keeps @WIN@ ps
* and one period more for its duty, skew and power. Code 0's bits are held
* from the start; its window starts at @T0@ ps.
set code = 0
let sw = @T0@*1e-12
let tw = sw + 100e-12
let m = 2
let mnext = 2
let ts = sw + m*125e-12 - 5e-12
stop when time > $&ts
tran 1p @TSTOP@p 0 2p
while $code < 64
  * has the edge reached ck? Followed on the time points from tw on, so that
  * no measurement fails: the first point after tw with the pad below VDD/2,
  * the first after it above, and so on along the chain (1 s if none yet)
  let n1 = length(time) - 1
  let n0 = floor(mean(time lt tw)*(n1 + 1))
  let tv = time[n0,n1]
  let tq1 = tw
  let vx = v(pad)[n0,n1]
  let q = (tv gt tq1)*(vx lt $vh)
  let tq1 = vecmin(tv + (1 - q))
  let q = (tv gt tq1)*(vx gt $vh)
  let tq1 = vecmin(tv + (1 - q))
  let vx = v(ckr)[n0,n1]
  let q = (tv gt tq1)*(vx lt $vh)
  let tq1 = vecmin(tv + (1 - q))
  let q = (tv gt tq1)*(vx gt $vh)
  let tq1 = vecmin(tv + (1 - q))
  let vx = v(xdly.n4)[n0,n1]
  let q = (tv gt tq1)*(vx gt $vh)
  let tq1 = vecmin(tv + (1 - q))
  let q = (tv gt tq1)*(vx lt $vh)
  let tq1 = vecmin(tv + (1 - q))
  let vx = v(xdly.n8)[n0,n1]
  let q = (tv gt tq1)*(vx gt $vh)
  let tq1 = vecmin(tv + (1 - q))
  let q = (tv gt tq1)*(vx lt $vh)
  let tq1 = vecmin(tv + (1 - q))
  let vx = v(ckd)[n0,n1]
  let q = (tv gt tq1)*(vx lt $vh)
  let tq1 = vecmin(tv + (1 - q))
  let q = (tv gt tq1)*(vx gt $vh)
  let tq1 = vecmin(tv + (1 - q))
  let vx = v(ck)[n0,n1]
  let q = (tv gt tq1)*(vx lt $vh)
  let tq1 = vecmin(tv + (1 - q))
  let q = (tv gt tq1)*(vx gt $vh)
  let tq1 = vecmin(tv + (1 - q))
  let fin = tq1 lt 1
  let mmin = 2
  let mmax = @WIN@/125 + 1
  if $code = 32
    let mmin = mmax
  end
  if m lt mmin
    let fin = 0
  end
  if m ge mmax
    let fin = 1
  end
  if fin > 0
    let cc = $code
    let fok = 1
    let tpa = -1
    let t1a = -1
    let t2a = -1
    let t3a = -1
    let t4a = -1
    let t5a = -1
    meas tran tpa when v(pad)=$vh rise=1 td=$&tw
    meas tran t1a when v(ckr)=$vh rise=1 td=$&tpa
    meas tran t2a when v(xdly.n4)=$vh fall=1 td=$&t1a
    meas tran t3a when v(xdly.n8)=$vh fall=1 td=$&t2a
    meas tran t4a when v(ckd)=$vh rise=1 td=$&t3a
    meas tran t5a when v(ck)=$vh rise=1 td=$&t4a
    let tend = sw + @WIN@*1e-12
    if tpa < 0 or t1a <= tpa or t2a <= t1a or t3a <= t2a or t4a <= t3a or t5a <= t4a or t5a > tend
      let fok = 0
    end
    if fok = 0
      set ok = 0
      echo "clkpath: code $code has no clock at ck within its window"
    end
    let dcode = 1e12*(t5a - tpa)
    set dlist = ( $dlist $&dcode )
    echo "clkpath_d$code = $&dcode"
    if $code = 32
      * mid code: duty cycle and skew of ck/ckb, and the path's power over
      * the last two periods of its @WIN@ ps
      let tra = -1
      let tfa = -1
      let trb = -1
      let tbf = -1
      let tbr = -1
      let idrx = 0
      let iddl = 0
      let idbf = 0
      let tq = tend - 250e-12
      meas tran tra when v(ck)=$vh rise=1 td=$&tq
      meas tran tfa when v(ck)=$vh fall=1 td=$&tra
      meas tran trb when v(ck)=$vh rise=1 td=$&tfa
      let tra0 = tra - 30p
      let tfa0 = tfa - 30p
      meas tran tbf when v(ckb)=$vh fall=1 td=$&tra0
      meas tran tbr when v(ckb)=$vh rise=1 td=$&tfa0
      meas tran idrx avg i(Vdrx) from=$&tq to=$&tend
      meas tran iddl avg i(Vddl) from=$&tq to=$&tend
      meas tran idbf avg i(Vdbf) from=$&tq to=$&tend
      if tra < 0 or tfa < 0 or trb < 0 or tbf < 0 or tbr < 0
        set ok = 0
        echo "clkpath: no duty or skew measurement at mid code"
      end
      let duty = 100*(tfa - tra)/(trb - tra)
      * sa1 samples on ckb's rise: how far it is from half a period after
      * ck's rise (sa0's instant), signed, late > 0 (R-7)
      let ckbo = (tbr - tra - (trb - tra)/2)*1e12
      let sk1 = abs(tra - tbf)*1e12
      let sk2 = abs(tfa - tbr)*1e12
      let skew = sk1
      if sk2 > sk1
        let skew = sk2
      end
      let pw = -$vn*(idrx + iddl + idbf)*1e6
      let pwrx = -$vn*idrx*1e6
      let pwdl = -$vn*iddl*1e6
      let pwbf = -$vn*idbf*1e6
      set duty = $&duty
      set skew = $&skew
      set ckbo = $&ckbo
      set pw = $&pw
      set pwrx = $&pwrx
      set pwdl = $&pwdl
      set pwbf = $&pwbf
      set d32 = $&dcode
    end
    if $code = 63
      break
    end
    * the next code: its bits ramp over 5 ps about sw while the run goes on
    let sw = sw + m*125e-12
    let nc = cc + 1
    let bv = $vn*(floor(cc/1) - 2*floor(cc/2))
    alter vbo0 dc = $&bv
    let bv = $vn*(floor(nc/1) - 2*floor(nc/2))
    alter vbn0 dc = $&bv
    let bv = $vn*(floor(cc/2) - 2*floor(cc/4))
    alter vbo1 dc = $&bv
    let bv = $vn*(floor(nc/2) - 2*floor(nc/4))
    alter vbn1 dc = $&bv
    let bv = $vn*(floor(cc/4) - 2*floor(cc/8))
    alter vbo2 dc = $&bv
    let bv = $vn*(floor(nc/4) - 2*floor(nc/8))
    alter vbn2 dc = $&bv
    let bv = $vn*(floor(cc/8) - 2*floor(cc/16))
    alter vbo3 dc = $&bv
    let bv = $vn*(floor(nc/8) - 2*floor(nc/16))
    alter vbn3 dc = $&bv
    let bv = $vn*(floor(cc/16) - 2*floor(cc/32))
    alter vbo4 dc = $&bv
    let bv = $vn*(floor(nc/16) - 2*floor(nc/32))
    alter vbn4 dc = $&bv
    let bv = $vn*(floor(cc/32) - 2*floor(cc/64))
    alter vbo5 dc = $&bv
    let bv = $vn*(floor(nc/32) - 2*floor(nc/64))
    alter vbn5 dc = $&bv
    let swn = sw*1e9
    alter vtsw dc = $&swn
    let tw = sw + 100e-12
    if $code <> 32
      let mnext = m
    end
    let m = mnext
    set code = $&nc
  else
    let m = m + 1
  end
  let ts = sw + m*125e-12 - 5e-12
  delete all
  stop when time > $&ts
  resume
end
destroy all
let dl = vector(64)*0
let i = 0
foreach v $dlist
  let dl[i] = $v
  let i = i + 1
end
let st = dl[1,63] - dl[0,62]
let rng = dl[63] - dl[0]
let stmax = vecmax(st)
let stmin = vecmin(st)
let mono = 1
if stmin <= 0
  let mono = 0
end
echo "dly_range_ps = $&rng"
echo "dly_step_max_ps = $&stmax"
echo "dly_step_min_ps = $&stmin"
echo "dly_monotonic = $&mono"
* DR-3: the range must cover one UI (62.5 ps) and two steps more
let rmarg = rng - 62.5 - 2*stmax
echo "dly_range_margin_ps = $&rmarg"
echo "clkbuf_skew_ps = $skew"
echo "clkbuf_duty_pct = $duty"
echo "clkbuf_ckb_offset_ps = $ckbo"
echo "clkpath_power_uw = $pw"
echo "clkrx_power_uw = $pwrx"
echo "dly_power_uw = $pwdl"
echo "clkbuf_power_uw = $pwbf"

* ---- supply sensitivity: mid code with the path's supplies 10 mV up ----
alter Vksel dc = 0
let vup0 = $vn + 0.01
let vhu0 = vup0/2
set vup = $&vup0
set vhu = $&vhu0
alter Vdrx dc = $vup
alter Vddl dc = $vup
alter Vdbf dc = $vup
destroy all
tran 0.5p 760p
let dsum = 0
let fok = 1
let tpa = -1
let t1a = -1
let t2a = -1
let t3a = -1
let t4a = -1
let t5a = -1
meas tran tpa when v(pad)=$vh rise=1 td=250p
meas tran t1a when v(ckr)=$vh rise=1 td=$&tpa
meas tran t2a when v(xdly.n4)=$vhu fall=1 td=$&t1a
meas tran t3a when v(xdly.n8)=$vhu fall=1 td=$&t2a
meas tran t4a when v(ckd)=$vhu rise=1 td=$&t3a
meas tran t5a when v(ck)=$vhu rise=1 td=$&t4a
if tpa < 0 or t1a <= tpa or t2a <= t1a or t3a <= t2a or t4a <= t3a or t5a <= t4a
  let fok = 0
end
let dsum = dsum + 1e12*(t5a - tpa)/2
let tpb = -1
let t1b = -1
let t2b = -1
let t3b = -1
let t4b = -1
let t5b = -1
meas tran tpb when v(pad)=$vh rise=1 td=375p
meas tran t1b when v(ckr)=$vh rise=1 td=$&tpb
meas tran t2b when v(xdly.n4)=$vhu fall=1 td=$&t1b
meas tran t3b when v(xdly.n8)=$vhu fall=1 td=$&t2b
meas tran t4b when v(ckd)=$vhu rise=1 td=$&t3b
meas tran t5b when v(ck)=$vhu rise=1 td=$&t4b
if tpb < 0 or t1b <= tpb or t2b <= t1b or t3b <= t2b or t4b <= t3b or t5b <= t4b
  let fok = 0
end
let dsum = dsum + 1e12*(t5b - tpb)/2
if fok = 0
  set ok = 0
  echo "clkpath: no clock at ck with the supply raised"
end
let dup = dsum
let dvdd = (dup - $d32)/10
echo "clkpath_dvdd_ps_per_mv = $&dvdd"
alter Vdrx dc = $vn
alter Vddl dc = $vn
alter Vdbf dc = $vn

* ---- still wire (DR-6): the pad at VDD/2 with +-5 mV of slow noise ----
alter Vkrun dc = 0
destroy all
* the pad moves slowly (100 ps noise segments): 10 ps steps at most
tran 1p 2.5n 0 10p
let rxmax = -1
let rxmin = -1
let ckmax = -1
let ckmin = -1
meas tran rxmax max v(ckr) from=0.5n to=2.5n
meas tran rxmin min v(ckr) from=0.5n to=2.5n
meas tran ckmax max v(ck) from=0.5n to=2.5n
meas tran ckmin min v(ck) from=0.5n to=2.5n
let still = 0
if rxmax >= 0 and rxmin >= 0 and ckmax >= 0 and ckmin >= 0
  if (rxmax - rxmin) < $vh and (ckmax - ckmin) < $vh
    let still = 1
  end
end
let rxpp = 1000*(rxmax - rxmin)
echo "clkrx_still_ok = $&still"
echo "clkrx_still_ckout_pp_mv = $&rxpp"
echo "clkpath_meas_ok = $ok"
echo KD_DONE
.endc
.end
