slicer block bench: decision time, offset, trim range and power of one slicer
* At the corner of the header, with ideal inputs and an ideal 8 GHz clock
* (10 ps edges). Rising edge n of ck crosses 50 % at 55 ps + n*125 ps; the
* inputs move in the middle of each reset phase (ck low) with 10 ps edges.
* Prints (one 'name = number' a line):
*   slicer_tdec_lo_ps, slicer_tdec_mid_ps, slicer_tdec_hi_ps: the worse sign of
*     a 5 mV input (each sign after a 50 mV opposite decision), from ck's 50 %
*     rising crossing to q crossing VDD/2, at common mode VDD/4, VDD/2, 3*VDD/4
*     (999 when q does not move within the period)
*   slicer_ok_lo, slicer_ok_mid, slicer_ok_hi: 1 when both signs decide right
*     within the 62.5 ps evaluation phase
*   slicer_offset_lo_mv, _mid_mv, _hi_mv: input offset at mid code 32, found by
*     three 16-step input staircases (25 mV, 1.7 mV, 0.11 mV apart)
*   slicer_trim_min_lo_mv, slicer_trim_max_lo_mv, slicer_trim_min_hi_mv,
*     slicer_trim_max_hi_mv: offset at code 63 (min) and code 0 (max), two
*     staircases each (1.7 mV resolution)
*   slicer_power_uw: supply plus clock-input power at 8 GHz, decisions
*     alternating with +-20 mV, the worse of VDD/4 and 3*VDD/4 common mode
* 3 + 17 + 2 transients; about a minute of CPU.
.include @HEADER@
.include @NETLIST@

* cms selects the common mode: 0 VDD/4, 1 VDD/2, 2 3*VDD/4.
* mode 0: input difference vd0 + n*dvd at edge n (offset staircase)
* mode 1: -vbig, +vs, +vbig, -vs, repeated (decision time)
* mode 2: -vbig, +vbig alternating (power)
.param cms=0 mode=0 vd0=0 dvd=0 vs=5m vbig=50m
.param vcm={vdd/4*(1+cms)}
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
.param tck=125p tr=10p

Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ck 0 pulse(0 {vdd} 50p {tr} {tr} {tck/2-tr} {tck})
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}
Vt4 t4 0 {b4*vdd}
Vt5 t5 0 {b5*vdd}
Vinp inp 0 pwl(
+ 0 {vcm+((mode<0.5)*(vd0+0*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 145p {vcm+((mode<0.5)*(vd0+0*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 155p {vcm+((mode<0.5)*(vd0+1*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 270p {vcm+((mode<0.5)*(vd0+1*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 280p {vcm+((mode<0.5)*(vd0+2*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 395p {vcm+((mode<0.5)*(vd0+2*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 405p {vcm+((mode<0.5)*(vd0+3*dvd)+(mode>0.5)*(mode<1.5)*(-vs)+(mode>1.5)*(vbig))/2}
+ 520p {vcm+((mode<0.5)*(vd0+3*dvd)+(mode>0.5)*(mode<1.5)*(-vs)+(mode>1.5)*(vbig))/2}
+ 530p {vcm+((mode<0.5)*(vd0+4*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 645p {vcm+((mode<0.5)*(vd0+4*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 655p {vcm+((mode<0.5)*(vd0+5*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 770p {vcm+((mode<0.5)*(vd0+5*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 780p {vcm+((mode<0.5)*(vd0+6*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 895p {vcm+((mode<0.5)*(vd0+6*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 905p {vcm+((mode<0.5)*(vd0+7*dvd)+(mode>0.5)*(mode<1.5)*(-vs)+(mode>1.5)*(vbig))/2}
+ 1020p {vcm+((mode<0.5)*(vd0+7*dvd)+(mode>0.5)*(mode<1.5)*(-vs)+(mode>1.5)*(vbig))/2}
+ 1030p {vcm+((mode<0.5)*(vd0+8*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 1145p {vcm+((mode<0.5)*(vd0+8*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 1155p {vcm+((mode<0.5)*(vd0+9*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 1270p {vcm+((mode<0.5)*(vd0+9*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 1280p {vcm+((mode<0.5)*(vd0+10*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 1395p {vcm+((mode<0.5)*(vd0+10*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 1405p {vcm+((mode<0.5)*(vd0+11*dvd)+(mode>0.5)*(mode<1.5)*(-vs)+(mode>1.5)*(vbig))/2}
+ 1520p {vcm+((mode<0.5)*(vd0+11*dvd)+(mode>0.5)*(mode<1.5)*(-vs)+(mode>1.5)*(vbig))/2}
+ 1530p {vcm+((mode<0.5)*(vd0+12*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 1645p {vcm+((mode<0.5)*(vd0+12*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 1655p {vcm+((mode<0.5)*(vd0+13*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 1770p {vcm+((mode<0.5)*(vd0+13*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 1780p {vcm+((mode<0.5)*(vd0+14*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 1895p {vcm+((mode<0.5)*(vd0+14*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 1905p {vcm+((mode<0.5)*(vd0+15*dvd)+(mode>0.5)*(mode<1.5)*(-vs)+(mode>1.5)*(vbig))/2})
Vinn inn 0 pwl(
+ 0 {vcm-((mode<0.5)*(vd0+0*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 145p {vcm-((mode<0.5)*(vd0+0*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 155p {vcm-((mode<0.5)*(vd0+1*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 270p {vcm-((mode<0.5)*(vd0+1*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 280p {vcm-((mode<0.5)*(vd0+2*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 395p {vcm-((mode<0.5)*(vd0+2*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 405p {vcm-((mode<0.5)*(vd0+3*dvd)+(mode>0.5)*(mode<1.5)*(-vs)+(mode>1.5)*(vbig))/2}
+ 520p {vcm-((mode<0.5)*(vd0+3*dvd)+(mode>0.5)*(mode<1.5)*(-vs)+(mode>1.5)*(vbig))/2}
+ 530p {vcm-((mode<0.5)*(vd0+4*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 645p {vcm-((mode<0.5)*(vd0+4*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 655p {vcm-((mode<0.5)*(vd0+5*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 770p {vcm-((mode<0.5)*(vd0+5*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 780p {vcm-((mode<0.5)*(vd0+6*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 895p {vcm-((mode<0.5)*(vd0+6*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 905p {vcm-((mode<0.5)*(vd0+7*dvd)+(mode>0.5)*(mode<1.5)*(-vs)+(mode>1.5)*(vbig))/2}
+ 1020p {vcm-((mode<0.5)*(vd0+7*dvd)+(mode>0.5)*(mode<1.5)*(-vs)+(mode>1.5)*(vbig))/2}
+ 1030p {vcm-((mode<0.5)*(vd0+8*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 1145p {vcm-((mode<0.5)*(vd0+8*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 1155p {vcm-((mode<0.5)*(vd0+9*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 1270p {vcm-((mode<0.5)*(vd0+9*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 1280p {vcm-((mode<0.5)*(vd0+10*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 1395p {vcm-((mode<0.5)*(vd0+10*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 1405p {vcm-((mode<0.5)*(vd0+11*dvd)+(mode>0.5)*(mode<1.5)*(-vs)+(mode>1.5)*(vbig))/2}
+ 1520p {vcm-((mode<0.5)*(vd0+11*dvd)+(mode>0.5)*(mode<1.5)*(-vs)+(mode>1.5)*(vbig))/2}
+ 1530p {vcm-((mode<0.5)*(vd0+12*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 1645p {vcm-((mode<0.5)*(vd0+12*dvd)+(mode>0.5)*(mode<1.5)*(-vbig)+(mode>1.5)*(-vbig))/2}
+ 1655p {vcm-((mode<0.5)*(vd0+13*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 1770p {vcm-((mode<0.5)*(vd0+13*dvd)+(mode>0.5)*(mode<1.5)*(vs)+(mode>1.5)*(vbig))/2}
+ 1780p {vcm-((mode<0.5)*(vd0+14*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 1895p {vcm-((mode<0.5)*(vd0+14*dvd)+(mode>0.5)*(mode<1.5)*(vbig)+(mode>1.5)*(-vbig))/2}
+ 1905p {vcm-((mode<0.5)*(vd0+15*dvd)+(mode>0.5)*(mode<1.5)*(-vs)+(mode>1.5)*(vbig))/2})
* the next stage's input and its wire on each output
Cq q 0 {2f*cscale}
Cqb qb 0 {2f*cscale}
Xs inp inn ck t0 t1 t2 t3 t4 t5 q qb vdd vss slicer

.control
* ---- decision time at cms = 0
setplot const
alterparam mode=1
alterparam cms=0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=1
reset
tran 0.5p 560p 0 0.5p
linearize v(q) v(vdd)
let vh = v(vdd)[0]/2
* + sign: edge 1 at 180 ps, q rises
let tp = 999
let i = 360
while i < 600
  if v(q)[i] < vh
    if v(q)[i+1] >= vh
      let tp = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - 180
      break
    end
  end
  let i = i + 1
end
* - sign: edge 3 at 430 ps, q falls
let tn = 999
let i = 860
while i < 1100
  if v(q)[i] > vh
    if v(q)[i+1] <= vh
      let tn = (i + (v(q)[i] - vh)/(v(q)[i] - v(q)[i+1]))*0.5 - 430
      break
    end
  end
  let i = i + 1
end
let td = tp
if tn > tp
  let td = tn
end
let ok = (tp lt 62.5)*(tn lt 62.5)*(v(q)[590] gt vh)*(v(q)[1090] lt vh)
echo "slicer_tdec_lo_ps = $&td"
echo "slicer_ok_lo = $&ok"
destroy all
* ---- decision time at cms = 1
setplot const
alterparam mode=1
alterparam cms=1
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=1
reset
tran 0.5p 560p 0 0.5p
linearize v(q) v(vdd)
let vh = v(vdd)[0]/2
* + sign: edge 1 at 180 ps, q rises
let tp = 999
let i = 360
while i < 600
  if v(q)[i] < vh
    if v(q)[i+1] >= vh
      let tp = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - 180
      break
    end
  end
  let i = i + 1
end
* - sign: edge 3 at 430 ps, q falls
let tn = 999
let i = 860
while i < 1100
  if v(q)[i] > vh
    if v(q)[i+1] <= vh
      let tn = (i + (v(q)[i] - vh)/(v(q)[i] - v(q)[i+1]))*0.5 - 430
      break
    end
  end
  let i = i + 1
end
let td = tp
if tn > tp
  let td = tn
end
let ok = (tp lt 62.5)*(tn lt 62.5)*(v(q)[590] gt vh)*(v(q)[1090] lt vh)
echo "slicer_tdec_mid_ps = $&td"
echo "slicer_ok_mid = $&ok"
destroy all
* ---- decision time at cms = 2
setplot const
alterparam mode=1
alterparam cms=2
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=1
reset
tran 0.5p 560p 0 0.5p
linearize v(q) v(vdd)
let vh = v(vdd)[0]/2
* + sign: edge 1 at 180 ps, q rises
let tp = 999
let i = 360
while i < 600
  if v(q)[i] < vh
    if v(q)[i+1] >= vh
      let tp = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - 180
      break
    end
  end
  let i = i + 1
end
* - sign: edge 3 at 430 ps, q falls
let tn = 999
let i = 860
while i < 1100
  if v(q)[i] > vh
    if v(q)[i+1] <= vh
      let tn = (i + (v(q)[i] - vh)/(v(q)[i] - v(q)[i+1]))*0.5 - 430
      break
    end
  end
  let i = i + 1
end
let td = tp
if tn > tp
  let td = tn
end
let ok = (tp lt 62.5)*(tn lt 62.5)*(v(q)[590] gt vh)*(v(q)[1090] lt vh)
echo "slicer_tdec_hi_ps = $&td"
echo "slicer_ok_hi = $&ok"
destroy all
* ---- offset at cms = 0, code 32: 3 staircases
setplot const
alterparam mode=0
alterparam cms=0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=1
let vd0v = -0.2
let dvv = 0.025
let stage = 0
while stage < 3
  alterparam vd0=$&vd0v
  alterparam dvd=$&dvv
  reset
  tran 1p 2050p 0 1p
  linearize v(q) v(vdd)
  let vh = v(vdd)[0]/2
  let nz = 0
  let k = 0
  while k < 16
    if v(q)[170 + 125*k] < vh
      let nz = nz + 1
    end
    let k = k + 1
  end
  set nzv = "$&nz"
  destroy all
  setplot const
  let nz = $nzv
  if nz < 1
    let nz = 1
  end
  if nz > 15
    let nz = 15
  end
  let vd0v = vd0v + (nz - 1)*dvv
  let dvv = dvv/15
  let stage = stage + 1
end
let res = (vd0v + 7.5*dvv)*1000
echo "slicer_offset_lo_mv = $&res"
* ---- offset at cms = 1, code 32: 3 staircases
setplot const
alterparam mode=0
alterparam cms=1
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=1
let vd0v = -0.2
let dvv = 0.025
let stage = 0
while stage < 3
  alterparam vd0=$&vd0v
  alterparam dvd=$&dvv
  reset
  tran 1p 2050p 0 1p
  linearize v(q) v(vdd)
  let vh = v(vdd)[0]/2
  let nz = 0
  let k = 0
  while k < 16
    if v(q)[170 + 125*k] < vh
      let nz = nz + 1
    end
    let k = k + 1
  end
  set nzv = "$&nz"
  destroy all
  setplot const
  let nz = $nzv
  if nz < 1
    let nz = 1
  end
  if nz > 15
    let nz = 15
  end
  let vd0v = vd0v + (nz - 1)*dvv
  let dvv = dvv/15
  let stage = stage + 1
end
let res = (vd0v + 7.5*dvv)*1000
echo "slicer_offset_mid_mv = $&res"
* ---- offset at cms = 2, code 32: 3 staircases
setplot const
alterparam mode=0
alterparam cms=2
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=1
let vd0v = -0.2
let dvv = 0.025
let stage = 0
while stage < 3
  alterparam vd0=$&vd0v
  alterparam dvd=$&dvv
  reset
  tran 1p 2050p 0 1p
  linearize v(q) v(vdd)
  let vh = v(vdd)[0]/2
  let nz = 0
  let k = 0
  while k < 16
    if v(q)[170 + 125*k] < vh
      let nz = nz + 1
    end
    let k = k + 1
  end
  set nzv = "$&nz"
  destroy all
  setplot const
  let nz = $nzv
  if nz < 1
    let nz = 1
  end
  if nz > 15
    let nz = 15
  end
  let vd0v = vd0v + (nz - 1)*dvv
  let dvv = dvv/15
  let stage = stage + 1
end
let res = (vd0v + 7.5*dvv)*1000
echo "slicer_offset_hi_mv = $&res"
* ---- offset at cms = 0, code 63: 2 staircases
setplot const
alterparam mode=0
alterparam cms=0
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
let vd0v = -0.2
let dvv = 0.025
let stage = 0
while stage < 2
  alterparam vd0=$&vd0v
  alterparam dvd=$&dvv
  reset
  tran 1p 2050p 0 1p
  linearize v(q) v(vdd)
  let vh = v(vdd)[0]/2
  let nz = 0
  let k = 0
  while k < 16
    if v(q)[170 + 125*k] < vh
      let nz = nz + 1
    end
    let k = k + 1
  end
  set nzv = "$&nz"
  destroy all
  setplot const
  let nz = $nzv
  if nz < 1
    let nz = 1
  end
  if nz > 15
    let nz = 15
  end
  let vd0v = vd0v + (nz - 1)*dvv
  let dvv = dvv/15
  let stage = stage + 1
end
let res = (vd0v + 7.5*dvv)*1000
echo "slicer_trim_min_lo_mv = $&res"
* ---- offset at cms = 0, code 0: 2 staircases
setplot const
alterparam mode=0
alterparam cms=0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
let vd0v = -0.2
let dvv = 0.025
let stage = 0
while stage < 2
  alterparam vd0=$&vd0v
  alterparam dvd=$&dvv
  reset
  tran 1p 2050p 0 1p
  linearize v(q) v(vdd)
  let vh = v(vdd)[0]/2
  let nz = 0
  let k = 0
  while k < 16
    if v(q)[170 + 125*k] < vh
      let nz = nz + 1
    end
    let k = k + 1
  end
  set nzv = "$&nz"
  destroy all
  setplot const
  let nz = $nzv
  if nz < 1
    let nz = 1
  end
  if nz > 15
    let nz = 15
  end
  let vd0v = vd0v + (nz - 1)*dvv
  let dvv = dvv/15
  let stage = stage + 1
end
let res = (vd0v + 7.5*dvv)*1000
echo "slicer_trim_max_lo_mv = $&res"
* ---- offset at cms = 2, code 63: 2 staircases
setplot const
alterparam mode=0
alterparam cms=2
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
let vd0v = -0.2
let dvv = 0.025
let stage = 0
while stage < 2
  alterparam vd0=$&vd0v
  alterparam dvd=$&dvv
  reset
  tran 1p 2050p 0 1p
  linearize v(q) v(vdd)
  let vh = v(vdd)[0]/2
  let nz = 0
  let k = 0
  while k < 16
    if v(q)[170 + 125*k] < vh
      let nz = nz + 1
    end
    let k = k + 1
  end
  set nzv = "$&nz"
  destroy all
  setplot const
  let nz = $nzv
  if nz < 1
    let nz = 1
  end
  if nz > 15
    let nz = 15
  end
  let vd0v = vd0v + (nz - 1)*dvv
  let dvv = dvv/15
  let stage = stage + 1
end
let res = (vd0v + 7.5*dvv)*1000
echo "slicer_trim_min_hi_mv = $&res"
* ---- offset at cms = 2, code 0: 2 staircases
setplot const
alterparam mode=0
alterparam cms=2
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
let vd0v = -0.2
let dvv = 0.025
let stage = 0
while stage < 2
  alterparam vd0=$&vd0v
  alterparam dvd=$&dvv
  reset
  tran 1p 2050p 0 1p
  linearize v(q) v(vdd)
  let vh = v(vdd)[0]/2
  let nz = 0
  let k = 0
  while k < 16
    if v(q)[170 + 125*k] < vh
      let nz = nz + 1
    end
    let k = k + 1
  end
  set nzv = "$&nz"
  destroy all
  setplot const
  let nz = $nzv
  if nz < 1
    let nz = 1
  end
  if nz > 15
    let nz = 15
  end
  let vd0v = vd0v + (nz - 1)*dvv
  let dvv = dvv/15
  let stage = stage + 1
end
let res = (vd0v + 7.5*dvv)*1000
echo "slicer_trim_max_hi_mv = $&res"
* ---- power at cms = 0, decisions alternating
setplot const
alterparam mode=2
alterparam vbig=20m
alterparam cms=0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=1
reset
tran 0.5p 1190p 0 0.5p
linearize v(vdd) vdd#branch v(ck) vck#branch
let pw = -v(vdd)*vdd#branch - v(ck)*vck#branch
let pm = mean(pw[360,2359])*1e6
set plo = "$&pm"
destroy all
setplot const
* ---- power at cms = 2, decisions alternating
setplot const
alterparam mode=2
alterparam vbig=20m
alterparam cms=2
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=1
reset
tran 0.5p 1190p 0 0.5p
linearize v(vdd) vdd#branch v(ck) vck#branch
let pw = -v(vdd)*vdd#branch - v(ck)*vck#branch
let pm = mean(pw[360,2359])*1e6
set phi = "$&pm"
destroy all
setplot const
let plo = $plo
let phi = $phi
let pwr = plo
if phi > plo
  let pwr = phi
end
echo "slicer_power_uw = $&pwr"
echo KD_DONE
.endc
.end
