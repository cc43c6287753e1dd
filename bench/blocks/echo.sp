* echo: efir's data slices at code 0 (conductance, level), then the other circuits
* written by bench/blocks/echo.py --deck: change that file, not this one
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/rx/efir.sp
Vdd vdd 0 {vdd}
Vvm vm 0 {vdd/2}
Vvt vt vm 0
xt10 0 0 vdd vt vdd 0 efir_dbit np=1 nn=1 nha=1 nhb=1 r=104.5k
xt11 0 0 vdd vt vdd 0 efir_dbit np=2 nn=2 nha=1 nhb=1 r=52.25k
xt12 0 0 vdd vt vdd 0 efir_dbit np=5 nn=4 nha=2 nhb=2 r=26.48k
xt13 0 0 vdd vt vdd 0 efir_dbit np=10 nn=7 nha=5 nhb=4 r=13.15k
xt20 0 0 vdd vt vdd 0 efir_dbit np=2 nn=1 nha=1 nhb=1 r=73k
xt21 0 0 vdd vt vdd 0 efir_dbit np=4 nn=3 nha=2 nhb=1 r=37.38k
xt22 0 0 vdd vt vdd 0 efir_dbit np=7 nn=5 nha=4 nhb=3 r=18.39k
xt23 0 0 vdd vt vdd 0 efir_dbit np=14 nn=10 nha=7 nhb=5 r=9.194k
xt30 0 0 vdd vt vdd 0 efir_dbit np=1 nn=1 nha=1 nhb=1 r=104.5k
xt31 0 0 vdd vt vdd 0 efir_dbit np=2 nn=2 nha=1 nhb=1 r=52.25k
xt32 0 0 vdd vt vdd 0 efir_dbit np=5 nn=4 nha=2 nhb=2 r=26.48k
xt33 0 0 vdd vt vdd 0 efir_dbit np=10 nn=7 nha=5 nhb=4 r=13.15k
xt40 0 0 vdd vt vdd 0 efir_dbit np=1 nn=1 nha=1 nhb=1 r=151.3k
xt41 0 0 vdd vt vdd 0 efir_dbit np=2 nn=1 nha=1 nhb=1 r=73k
xt42 0 0 vdd vt vdd 0 efir_dbit np=4 nn=3 nha=2 nhb=1 r=37.38k
xt43 0 0 vdd vt vdd 0 efir_dbit np=7 nn=5 nha=4 nhb=3 r=18.39k
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* ==== DC: efir's data slices at code 0 (a 20 mV sweep of vt about VDD/2) ====
dc vvt -0.01 0.01 0.02
let vdq = v(vdd)[0]
set vdv = "$&vdq"
let it = i(vvt)
let rt = -0.02/(it[1] - it[0])
let echo_efir_rt_ohm = rt
let echo_efir_mid_mv = 1000*(it[0]*rt - 0.01)
echo "echo_efir_rt_ohm = $&echo_efir_rt_ohm"
echo "echo_efir_mid_mv = $&echo_efir_mid_mv"
set rtv = "$&rt"
* ==== DC: ec table, a staircase of the 64 codes at own 1 and own 0 ====
circbyline * echo: ec table (replica at every ec code, own 1 and own 0; ee = 4, taps 0)
circbyline .include @HEADER@
circbyline .include @NETLIST@
circbyline .include @ROOT@/cells/rx/efir.sp
circbyline .option klu method=gear noopiter
circbyline .param wlx=@WLX@
circbyline Vdd vdd 0 {vdd}
circbyline .subckt eqefir v vdd vss rt=1k ce=14f
circbyline Rd1 v vdd {2*rt}
circbyline Rd2 v vss {2*rt}
circbyline Re1 v ka {12p/(ce/2)*rscale}
circbyline Ce1 ka vdd {ce/2*cscale}
circbyline Re2 v kb {12p/(ce/2)*rscale}
circbyline Ce2 kb vss {ce/2*cscale}
circbyline .ends eqefir
circbyline Vec0 ec0 0 PWL(0.00p {0*vdd} 317.50p {0*vdd} 322.50p {1*vdd} 637.50p {1*vdd} 642.50p {0*vdd} 957.50p {0*vdd} 962.50p {1*vdd} 1277.50p {1*vdd} 1282.50p {0*vdd} 1597.50p {0*vdd} 1602.50p {1*vdd} 1917.50p {1*vdd} 1922.50p {0*vdd} 2237.50p {0*vdd} 2242.50p {1*vdd} 2557.50p {1*vdd} 2562.50p {0*vdd} 2877.50p {0*vdd} 2882.50p {1*vdd} 3197.50p {1*vdd} 3202.50p {0*vdd} 3517.50p {0*vdd} 3522.50p {1*vdd} 3837.50p {1*vdd} 3842.50p {0*vdd} 4157.50p {0*vdd} 4162.50p {1*vdd} 4477.50p {1*vdd} 4482.50p {0*vdd} 4797.50p {0*vdd} 4802.50p {1*vdd} 5117.50p {1*vdd} 5122.50p {0*vdd} 5437.50p {0*vdd} 5442.50p {1*vdd} 5757.50p {1*vdd} 5762.50p {0*vdd} 6077.50p {0*vdd} 6082.50p {1*vdd} 6397.50p {1*vdd} 6402.50p {0*vdd} 6717.50p {0*vdd} 6722.50p {1*vdd} 7037.50p {1*vdd} 7042.50p {0*vdd} 7357.50p {0*vdd} 7362.50p {1*vdd} 7677.50p {1*vdd} 7682.50p {0*vdd} 7997.50p {0*vdd} 8002.50p {1*vdd} 8317.50p {1*vdd} 8322.50p {0*vdd} 8637.50p {0*vdd} 8642.50p {1*vdd} 8957.50p {1*vdd} 8962.50p {0*vdd} 9277.50p {0*vdd} 9282.50p {1*vdd} 9597.50p {1*vdd} 9602.50p {0*vdd} 9917.50p {0*vdd} 9922.50p {1*vdd} 10237.50p {1*vdd} 10242.50p {0*vdd} 10557.50p {0*vdd} 10562.50p {1*vdd} 10877.50p {1*vdd} 10882.50p {0*vdd} 11197.50p {0*vdd} 11202.50p {1*vdd} 11517.50p {1*vdd} 11522.50p {0*vdd} 11837.50p {0*vdd} 11842.50p {1*vdd} 12157.50p {1*vdd} 12162.50p {0*vdd} 12477.50p {0*vdd} 12482.50p {1*vdd} 12797.50p {1*vdd} 12802.50p {0*vdd} 13117.50p {0*vdd} 13122.50p {1*vdd} 13437.50p {1*vdd} 13442.50p {0*vdd} 13757.50p {0*vdd} 13762.50p {1*vdd} 14077.50p {1*vdd} 14082.50p {0*vdd} 14397.50p {0*vdd} 14402.50p {1*vdd} 14717.50p {1*vdd} 14722.50p {0*vdd} 15037.50p {0*vdd} 15042.50p {1*vdd} 15357.50p {1*vdd} 15362.50p {0*vdd} 15677.50p {0*vdd} 15682.50p {1*vdd} 15997.50p {1*vdd} 16002.50p {0*vdd} 16317.50p {0*vdd} 16322.50p {1*vdd} 16637.50p {1*vdd} 16642.50p {0*vdd} 16957.50p {0*vdd} 16962.50p {1*vdd} 17277.50p {1*vdd} 17282.50p {0*vdd} 17597.50p {0*vdd} 17602.50p {1*vdd} 17917.50p {1*vdd} 17922.50p {0*vdd} 18237.50p {0*vdd} 18242.50p {1*vdd} 18557.50p {1*vdd} 18562.50p {0*vdd} 18877.50p {0*vdd} 18882.50p {1*vdd} 19197.50p {1*vdd} 19202.50p {0*vdd} 19517.50p {0*vdd} 19522.50p {1*vdd} 19837.50p {1*vdd} 19842.50p {0*vdd} 20157.50p {0*vdd} 20162.50p {1*vdd})
circbyline Vec1 ec1 0 PWL(0.00p {0*vdd} 637.50p {0*vdd} 642.50p {1*vdd} 1277.50p {1*vdd} 1282.50p {0*vdd} 1917.50p {0*vdd} 1922.50p {1*vdd} 2557.50p {1*vdd} 2562.50p {0*vdd} 3197.50p {0*vdd} 3202.50p {1*vdd} 3837.50p {1*vdd} 3842.50p {0*vdd} 4477.50p {0*vdd} 4482.50p {1*vdd} 5117.50p {1*vdd} 5122.50p {0*vdd} 5757.50p {0*vdd} 5762.50p {1*vdd} 6397.50p {1*vdd} 6402.50p {0*vdd} 7037.50p {0*vdd} 7042.50p {1*vdd} 7677.50p {1*vdd} 7682.50p {0*vdd} 8317.50p {0*vdd} 8322.50p {1*vdd} 8957.50p {1*vdd} 8962.50p {0*vdd} 9597.50p {0*vdd} 9602.50p {1*vdd} 10237.50p {1*vdd} 10242.50p {0*vdd} 10877.50p {0*vdd} 10882.50p {1*vdd} 11517.50p {1*vdd} 11522.50p {0*vdd} 12157.50p {0*vdd} 12162.50p {1*vdd} 12797.50p {1*vdd} 12802.50p {0*vdd} 13437.50p {0*vdd} 13442.50p {1*vdd} 14077.50p {1*vdd} 14082.50p {0*vdd} 14717.50p {0*vdd} 14722.50p {1*vdd} 15357.50p {1*vdd} 15362.50p {0*vdd} 15997.50p {0*vdd} 16002.50p {1*vdd} 16637.50p {1*vdd} 16642.50p {0*vdd} 17277.50p {0*vdd} 17282.50p {1*vdd} 17917.50p {1*vdd} 17922.50p {0*vdd} 18557.50p {0*vdd} 18562.50p {1*vdd} 19197.50p {1*vdd} 19202.50p {0*vdd} 19837.50p {0*vdd} 19842.50p {1*vdd})
circbyline Vec2 ec2 0 PWL(0.00p {0*vdd} 1277.50p {0*vdd} 1282.50p {1*vdd} 2557.50p {1*vdd} 2562.50p {0*vdd} 3837.50p {0*vdd} 3842.50p {1*vdd} 5117.50p {1*vdd} 5122.50p {0*vdd} 6397.50p {0*vdd} 6402.50p {1*vdd} 7677.50p {1*vdd} 7682.50p {0*vdd} 8957.50p {0*vdd} 8962.50p {1*vdd} 10237.50p {1*vdd} 10242.50p {0*vdd} 11517.50p {0*vdd} 11522.50p {1*vdd} 12797.50p {1*vdd} 12802.50p {0*vdd} 14077.50p {0*vdd} 14082.50p {1*vdd} 15357.50p {1*vdd} 15362.50p {0*vdd} 16637.50p {0*vdd} 16642.50p {1*vdd} 17917.50p {1*vdd} 17922.50p {0*vdd} 19197.50p {0*vdd} 19202.50p {1*vdd})
circbyline Vec3 ec3 0 PWL(0.00p {0*vdd} 2557.50p {0*vdd} 2562.50p {1*vdd} 5117.50p {1*vdd} 5122.50p {0*vdd} 7677.50p {0*vdd} 7682.50p {1*vdd} 10237.50p {1*vdd} 10242.50p {0*vdd} 12797.50p {0*vdd} 12802.50p {1*vdd} 15357.50p {1*vdd} 15362.50p {0*vdd} 17917.50p {0*vdd} 17922.50p {1*vdd})
circbyline Vec4 ec4 0 PWL(0.00p {0*vdd} 5117.50p {0*vdd} 5122.50p {1*vdd} 10237.50p {1*vdd} 10242.50p {0*vdd} 15357.50p {0*vdd} 15362.50p {1*vdd})
circbyline Vec5 ec5 0 PWL(0.00p {0*vdd} 10237.50p {0*vdd} 10242.50p {1*vdd})
circbyline xr_eh 0 0 ec0 ec1 ec2 ec3 ec4 ec5 0 0 vdd @Z@ eh vdd 0 replica
circbyline xq_eh eh vdd 0 eqefir rt=$rtv ce=1.4e-14
circbyline Cw_eh eh 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xr_el vdd vdd ec0 ec1 ec2 ec3 ec4 ec5 0 0 vdd @Z@ el vdd 0 replica
circbyline xq_el el vdd 0 eqefir rt=$rtv ce=1.4e-14
circbyline Cw_el el 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline .end
tran 1p 20480p 0 100p
rusage time
linearize v(eh) v(el)
wrdata tec.txt v(eh) v(el)
let a = v(eh) - v(el)
let echo_ec_gain_min_pct = 100*(a[314]/a[12474] - 1)
let echo_ec_gain_max_pct = 100*(a[20474]/a[12474] - 1)
let echo_ec_swing_ref_mv = 1000*a[12474]
echo "echo_ec_gain_min_pct = $&echo_ec_gain_min_pct"
echo "echo_ec_gain_max_pct = $&echo_ec_gain_max_pct"
echo "echo_ec_swing_ref_mv = $&echo_ec_swing_ref_mv"
* ==== DC: data-tap tables, codes 0..15, lagged bit 1 then 0, own idle ====
circbyline * echo: data-tap tables (each tap's slices at codes 0..15, lagged bit 1 then 0)
circbyline .include @HEADER@
circbyline .include @NETLIST@
circbyline .include @ROOT@/cells/rx/efir.sp
circbyline .option klu noopiter
circbyline .param wlx=@WLX@
circbyline Vdd vdd 0 {vdd}
circbyline .subckt eqefir v vdd vss rt=1k ce=14f
circbyline Rd1 v vdd {2*rt}
circbyline Rd2 v vss {2*rt}
circbyline Re1 v ka {12p/(ce/2)*rscale}
circbyline Ce1 ka vdd {ce/2*cscale}
circbyline Re2 v kb {12p/(ce/2)*rscale}
circbyline Ce2 kb vss {ce/2*cscale}
circbyline .ends eqefir
circbyline Vb0 b0 0 PWL(0.00p {0*vdd} 637.50p {0*vdd} 642.50p {1*vdd} 1277.50p {1*vdd} 1282.50p {0*vdd} 1917.50p {0*vdd} 1922.50p {1*vdd} 2557.50p {1*vdd} 2562.50p {0*vdd} 3197.50p {0*vdd} 3202.50p {1*vdd} 3837.50p {1*vdd} 3842.50p {0*vdd} 4477.50p {0*vdd} 4482.50p {1*vdd} 5117.50p {1*vdd} 5122.50p {0*vdd} 5757.50p {0*vdd} 5762.50p {1*vdd} 6397.50p {1*vdd} 6402.50p {0*vdd} 7037.50p {0*vdd} 7042.50p {1*vdd} 7677.50p {1*vdd} 7682.50p {0*vdd} 8317.50p {0*vdd} 8322.50p {1*vdd} 8957.50p {1*vdd} 8962.50p {0*vdd} 9597.50p {0*vdd} 9602.50p {1*vdd})
circbyline Vn0 n0 0 PWL(0.00p {1*vdd} 637.50p {1*vdd} 642.50p {0*vdd} 1277.50p {0*vdd} 1282.50p {1*vdd} 1917.50p {1*vdd} 1922.50p {0*vdd} 2557.50p {0*vdd} 2562.50p {1*vdd} 3197.50p {1*vdd} 3202.50p {0*vdd} 3837.50p {0*vdd} 3842.50p {1*vdd} 4477.50p {1*vdd} 4482.50p {0*vdd} 5117.50p {0*vdd} 5122.50p {1*vdd} 5757.50p {1*vdd} 5762.50p {0*vdd} 6397.50p {0*vdd} 6402.50p {1*vdd} 7037.50p {1*vdd} 7042.50p {0*vdd} 7677.50p {0*vdd} 7682.50p {1*vdd} 8317.50p {1*vdd} 8322.50p {0*vdd} 8957.50p {0*vdd} 8962.50p {1*vdd} 9597.50p {1*vdd} 9602.50p {0*vdd})
circbyline Vb1 b1 0 PWL(0.00p {0*vdd} 1277.50p {0*vdd} 1282.50p {1*vdd} 2557.50p {1*vdd} 2562.50p {0*vdd} 3837.50p {0*vdd} 3842.50p {1*vdd} 5117.50p {1*vdd} 5122.50p {0*vdd} 6397.50p {0*vdd} 6402.50p {1*vdd} 7677.50p {1*vdd} 7682.50p {0*vdd} 8957.50p {0*vdd} 8962.50p {1*vdd})
circbyline Vn1 n1 0 PWL(0.00p {1*vdd} 1277.50p {1*vdd} 1282.50p {0*vdd} 2557.50p {0*vdd} 2562.50p {1*vdd} 3837.50p {1*vdd} 3842.50p {0*vdd} 5117.50p {0*vdd} 5122.50p {1*vdd} 6397.50p {1*vdd} 6402.50p {0*vdd} 7677.50p {0*vdd} 7682.50p {1*vdd} 8957.50p {1*vdd} 8962.50p {0*vdd})
circbyline Vb2 b2 0 PWL(0.00p {0*vdd} 2557.50p {0*vdd} 2562.50p {1*vdd} 5117.50p {1*vdd} 5122.50p {0*vdd} 7677.50p {0*vdd} 7682.50p {1*vdd})
circbyline Vn2 n2 0 PWL(0.00p {1*vdd} 2557.50p {1*vdd} 2562.50p {0*vdd} 5117.50p {0*vdd} 5122.50p {1*vdd} 7677.50p {1*vdd} 7682.50p {0*vdd})
circbyline Vb3 b3 0 PWL(0.00p {0*vdd} 5117.50p {0*vdd} 5122.50p {1*vdd})
circbyline Vn3 n3 0 PWL(0.00p {1*vdd} 5117.50p {1*vdd} 5122.50p {0*vdd})
circbyline Vz z 0 PWL(0.00p {0*vdd} 317.50p {0*vdd} 322.50p {1*vdd} 637.50p {1*vdd} 642.50p {0*vdd} 957.50p {0*vdd} 962.50p {1*vdd} 1277.50p {1*vdd} 1282.50p {0*vdd} 1597.50p {0*vdd} 1602.50p {1*vdd} 1917.50p {1*vdd} 1922.50p {0*vdd} 2237.50p {0*vdd} 2242.50p {1*vdd} 2557.50p {1*vdd} 2562.50p {0*vdd} 2877.50p {0*vdd} 2882.50p {1*vdd} 3197.50p {1*vdd} 3202.50p {0*vdd} 3517.50p {0*vdd} 3522.50p {1*vdd} 3837.50p {1*vdd} 3842.50p {0*vdd} 4157.50p {0*vdd} 4162.50p {1*vdd} 4477.50p {1*vdd} 4482.50p {0*vdd} 4797.50p {0*vdd} 4802.50p {1*vdd} 5117.50p {1*vdd} 5122.50p {0*vdd} 5437.50p {0*vdd} 5442.50p {1*vdd} 5757.50p {1*vdd} 5762.50p {0*vdd} 6077.50p {0*vdd} 6082.50p {1*vdd} 6397.50p {1*vdd} 6402.50p {0*vdd} 6717.50p {0*vdd} 6722.50p {1*vdd} 7037.50p {1*vdd} 7042.50p {0*vdd} 7357.50p {0*vdd} 7362.50p {1*vdd} 7677.50p {1*vdd} 7682.50p {0*vdd} 7997.50p {0*vdd} 8002.50p {1*vdd} 8317.50p {1*vdd} 8322.50p {0*vdd} 8637.50p {0*vdd} 8642.50p {1*vdd} 8957.50p {1*vdd} 8962.50p {0*vdd} 9277.50p {0*vdd} 9282.50p {1*vdd} 9597.50p {1*vdd} 9602.50p {0*vdd} 9917.50p {0*vdd} 9922.50p {1*vdd})
circbyline xs10 z b0 n0 t1 vdd 0 efir_dbit np=1 nn=1 nha=1 nhb=1 r=104.5k
circbyline xs11 z b1 n1 t1 vdd 0 efir_dbit np=2 nn=2 nha=1 nhb=1 r=52.25k
circbyline xs12 z b2 n2 t1 vdd 0 efir_dbit np=5 nn=4 nha=2 nhb=2 r=26.48k
circbyline xs13 z b3 n3 t1 vdd 0 efir_dbit np=10 nn=7 nha=5 nhb=4 r=13.15k
circbyline xr_t1 0 vdd 0 vdd vdd 0 0 vdd 0 0 vdd @Z@ t1 vdd 0 replica
circbyline xq_t1 t1 vdd 0 eqefir rt={$rtv/(1-0.24138)} ce=1.4e-14
circbyline Cw_t1 t1 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xs20 z b0 n0 t2 vdd 0 efir_dbit np=2 nn=1 nha=1 nhb=1 r=73k
circbyline xs21 z b1 n1 t2 vdd 0 efir_dbit np=4 nn=3 nha=2 nhb=1 r=37.38k
circbyline xs22 z b2 n2 t2 vdd 0 efir_dbit np=7 nn=5 nha=4 nhb=3 r=18.39k
circbyline xs23 z b3 n3 t2 vdd 0 efir_dbit np=14 nn=10 nha=7 nhb=5 r=9.194k
circbyline xr_t2 0 vdd 0 vdd vdd 0 0 vdd 0 0 vdd @Z@ t2 vdd 0 replica
circbyline xq_t2 t2 vdd 0 eqefir rt={$rtv/(1-0.34484)} ce=1.4e-14
circbyline Cw_t2 t2 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xs30 z b0 n0 t3 vdd 0 efir_dbit np=1 nn=1 nha=1 nhb=1 r=104.5k
circbyline xs31 z b1 n1 t3 vdd 0 efir_dbit np=2 nn=2 nha=1 nhb=1 r=52.25k
circbyline xs32 z b2 n2 t3 vdd 0 efir_dbit np=5 nn=4 nha=2 nhb=2 r=26.48k
circbyline xs33 z b3 n3 t3 vdd 0 efir_dbit np=10 nn=7 nha=5 nhb=4 r=13.15k
circbyline xr_t3 0 vdd 0 vdd vdd 0 0 vdd 0 0 vdd @Z@ t3 vdd 0 replica
circbyline xq_t3 t3 vdd 0 eqefir rt={$rtv/(1-0.24138)} ce=1.4e-14
circbyline Cw_t3 t3 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xs40 z b0 n0 t4 vdd 0 efir_dbit np=1 nn=1 nha=1 nhb=1 r=151.3k
circbyline xs41 z b1 n1 t4 vdd 0 efir_dbit np=2 nn=1 nha=1 nhb=1 r=73k
circbyline xs42 z b2 n2 t4 vdd 0 efir_dbit np=4 nn=3 nha=2 nhb=1 r=37.38k
circbyline xs43 z b3 n3 t4 vdd 0 efir_dbit np=7 nn=5 nha=4 nhb=3 r=18.39k
circbyline xr_t4 0 vdd 0 vdd vdd 0 0 vdd 0 0 vdd @Z@ t4 vdd 0 replica
circbyline xq_t4 t4 vdd 0 eqefir rt={$rtv/(1-0.17242)} ce=1.4e-14
circbyline Cw_t4 t4 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline .end
tran 1p 10240p 0 100p
rusage time
linearize v(t1) v(t2) v(t3) v(t4)
wrdata th.txt v(t1) v(t2) v(t3) v(t4)
let hmax = 0
let echo_h1_fs_mv = 500*(v(t1)[9914] - v(t1)[10234])
echo "echo_h1_fs_mv = $&echo_h1_fs_mv"
let m0 = 500*(v(t1)[314] + v(t1)[634])
let mc = abs(500*(v(t1)[954] + v(t1)[1274]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t1)[1594] + v(t1)[1914]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t1)[2234] + v(t1)[2554]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t1)[2874] + v(t1)[3194]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t1)[3514] + v(t1)[3834]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t1)[4154] + v(t1)[4474]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t1)[4794] + v(t1)[5114]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t1)[5434] + v(t1)[5754]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t1)[6074] + v(t1)[6394]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t1)[6714] + v(t1)[7034]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t1)[7354] + v(t1)[7674]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t1)[7994] + v(t1)[8314]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t1)[8634] + v(t1)[8954]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t1)[9274] + v(t1)[9594]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t1)[9914] + v(t1)[10234]) - m0)
if mc gt hmax
let hmax = mc
end
let echo_h2_fs_mv = 500*(v(t2)[9914] - v(t2)[10234])
echo "echo_h2_fs_mv = $&echo_h2_fs_mv"
let m0 = 500*(v(t2)[314] + v(t2)[634])
let mc = abs(500*(v(t2)[954] + v(t2)[1274]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t2)[1594] + v(t2)[1914]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t2)[2234] + v(t2)[2554]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t2)[2874] + v(t2)[3194]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t2)[3514] + v(t2)[3834]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t2)[4154] + v(t2)[4474]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t2)[4794] + v(t2)[5114]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t2)[5434] + v(t2)[5754]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t2)[6074] + v(t2)[6394]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t2)[6714] + v(t2)[7034]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t2)[7354] + v(t2)[7674]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t2)[7994] + v(t2)[8314]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t2)[8634] + v(t2)[8954]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t2)[9274] + v(t2)[9594]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t2)[9914] + v(t2)[10234]) - m0)
if mc gt hmax
let hmax = mc
end
let echo_h3_fs_mv = 500*(v(t3)[9914] - v(t3)[10234])
echo "echo_h3_fs_mv = $&echo_h3_fs_mv"
let m0 = 500*(v(t3)[314] + v(t3)[634])
let mc = abs(500*(v(t3)[954] + v(t3)[1274]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t3)[1594] + v(t3)[1914]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t3)[2234] + v(t3)[2554]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t3)[2874] + v(t3)[3194]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t3)[3514] + v(t3)[3834]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t3)[4154] + v(t3)[4474]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t3)[4794] + v(t3)[5114]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t3)[5434] + v(t3)[5754]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t3)[6074] + v(t3)[6394]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t3)[6714] + v(t3)[7034]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t3)[7354] + v(t3)[7674]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t3)[7994] + v(t3)[8314]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t3)[8634] + v(t3)[8954]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t3)[9274] + v(t3)[9594]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t3)[9914] + v(t3)[10234]) - m0)
if mc gt hmax
let hmax = mc
end
let echo_h4_fs_mv = 500*(v(t4)[9914] - v(t4)[10234])
echo "echo_h4_fs_mv = $&echo_h4_fs_mv"
let m0 = 500*(v(t4)[314] + v(t4)[634])
let mc = abs(500*(v(t4)[954] + v(t4)[1274]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t4)[1594] + v(t4)[1914]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t4)[2234] + v(t4)[2554]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t4)[2874] + v(t4)[3194]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t4)[3514] + v(t4)[3834]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t4)[4154] + v(t4)[4474]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t4)[4794] + v(t4)[5114]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t4)[5434] + v(t4)[5754]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t4)[6074] + v(t4)[6394]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t4)[6714] + v(t4)[7034]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t4)[7354] + v(t4)[7674]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t4)[7994] + v(t4)[8314]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t4)[8634] + v(t4)[8954]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t4)[9274] + v(t4)[9594]) - m0)
if mc gt hmax
let hmax = mc
end
let mc = abs(500*(v(t4)[9914] + v(t4)[10234]) - m0)
if mc gt hmax
let hmax = mc
end
let echo_h_mid_shift_mv = hmax
echo "echo_h_mid_shift_mv = $&echo_h_mid_shift_mv"
* ==== line: own rising step from own 0 held, falling step from own 1 held ====
circbyline * echo: the line's own steps
circbyline .include @HEADER@
circbyline .include @NETLIST@
circbyline .include @ROOT@/cells/rx/efir.sp
circbyline .include @ROOT@/bench/channel.sp
circbyline .param wlx=@WLX@
circbyline Vdd vdd 0 {vdd}
circbyline Vvm vm 0 {vdd/2}
circbyline Vidle idle 0 0
circbyline Vck8 ck8 0 pulse(0 {vdd} 0 10p 10p 52.5p 125p)
circbyline Vck8b ck8b 0 pulse({vdd} 0 0 10p 10p 52.5p 125p)
circbyline Bpace0 pace0 0 V = (0.5*(tanh((time-118.0e-12)/3e-12)-tanh((time-360.0e-12)/3e-12)))*sin(0.6667e12*time+0.00000)
circbyline Cpace0 pace0 0 1p
circbyline Bpace1 pace1 0 V = (0.5*(tanh((time-118.0e-12)/3e-12)-tanh((time-360.0e-12)/3e-12)))*sin(0.6667e12*time+0.78540)
circbyline Cpace1 pace1 0 1p
circbyline Bpace2 pace2 0 V = (0.5*(tanh((time-118.0e-12)/3e-12)-tanh((time-360.0e-12)/3e-12)))*sin(0.6667e12*time+1.57080)
circbyline Cpace2 pace2 0 1p
circbyline Bpace3 pace3 0 V = (0.5*(tanh((time-118.0e-12)/3e-12)-tanh((time-360.0e-12)/3e-12)))*sin(0.6667e12*time+2.35619)
circbyline Cpace3 pace3 0 1p
circbyline Vpa pa 0 PWL(0.00p {0*vdd} 72.50p {0*vdd} 82.50p {1*vdd})
circbyline Vpb pb 0 PWL(0.00p {0*vdd} 135.00p {0*vdd} 145.00p {1*vdd})
circbyline Vqa qa 0 PWL(0.00p {1*vdd} -52.50p {0*vdd} -42.50p {1*vdd} 72.50p {1*vdd} 82.50p {0*vdd})
circbyline Vqb qb 0 PWL(0.00p {1*vdd} 10.00p {0*vdd} 20.00p {1*vdd} 135.00p {1*vdd} 145.00p {0*vdd})
circbyline Vsel sel 0 0
circbyline Bfa fa 0 V = v(sel)*v(qa) + (1 - v(sel))*v(pa)
circbyline Bfb fb 0 V = v(sel)*v(qb) + (1 - v(sel))*v(pb)
circbyline xmo fa fb ck8 ck8b dout vdd 0 mux2
circbyline Nfap fan fa vdd vdd pmos_lvt nfin=2 l=20n
circbyline Nfan fan fa 0 0 nmos_lvt nfin=2 l=20n
circbyline Nfbp fbn fb vdd vdd pmos_lvt nfin=2 l=20n
circbyline Nfbn fbn fb 0 0 nmos_lvt nfin=2 l=20n
circbyline xmob fan fbn ck8 ck8b doutb vdd 0 mux2
circbyline Cwfan fan 0 {0.15f*cscale}
circbyline Cwfbn fbn 0 {0.15f*cscale}
circbyline Cwdo dout 0 {1f*cscale}
circbyline Cwdob doutb 0 {1f*cscale}
circbyline xpd dout doutb idle pu pd vdd 0 predrv
circbyline Cpu pu 0 {1f*cscale}
circbyline Cpd pd 0 {1f*cscale}
circbyline xpr dout doutb idle rpu rpd vdd 0 predrv
circbyline Crpu rpu 0 {1f*cscale}
circbyline Crpd rpd 0 {1f*cscale}
circbyline xdrv pu pd @Z@ line vdd 0 drv
circbyline Cwl line 0 {(15f + 2*5f*(wlx - 1))*cscale}
circbyline xpad dpad line 0 pad
circbyline xch dpad fpad channel
circbyline Rfar fpad vm 50
circbyline Cfar fpad 0 150f
circbyline .end
tran 1p 1650.0p 0 4p
rusage time
let echo_line_dc_lo_mv = 1000*v(line)[0]
echo "echo_line_dc_lo_mv = $&echo_line_dc_lo_mv"
linearize v(line)
wrdata line_r.txt v(line)
alter vsel dc = 1
tran 1p 1650.0p 0 4p
rusage time
let echo_line_dc_hi_mv = 1000*v(line)[0]
echo "echo_line_dc_hi_mv = $&echo_line_dc_hi_mv"
linearize v(line)
wrdata line_f.txt v(line)
* ==== copies: vref per ee code, the edge taps' responses ====
circbyline * echo: vref per ee code and the edge taps' responses
circbyline .include @HEADER@
circbyline .include @NETLIST@
circbyline .include @ROOT@/cells/rx/efir.sp
circbyline .option gminsteps=0 klu noopiter
circbyline .param wlx=@WLX@
circbyline Vdd vdd 0 {vdd}
circbyline Vidle idle 0 0
circbyline Vck8 ck8 0 pulse(0 {vdd} 0 10p 10p 52.5p 125p)
circbyline Vck8b ck8b 0 pulse({vdd} 0 0 10p 10p 52.5p 125p)
circbyline .subckt eqefir v vdd vss rt=1k ce=14f
circbyline Rd1 v vdd {2*rt}
circbyline Rd2 v vss {2*rt}
circbyline Re1 v ka {12p/(ce/2)*rscale}
circbyline Ce1 ka vdd {ce/2*cscale}
circbyline Re2 v kb {12p/(ce/2)*rscale}
circbyline Ce2 kb vss {ce/2*cscale}
circbyline .ends eqefir
circbyline Bpace0 pace0 0 V = (0.5*(tanh((time-120.0e-12)/3e-12)-tanh((time-242.5e-12)/3e-12))+0.5*(tanh((time-495.0e-12)/3e-12)-tanh((time-617.5e-12)/3e-12)))*sin(0.6667e12*time+0.00000)
circbyline Cpace0 pace0 0 1p
circbyline Bpace1 pace1 0 V = (0.5*(tanh((time-120.0e-12)/3e-12)-tanh((time-242.5e-12)/3e-12))+0.5*(tanh((time-495.0e-12)/3e-12)-tanh((time-617.5e-12)/3e-12)))*sin(0.6667e12*time+0.78540)
circbyline Cpace1 pace1 0 1p
circbyline Bpace2 pace2 0 V = (0.5*(tanh((time-120.0e-12)/3e-12)-tanh((time-242.5e-12)/3e-12))+0.5*(tanh((time-495.0e-12)/3e-12)-tanh((time-617.5e-12)/3e-12)))*sin(0.6667e12*time+1.57080)
circbyline Cpace2 pace2 0 1p
circbyline Bpace3 pace3 0 V = (0.5*(tanh((time-120.0e-12)/3e-12)-tanh((time-242.5e-12)/3e-12))+0.5*(tanh((time-495.0e-12)/3e-12)-tanh((time-617.5e-12)/3e-12)))*sin(0.6667e12*time+2.35619)
circbyline Cpace3 pace3 0 1p
circbyline Vfa fa 0 PWL(0.00p {0*vdd} 72.50p {0*vdd} 82.50p {1*vdd} 447.50p {1*vdd} 457.50p {0*vdd})
circbyline Vfb fb 0 PWL(0.00p {0*vdd} 135.00p {0*vdd} 145.00p {1*vdd} 510.00p {1*vdd} 520.00p {0*vdd})
circbyline xmo0 fa fb ck8 ck8b do0 vdd 0 mux2
circbyline Nfap0 fan0 fa vdd vdd pmos_lvt nfin=2 l=20n
circbyline Nfan0 fan0 fa 0 0 nmos_lvt nfin=2 l=20n
circbyline Nfbp0 fbn0 fb vdd vdd pmos_lvt nfin=2 l=20n
circbyline Nfbn0 fbn0 fb 0 0 nmos_lvt nfin=2 l=20n
circbyline xmob0 fan0 fbn0 ck8 ck8b dob0 vdd 0 mux2
circbyline Cwfan0 fan0 0 {0.15f*cscale}
circbyline Cwfbn0 fbn0 0 {0.15f*cscale}
circbyline Cwdo0 do0 0 {1f*cscale}
circbyline Cwdob0 dob0 0 {1f*cscale}
circbyline xpr0 do0 dob0 idle rpu0 rpd0 vdd 0 predrv
circbyline Crpu0 rpu0 0 {1f*cscale}
circbyline Crpd0 rpd0 0 {1f*cscale}
circbyline xr_vr0 rpu0 rpd0 0 vdd vdd 0 0 vdd 0 0 0 @Z@ vr0 vdd 0 replica
circbyline xq0 vr0 vdd 0 eqefir rt=$rtv ce=1.4e-14
circbyline Cw0 vr0 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xpr1 do0 dob0 idle rpu1 rpd1 vdd 0 predrv
circbyline Crpu1 rpu1 0 {1f*cscale}
circbyline Crpd1 rpd1 0 {1f*cscale}
circbyline xr_vr1 rpu1 rpd1 0 vdd vdd 0 0 vdd vdd 0 0 @Z@ vr1 vdd 0 replica
circbyline xq1 vr1 vdd 0 eqefir rt=$rtv ce=1.4e-14
circbyline Cw1 vr1 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xmo1 fa fb ck8 ck8b do1 vdd 0 mux2
circbyline Nfap1 fan1 fa vdd vdd pmos_lvt nfin=2 l=20n
circbyline Nfan1 fan1 fa 0 0 nmos_lvt nfin=2 l=20n
circbyline Nfbp1 fbn1 fb vdd vdd pmos_lvt nfin=2 l=20n
circbyline Nfbn1 fbn1 fb 0 0 nmos_lvt nfin=2 l=20n
circbyline xmob1 fan1 fbn1 ck8 ck8b dob1 vdd 0 mux2
circbyline Cwfan1 fan1 0 {0.15f*cscale}
circbyline Cwfbn1 fbn1 0 {0.15f*cscale}
circbyline Cwdo1 do1 0 {1f*cscale}
circbyline Cwdob1 dob1 0 {1f*cscale}
circbyline xpr2 do1 dob1 idle rpu2 rpd2 vdd 0 predrv
circbyline Crpu2 rpu2 0 {1f*cscale}
circbyline Crpd2 rpd2 0 {1f*cscale}
circbyline xr_vr2 rpu2 rpd2 0 vdd vdd 0 0 vdd 0 vdd 0 @Z@ vr2 vdd 0 replica
circbyline xq2 vr2 vdd 0 eqefir rt=$rtv ce=1.4e-14
circbyline Cw2 vr2 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xpr3 do1 dob1 idle rpu3 rpd3 vdd 0 predrv
circbyline Crpu3 rpu3 0 {1f*cscale}
circbyline Crpd3 rpd3 0 {1f*cscale}
circbyline xr_vr3 rpu3 rpd3 0 vdd vdd 0 0 vdd vdd vdd 0 @Z@ vr3 vdd 0 replica
circbyline xq3 vr3 vdd 0 eqefir rt=$rtv ce=1.4e-14
circbyline Cw3 vr3 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xmo2 fa fb ck8 ck8b do2 vdd 0 mux2
circbyline Nfap2 fan2 fa vdd vdd pmos_lvt nfin=2 l=20n
circbyline Nfan2 fan2 fa 0 0 nmos_lvt nfin=2 l=20n
circbyline Nfbp2 fbn2 fb vdd vdd pmos_lvt nfin=2 l=20n
circbyline Nfbn2 fbn2 fb 0 0 nmos_lvt nfin=2 l=20n
circbyline xmob2 fan2 fbn2 ck8 ck8b dob2 vdd 0 mux2
circbyline Cwfan2 fan2 0 {0.15f*cscale}
circbyline Cwfbn2 fbn2 0 {0.15f*cscale}
circbyline Cwdo2 do2 0 {1f*cscale}
circbyline Cwdob2 dob2 0 {1f*cscale}
circbyline xpr4 do2 dob2 idle rpu4 rpd4 vdd 0 predrv
circbyline Crpu4 rpu4 0 {1f*cscale}
circbyline Crpd4 rpd4 0 {1f*cscale}
circbyline xr_vr4 rpu4 rpd4 0 vdd vdd 0 0 vdd 0 0 vdd @Z@ vr4 vdd 0 replica
circbyline xq4 vr4 vdd 0 eqefir rt=$rtv ce=1.4e-14
circbyline Cw4 vr4 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xpr5 do2 dob2 idle rpu5 rpd5 vdd 0 predrv
circbyline Crpu5 rpu5 0 {1f*cscale}
circbyline Crpd5 rpd5 0 {1f*cscale}
circbyline xr_vr5 rpu5 rpd5 0 vdd vdd 0 0 vdd vdd 0 vdd @Z@ vr5 vdd 0 replica
circbyline xq5 vr5 vdd 0 eqefir rt=$rtv ce=1.4e-14
circbyline Cw5 vr5 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xmo3 fa fb ck8 ck8b do3 vdd 0 mux2
circbyline Nfap3 fan3 fa vdd vdd pmos_lvt nfin=2 l=20n
circbyline Nfan3 fan3 fa 0 0 nmos_lvt nfin=2 l=20n
circbyline Nfbp3 fbn3 fb vdd vdd pmos_lvt nfin=2 l=20n
circbyline Nfbn3 fbn3 fb 0 0 nmos_lvt nfin=2 l=20n
circbyline xmob3 fan3 fbn3 ck8 ck8b dob3 vdd 0 mux2
circbyline Cwfan3 fan3 0 {0.15f*cscale}
circbyline Cwfbn3 fbn3 0 {0.15f*cscale}
circbyline Cwdo3 do3 0 {1f*cscale}
circbyline Cwdob3 dob3 0 {1f*cscale}
circbyline xpr6 do3 dob3 idle rpu6 rpd6 vdd 0 predrv
circbyline Crpu6 rpu6 0 {1f*cscale}
circbyline Crpd6 rpd6 0 {1f*cscale}
circbyline xr_vr6 rpu6 rpd6 0 vdd vdd 0 0 vdd 0 vdd vdd @Z@ vr6 vdd 0 replica
circbyline xq6 vr6 vdd 0 eqefir rt=$rtv ce=1.4e-14
circbyline Cw6 vr6 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xpr7 do3 dob3 idle rpu7 rpd7 vdd 0 predrv
circbyline Crpu7 rpu7 0 {1f*cscale}
circbyline Crpd7 rpd7 0 {1f*cscale}
circbyline xr_vr7 rpu7 rpd7 0 vdd vdd 0 0 vdd vdd vdd vdd @Z@ vr7 vdd 0 replica
circbyline xq7 vr7 vdd 0 eqefir rt=$rtv ce=1.4e-14
circbyline Cw7 vr7 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline Vta0 ta0 0 PWL(0.00p {1*vdd} 72.50p {1*vdd} 82.50p {0*vdd} 447.50p {0*vdd} 457.50p {1*vdd})
circbyline Vtb0 tb0 0 PWL(0.00p {1*vdd} 135.00p {1*vdd} 145.00p {0*vdd} 510.00p {0*vdd} 520.00p {1*vdd})
circbyline Vta1 ta1 0 PWL(0.00p {1*vdd} 197.50p {1*vdd} 207.50p {0*vdd} 572.50p {0*vdd} 582.50p {1*vdd})
circbyline Vtb1 tb1 0 PWL(0.00p {1*vdd} 135.00p {1*vdd} 145.00p {0*vdd} 510.00p {0*vdd} 520.00p {1*vdd})
circbyline xm_vg2b0 ta0 tb0 ck8 ck8b z_vg2b0 vdd 0 mux2
circbyline Cwz_vg2b0 z_vg2b0 0 {0.15f*cscale}
circbyline xb_vg2b0 z_vg2b0 vdd 0 vg2b0 vdd 0 efir_ebit np=3 nn=2 nha=1 nhb=1 r=8.95k c=0.857f
circbyline Ndp_vg2b0 dl_vg2b0 z_vg2b0 vdd vdd pmos_lvt nfin=30 l=20n
circbyline Ndn_vg2b0 dl_vg2b0 z_vg2b0 0 0 nmos_lvt nfin=24 l=20n
circbyline Cwd_vg2b0 dl_vg2b0 0 {0.15f*cscale}
circbyline xr_vg2b0 0 0 0 vdd vdd 0 0 vdd 0 0 vdd @Z@ vg2b0 vdd 0 replica
circbyline xq_vg2b0 vg2b0 vdd 0 eqefir rt=$rtv ce=1.229e-14
circbyline Cw_vg2b0 vg2b0 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xm_vg2b1 ta0 tb0 ck8 ck8b z_vg2b1 vdd 0 mux2
circbyline Cwz_vg2b1 z_vg2b1 0 {0.15f*cscale}
circbyline xb_vg2b1 z_vg2b1 vdd 0 vg2b1 vdd 0 efir_ebit np=5 nn=4 nha=3 nhb=2 r=4.235k c=1.714f
circbyline Ndp_vg2b1 dl_vg2b1 z_vg2b1 vdd vdd pmos_lvt nfin=26 l=20n
circbyline Ndn_vg2b1 dl_vg2b1 z_vg2b1 0 0 nmos_lvt nfin=20 l=20n
circbyline Cwd_vg2b1 dl_vg2b1 0 {0.15f*cscale}
circbyline xr_vg2b1 0 0 0 vdd vdd 0 0 vdd 0 0 vdd @Z@ vg2b1 vdd 0 replica
circbyline xq_vg2b1 vg2b1 vdd 0 eqefir rt=$rtv ce=1.057e-14
circbyline Cw_vg2b1 vg2b1 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xm_vg2b2 ta0 tb0 ck8 ck8b z_vg2b2 vdd 0 mux2
circbyline Cwz_vg2b2 z_vg2b2 0 {0.15f*cscale}
circbyline xb_vg2b2 z_vg2b2 vdd 0 vg2b2 vdd 0 efir_ebit np=10 nn=8 nha=5 nhb=4 r=2.118k c=3.43f
circbyline Ndp_vg2b2 dl_vg2b2 z_vg2b2 vdd vdd pmos_lvt nfin=16 l=20n
circbyline Ndn_vg2b2 dl_vg2b2 z_vg2b2 0 0 nmos_lvt nfin=12 l=20n
circbyline Cwd_vg2b2 dl_vg2b2 0 {0.15f*cscale}
circbyline xr_vg2b2 0 0 0 vdd vdd 0 0 vdd 0 0 vdd @Z@ vg2b2 vdd 0 replica
circbyline xq_vg2b2 vg2b2 vdd 0 eqefir rt=$rtv ce=7.14e-15
circbyline Cw_vg2b2 vg2b2 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xm_vg3b0 ta1 tb1 ck8 ck8b z_vg3b0 vdd 0 mux2
circbyline Cwz_vg3b0 z_vg3b0 0 {0.15f*cscale}
circbyline xb_vg3b0 z_vg3b0 vdd 0 vg3b0 vdd 0 efir_ebit np=1 nn=1 nha=1 nhb=1 r=71.5k c=0.143f
circbyline Ndp_vg3b0 dl_vg3b0 z_vg3b0 vdd vdd pmos_lvt nfin=6 l=20n
circbyline Ndn_vg3b0 dl_vg3b0 z_vg3b0 0 0 nmos_lvt nfin=4 l=20n
circbyline Cwd_vg3b0 dl_vg3b0 0 {0.15f*cscale}
circbyline xr_vg3b0 0 0 0 vdd vdd 0 0 vdd 0 0 vdd @Z@ vg3b0 vdd 0 replica
circbyline xq_vg3b0 vg3b0 vdd 0 eqefir rt=$rtv ce=1.371e-14
circbyline Cw_vg3b0 vg3b0 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xm_vg3b1 ta1 tb1 ck8 ck8b z_vg3b1 vdd 0 mux2
circbyline Cwz_vg3b1 z_vg3b1 0 {0.15f*cscale}
circbyline xb_vg3b1 z_vg3b1 vdd 0 vg3b1 vdd 0 efir_ebit np=1 nn=1 nha=1 nhb=1 r=29.5k c=0.286f
circbyline Ndp_vg3b1 dl_vg3b1 z_vg3b1 vdd vdd pmos_lvt nfin=6 l=20n
circbyline Ndn_vg3b1 dl_vg3b1 z_vg3b1 0 0 nmos_lvt nfin=4 l=20n
circbyline Cwd_vg3b1 dl_vg3b1 0 {0.15f*cscale}
circbyline xr_vg3b1 0 0 0 vdd vdd 0 0 vdd 0 0 vdd @Z@ vg3b1 vdd 0 replica
circbyline xq_vg3b1 vg3b1 vdd 0 eqefir rt=$rtv ce=1.343e-14
circbyline Cw_vg3b1 vg3b1 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xm_vg3b2 ta1 tb1 ck8 ck8b z_vg3b2 vdd 0 mux2
circbyline Cwz_vg3b2 z_vg3b2 0 {0.15f*cscale}
circbyline xb_vg3b2 z_vg3b2 vdd 0 vg3b2 vdd 0 efir_ebit np=2 nn=1 nha=1 nhb=1 r=12.1k c=0.571f
circbyline Ndp_vg3b2 dl_vg3b2 z_vg3b2 vdd vdd pmos_lvt nfin=4 l=20n
circbyline Ndn_vg3b2 dl_vg3b2 z_vg3b2 0 0 nmos_lvt nfin=4 l=20n
circbyline Cwd_vg3b2 dl_vg3b2 0 {0.15f*cscale}
circbyline xr_vg3b2 0 0 0 vdd vdd 0 0 vdd 0 0 vdd @Z@ vg3b2 vdd 0 replica
circbyline xq_vg3b2 vg3b2 vdd 0 eqefir rt=$rtv ce=1.286e-14
circbyline Cw_vg3b2 vg3b2 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline .end
tran 1p 848.8p 0 4p
rusage time
linearize v(vr0) v(vr1) v(vr2) v(vr3) v(vr4) v(vr5) v(vr6) v(vr7) v(vg2b0) v(vg2b1) v(vg2b2) v(vg3b0) v(vg3b1) v(vg3b2)
wrdata cp.txt v(vr0) v(vr1) v(vr2) v(vr3) v(vr4) v(vr5) v(vr6) v(vr7) v(vg2b0) v(vg2b1) v(vg2b2) v(vg3b0) v(vg3b1) v(vg3b2)
* ==== copies: the data taps' responses ====
circbyline * echo: the data taps' responses
circbyline .include @HEADER@
circbyline .include @NETLIST@
circbyline .include @ROOT@/cells/rx/efir.sp
circbyline .option gminsteps=0 klu noopiter
circbyline .param wlx=@WLX@
circbyline Vdd vdd 0 {vdd}
circbyline Vidle idle 0 0
circbyline Vck8 ck8 0 pulse(0 {vdd} 0 10p 10p 52.5p 125p)
circbyline Vck8b ck8b 0 pulse({vdd} 0 0 10p 10p 52.5p 125p)
circbyline .subckt eqefir v vdd vss rt=1k ce=14f
circbyline Rd1 v vdd {2*rt}
circbyline Rd2 v vss {2*rt}
circbyline Re1 v ka {12p/(ce/2)*rscale}
circbyline Ce1 ka vdd {ce/2*cscale}
circbyline Re2 v kb {12p/(ce/2)*rscale}
circbyline Ce2 kb vss {ce/2*cscale}
circbyline .ends eqefir
circbyline Bpace0 pace0 0 V = (0.5*(tanh((time-120.0e-12)/3e-12)-tanh((time-242.5e-12)/3e-12)))*sin(0.6667e12*time+0.00000)
circbyline Cpace0 pace0 0 1p
circbyline Bpace1 pace1 0 V = (0.5*(tanh((time-120.0e-12)/3e-12)-tanh((time-242.5e-12)/3e-12)))*sin(0.6667e12*time+0.78540)
circbyline Cpace1 pace1 0 1p
circbyline Bpace2 pace2 0 V = (0.5*(tanh((time-120.0e-12)/3e-12)-tanh((time-242.5e-12)/3e-12)))*sin(0.6667e12*time+1.57080)
circbyline Cpace2 pace2 0 1p
circbyline Bpace3 pace3 0 V = (0.5*(tanh((time-120.0e-12)/3e-12)-tanh((time-242.5e-12)/3e-12)))*sin(0.6667e12*time+2.35619)
circbyline Cpace3 pace3 0 1p
circbyline Vta0 ta0 0 PWL(0.00p {1*vdd} 72.50p {1*vdd} 82.50p {0*vdd} 447.50p {0*vdd} 457.50p {1*vdd})
circbyline Vtb0 tb0 0 PWL(0.00p {1*vdd} 135.00p {1*vdd} 145.00p {0*vdd} 510.00p {0*vdd} 520.00p {1*vdd})
circbyline Vta1 ta1 0 PWL(0.00p {1*vdd} 197.50p {1*vdd} 207.50p {0*vdd} 572.50p {0*vdd} 582.50p {1*vdd})
circbyline Vtb1 tb1 0 PWL(0.00p {1*vdd} 135.00p {1*vdd} 145.00p {0*vdd} 510.00p {0*vdd} 520.00p {1*vdd})
circbyline xm_vh13 ta1 tb1 ck8 ck8b z_vh13 vdd 0 mux2
circbyline Cwz_vh13 z_vh13 0 {0.15f*cscale}
circbyline xb_vh130 z_vh13 vdd 0 vh13 vdd 0 efir_dbit np=1 nn=1 nha=1 nhb=1 r=104.5k
circbyline xb_vh131 z_vh13 vdd 0 vh13 vdd 0 efir_dbit np=2 nn=2 nha=1 nhb=1 r=52.25k
circbyline xb_vh132 z_vh13 vdd 0 vh13 vdd 0 efir_dbit np=5 nn=4 nha=2 nhb=2 r=26.48k
circbyline xb_vh133 z_vh13 vdd 0 vh13 vdd 0 efir_dbit np=10 nn=7 nha=5 nhb=4 r=13.15k
circbyline xr_vh13 0 0 0 vdd vdd 0 0 vdd 0 0 vdd @Z@ vh13 vdd 0 replica
circbyline xq_vh13 vh13 vdd 0 eqefir rt={$rtv/(1-0.24138)} ce=1.4e-14
circbyline Cw_vh13 vh13 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xm_vh2 ta0 tb0 ck8 ck8b z_vh2 vdd 0 mux2
circbyline Cwz_vh2 z_vh2 0 {0.15f*cscale}
circbyline xb_vh20 z_vh2 vdd 0 vh2 vdd 0 efir_dbit np=2 nn=1 nha=1 nhb=1 r=73k
circbyline xb_vh21 z_vh2 vdd 0 vh2 vdd 0 efir_dbit np=4 nn=3 nha=2 nhb=1 r=37.38k
circbyline xb_vh22 z_vh2 vdd 0 vh2 vdd 0 efir_dbit np=7 nn=5 nha=4 nhb=3 r=18.39k
circbyline xb_vh23 z_vh2 vdd 0 vh2 vdd 0 efir_dbit np=14 nn=10 nha=7 nhb=5 r=9.194k
circbyline xr_vh2 0 0 0 vdd vdd 0 0 vdd 0 0 vdd @Z@ vh2 vdd 0 replica
circbyline xq_vh2 vh2 vdd 0 eqefir rt={$rtv/(1-0.34484)} ce=1.4e-14
circbyline Cw_vh2 vh2 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline xm_vh4 ta0 tb0 ck8 ck8b z_vh4 vdd 0 mux2
circbyline Cwz_vh4 z_vh4 0 {0.15f*cscale}
circbyline xb_vh40 z_vh4 vdd 0 vh4 vdd 0 efir_dbit np=1 nn=1 nha=1 nhb=1 r=151.3k
circbyline xb_vh41 z_vh4 vdd 0 vh4 vdd 0 efir_dbit np=2 nn=1 nha=1 nhb=1 r=73k
circbyline xb_vh42 z_vh4 vdd 0 vh4 vdd 0 efir_dbit np=4 nn=3 nha=2 nhb=1 r=37.38k
circbyline xb_vh43 z_vh4 vdd 0 vh4 vdd 0 efir_dbit np=7 nn=5 nha=4 nhb=3 r=18.39k
circbyline xr_vh4 0 0 0 vdd vdd 0 0 vdd 0 0 vdd @Z@ vh4 vdd 0 replica
circbyline xq_vh4 vh4 vdd 0 eqefir rt={$rtv/(1-0.17242)} ce=1.4e-14
circbyline Cw_vh4 vh4 0 {(19f + 3*5f*(wlx - 1))*cscale}
circbyline .end
tran 1p 569.5p 0 4p
rusage time
linearize v(vh13) v(vh2) v(vh4)
wrdata cph.txt v(vh13) v(vh2) v(vh4)
* ==== lags: the whole efir ====
circbyline * echo: the whole efir, lags and power
circbyline .include @HEADER@
circbyline .include @NETLIST@
circbyline .include @ROOT@/cells/rx/efir.sp
circbyline .option gminsteps=0 klu noopiter
circbyline .param wlx=@WLX@
circbyline Vdd vdd 0 {vdd}
circbyline Vdde vdde 0 {vdd}
circbyline Vck8 ck8 0 pulse(0 {vdd} 0 10p 10p 52.5p 125p)
circbyline Vck8b ck8b 0 pulse({vdd} 0 0 10p 10p 52.5p 125p)
circbyline Vfa fa 0 PWL(0.00p {0*vdd} 72.50p {0*vdd} 82.50p {1*vdd} 197.50p {1*vdd} 207.50p {0*vdd} 447.50p {0*vdd} 457.50p {1*vdd} 947.50p {1*vdd} 957.50p {0*vdd})
circbyline Vfb fb 0 PWL(0.00p {0*vdd} 135.00p {0*vdd} 145.00p {1*vdd} 385.00p {1*vdd} 395.00p {0*vdd} 510.00p {0*vdd} 520.00p {1*vdd} 635.00p {1*vdd} 645.00p {0*vdd} 885.00p {0*vdd} 895.00p {1*vdd} 1010.00p {1*vdd} 1020.00p {0*vdd})
circbyline xe fa fb ck8 ck8b vdd 0 vdd 0 0 vdd 0 0 vdd vdd vdd vdd 0 vdd 0 vdd vdd 0 0 vdd vdd vdd 0 0 vdd 0 vdd vdd vref vdde 0 efir
circbyline Vown own 0 PWL(0.00p {0*vdd} 147.50p {0*vdd} 172.50p {1*vdd} 272.50p {1*vdd} 297.50p {0*vdd} 335.00p {0*vdd} 360.00p {1*vdd} 397.50p {1*vdd} 422.50p {0*vdd} 522.50p {0*vdd} 547.50p {1*vdd} 710.00p {1*vdd} 735.00p {0*vdd} 772.50p {0*vdd} 797.50p {1*vdd} 835.00p {1*vdd} 860.00p {0*vdd} 897.50p {0*vdd} 922.50p {1*vdd} 1022.50p {1*vdd} 1047.50p {0*vdd})
circbyline Rrs own vref {200*rscale}
circbyline Rr1 vref rl {238*rscale}
circbyline Rr2 rl vm {165*rscale}
circbyline Cr2 rl vm {318f*cscale}
circbyline Vvm vm 0 {vdd/2}
circbyline Cwv vref 0 {(45f + 3*5f*(wlx - 1))*cscale}
circbyline .ic v(xe.xla1.x)={vdd} v(xe.xlb1.x)={vdd} v(xe.xla2.x)={vdd} v(xe.xlb2.x)={vdd} v(xe.xla3.x)={vdd} v(xe.xlb3.x)={vdd} v(xe.xla4.x)={vdd} v(xe.xlb4.x)={vdd}
circbyline .end
tran 1p 1265.0p 0 3p
rusage time
meas tran ie avg i(vdde) from=130.0p to=1192.5p
let echo_efir_power_uw = -ie*$vdv*1e6
echo "echo_efir_power_uw = $&echo_efir_power_uw"
linearize v(xe.z1) v(xe.z2) v(xe.z3) v(xe.z4) v(xe.zg2) v(xe.zg3)
let dtl = time[1] - time[0]
let vh = $vdv/2
let nbad = 0
let nchk = 0
let zz = v(xe.z1)[floor(175.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(237.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(300.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(362.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(425.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(487.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(550.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(612.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(675.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(737.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(800.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(862.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(925.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(987.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(1050.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(1112.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(1175.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z1)[floor(1237.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let echo_lag1_ok = (nbad eq 0) and (nchk gt 10)
echo "echo_lag1_ok = $&echo_lag1_ok"
echo "echo_lag1_bad = $&nbad"
let nbad = 0
let nchk = 0
let zz = v(xe.z2)[floor(175.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(237.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(300.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(362.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(425.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(487.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(550.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(612.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(675.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(737.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(800.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(862.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(925.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(987.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(1050.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(1112.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(1175.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z2)[floor(1237.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(175.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(237.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(300.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(362.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(425.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(487.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(550.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(612.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(675.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(737.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(800.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(862.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(925.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(987.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(1050.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(1112.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(1175.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg2)[floor(1237.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let echo_lag2_ok = (nbad eq 0) and (nchk gt 10)
echo "echo_lag2_ok = $&echo_lag2_ok"
echo "echo_lag2_bad = $&nbad"
let nbad = 0
let nchk = 0
let zz = v(xe.z3)[floor(175.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(237.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(300.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(362.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(425.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(487.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(550.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(612.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(675.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(737.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(800.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(862.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(925.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(987.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(1050.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(1112.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(1175.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z3)[floor(1237.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(175.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(237.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(300.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(362.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(425.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(487.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(550.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(612.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(675.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(737.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(800.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(862.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(925.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(987.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(1050.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(1112.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(1175.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.zg3)[floor(1237.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let echo_lag3_ok = (nbad eq 0) and (nchk gt 10)
echo "echo_lag3_ok = $&echo_lag3_ok"
echo "echo_lag3_bad = $&nbad"
let nbad = 0
let nchk = 0
let zz = v(xe.z4)[floor(175.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(237.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(300.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(362.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(425.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(487.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(550.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(612.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(675.0e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(737.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(800.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(862.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(925.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(987.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(1050.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(1112.5e-12/dtl)] gt vh
if zz ne 0
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(1175.0e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let zz = v(xe.z4)[floor(1237.5e-12/dtl)] gt vh
if zz ne 1
let nbad = nbad + 1
end
let nchk = nchk + 1
let echo_lag4_ok = (nbad eq 0) and (nchk gt 10)
echo "echo_lag4_ok = $&echo_lag4_ok"
echo "echo_lag4_bad = $&nbad"
echo KD_DONE
.endc
.end
