.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 pll pllb ck2tx idle fwden
+ ec0 ec1 ec2 ec3 ec4 ec5 ee0 ee1 ee2
+ h1_0 h1_1 h1_2 h1_3 h1_4 h2_0 h2_1 h2_2 h2_3 h2_4 h3_0 h3_1 h3_2 h3_3 h3_4
+ h4_0 h4_1 h4_2 h4_3 h4_4 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3
+ atl0 atl1 atl2 atl3 atl4 atl5 ath0 ath1 ath2 ath3 ath4 ath5
+ btl0 btl1 btl2 btl3 btl4 btl5 bth0 bth1 bth2 bth3 bth4 bth5 cal
+ c0 c1 c2 c3 c4 c5 z0 z1 z2 z3 zb0 zb1 zb2 zb3
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 ck2rx
+ dpad ckopad ckipad vdd vss
* each slicer's threshold mismatch, one parameter a transistor (0: nominal devices; the
* bench sets the lane's stated seed, bench/blocks/slicer.py lane_mismatch)
+ sa0_dv_cbn=0 sa0_dv_cbp=0 sa0_dv_spn=0 sa0_dv_spp=0 sa0_dv_snn=0 sa0_dv_snp=0
+ sa0_dv_scn=0 sa0_dv_scp=0 sa0_dv_sdn=0 sa0_dv_sdp=0 sa0_dv_ckbn=0 sa0_dv_ckbp=0
+ sa0_dv_kbn=0 sa0_dv_kbp=0 sa0_dv_ptl=0 sa0_dv_pip=0 sa0_dv_pin=0 sa0_dv_rdp=0
+ sa0_dv_rdn=0 sa0_dv_ntl=0 sa0_dv_nip=0 sa0_dv_nin=0 sa0_dv_tdl=0 sa0_dv_dp=0
+ sa0_dv_dn=0 sa0_dv_lna=0 sa0_dv_lnb=0 sa0_dv_lpa=0 sa0_dv_lpb=0 sa0_dv_rsoa=0
+ sa0_dv_rsob=0 sa0_dv_rsxp=0 sa0_dv_rsxn=0 sa0_dv_bfna=0 sa0_dv_bfpa=0 sa0_dv_bfnb=0
+ sa0_dv_bfpb=0 sa0_dv_sn1qb=0 sa0_dv_sn2qb=0 sa0_dv_sp1qb=0 sa0_dv_sp2qb=0 sa0_dv_sn1q=0
+ sa0_dv_sn2q=0 sa0_dv_sp1q=0 sa0_dv_sp2q=0 sa0_dv_hi5n=0 sa0_dv_hi5p=0 sa0_dv_hc0=0
+ sa0_dv_hh0=0 sa0_dv_hd0=0 sa0_dv_hc1=0 sa0_dv_hh1=0 sa0_dv_hd1=0 sa0_dv_hc2=0
+ sa0_dv_hh2=0 sa0_dv_hd2=0 sa0_dv_hc3=0 sa0_dv_hh3=0 sa0_dv_hd3=0 sa0_dv_hc4=0
+ sa0_dv_hh4=0 sa0_dv_hd4=0 sa0_dv_hc5=0 sa0_dv_hh5=0 sa0_dv_hd5=0 sa0_dv_li5n=0
+ sa0_dv_li5p=0 sa0_dv_lc0=0 sa0_dv_lh0=0 sa0_dv_ld0=0 sa0_dv_lc1=0 sa0_dv_lh1=0
+ sa0_dv_ld1=0 sa0_dv_lc2=0 sa0_dv_lh2=0 sa0_dv_ld2=0 sa0_dv_lc3=0 sa0_dv_lh3=0
+ sa0_dv_ld3=0 sa0_dv_lc4=0 sa0_dv_lh4=0 sa0_dv_ld4=0 sa0_dv_lc5=0 sa0_dv_lh5=0
+ sa0_dv_ld5=0 sa1_dv_cbn=0 sa1_dv_cbp=0 sa1_dv_spn=0 sa1_dv_spp=0 sa1_dv_snn=0
+ sa1_dv_snp=0 sa1_dv_scn=0 sa1_dv_scp=0 sa1_dv_sdn=0 sa1_dv_sdp=0 sa1_dv_ckbn=0
+ sa1_dv_ckbp=0 sa1_dv_kbn=0 sa1_dv_kbp=0 sa1_dv_ptl=0 sa1_dv_pip=0 sa1_dv_pin=0
+ sa1_dv_rdp=0 sa1_dv_rdn=0 sa1_dv_ntl=0 sa1_dv_nip=0 sa1_dv_nin=0 sa1_dv_tdl=0
+ sa1_dv_dp=0 sa1_dv_dn=0 sa1_dv_lna=0 sa1_dv_lnb=0 sa1_dv_lpa=0 sa1_dv_lpb=0
+ sa1_dv_rsoa=0 sa1_dv_rsob=0 sa1_dv_rsxp=0 sa1_dv_rsxn=0 sa1_dv_bfna=0 sa1_dv_bfpa=0
+ sa1_dv_bfnb=0 sa1_dv_bfpb=0 sa1_dv_sn1qb=0 sa1_dv_sn2qb=0 sa1_dv_sp1qb=0 sa1_dv_sp2qb=0
+ sa1_dv_sn1q=0 sa1_dv_sn2q=0 sa1_dv_sp1q=0 sa1_dv_sp2q=0 sa1_dv_hi5n=0 sa1_dv_hi5p=0
+ sa1_dv_hc0=0 sa1_dv_hh0=0 sa1_dv_hd0=0 sa1_dv_hc1=0 sa1_dv_hh1=0 sa1_dv_hd1=0
+ sa1_dv_hc2=0 sa1_dv_hh2=0 sa1_dv_hd2=0 sa1_dv_hc3=0 sa1_dv_hh3=0 sa1_dv_hd3=0
+ sa1_dv_hc4=0 sa1_dv_hh4=0 sa1_dv_hd4=0 sa1_dv_hc5=0 sa1_dv_hh5=0 sa1_dv_hd5=0
+ sa1_dv_li5n=0 sa1_dv_li5p=0 sa1_dv_lc0=0 sa1_dv_lh0=0 sa1_dv_ld0=0 sa1_dv_lc1=0
+ sa1_dv_lh1=0 sa1_dv_ld1=0 sa1_dv_lc2=0 sa1_dv_lh2=0 sa1_dv_ld2=0 sa1_dv_lc3=0
+ sa1_dv_lh3=0 sa1_dv_ld3=0 sa1_dv_lc4=0 sa1_dv_lh4=0 sa1_dv_ld4=0 sa1_dv_lc5=0
+ sa1_dv_lh5=0 sa1_dv_ld5=0

* ---- transmit clock: the switch PLL's 8 GHz pair through ck8_buf to ser8, clk_tx and efir ----
xck8 pll pllb ck8 ck8b vdd vss ck8_buf

* ---- transmit ----
xser d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b dout doutb ck2tx fa fb vdd vss ser8
xpdrv dout doutb idle pu pd vdd vss predrv
xdrv pu pd z0 z1 z2 z3 zb0 zb1 zb2 zb3 line vdd vss drv
xpadd dpad line vss pad
* forwarded clock: copies of the data path's last stages (DR-9); while fwden (kd_top's
* fwd_clk_en_o, taken on ck2tx's fall) is low, the wire idles at mid-level
xclktx ck8 ck8b ck2tx fwden z0 z1 z2 z3 zb0 zb1 zb2 zb3 ckoline vdd vss clk_tx
xpadco ckopad ckoline vss pad

* ---- echo reference: a predrv copy on the same serial bits, and the replica ----
xpdrr dout doutb idle rpu rpd vdd vss predrv
xrep rpu rpd ec0 ec1 ec2 ec3 ec4 ec5 ee0 ee1 ee2 z0 z1 z2 z3 zb0 zb1 zb2 zb3 vref vdd vss replica
* echo FIR on ser8's two half-rate streams: own data 1 to 4 UI late into vref
xefir fa fb ck8 ck8b h1_0 h1_1 h1_2 h1_3 h1_4 h2_0 h2_1 h2_2 h2_3 h2_4
+ h3_0 h3_1 h3_2 h3_3 h3_4 h4_0 h4_1 h4_2 h4_3 h4_4 g2_0 g2_1 g2_2 g2_3
+ g3_0 g3_1 g3_2 g3_3 vref vdd vss efir

* ---- receive clock path ----
xpadci ckipad ckiline vss pad
xclkrx ckiline ckr vdd vss clk_rx
xdly ckr ckd c0 c1 c2 c3 c4 c5 vdd vss dly
xbuf ckd ck ckb vdd vss clk_buf
xdr4 ck ckb ck4 ck4b vdd vss div2
xdr2 ck4 ck4b ck2rx ck2rxb vdd vss div2

* ---- slicers and deserialiser ----
xsa0 line vref ck atl0 atl1 atl2 atl3 atl4 atl5 ath0 ath1 ath2 ath3 ath4 ath5 cal q0 q0b vdd vss slicer
+ dv_cbn={sa0_dv_cbn} dv_cbp={sa0_dv_cbp} dv_spn={sa0_dv_spn} dv_spp={sa0_dv_spp} dv_snn={sa0_dv_snn}
+ dv_snp={sa0_dv_snp} dv_scn={sa0_dv_scn} dv_scp={sa0_dv_scp} dv_sdn={sa0_dv_sdn} dv_sdp={sa0_dv_sdp}
+ dv_ckbn={sa0_dv_ckbn} dv_ckbp={sa0_dv_ckbp} dv_kbn={sa0_dv_kbn} dv_kbp={sa0_dv_kbp} dv_ptl={sa0_dv_ptl}
+ dv_pip={sa0_dv_pip} dv_pin={sa0_dv_pin} dv_rdp={sa0_dv_rdp} dv_rdn={sa0_dv_rdn} dv_ntl={sa0_dv_ntl}
+ dv_nip={sa0_dv_nip} dv_nin={sa0_dv_nin} dv_tdl={sa0_dv_tdl} dv_dp={sa0_dv_dp} dv_dn={sa0_dv_dn}
+ dv_lna={sa0_dv_lna} dv_lnb={sa0_dv_lnb} dv_lpa={sa0_dv_lpa} dv_lpb={sa0_dv_lpb} dv_rsoa={sa0_dv_rsoa}
+ dv_rsob={sa0_dv_rsob} dv_rsxp={sa0_dv_rsxp} dv_rsxn={sa0_dv_rsxn} dv_bfna={sa0_dv_bfna} dv_bfpa={sa0_dv_bfpa}
+ dv_bfnb={sa0_dv_bfnb} dv_bfpb={sa0_dv_bfpb} dv_sn1qb={sa0_dv_sn1qb} dv_sn2qb={sa0_dv_sn2qb} dv_sp1qb={sa0_dv_sp1qb}
+ dv_sp2qb={sa0_dv_sp2qb} dv_sn1q={sa0_dv_sn1q} dv_sn2q={sa0_dv_sn2q} dv_sp1q={sa0_dv_sp1q} dv_sp2q={sa0_dv_sp2q}
+ dv_hi5n={sa0_dv_hi5n} dv_hi5p={sa0_dv_hi5p} dv_hc0={sa0_dv_hc0} dv_hh0={sa0_dv_hh0} dv_hd0={sa0_dv_hd0}
+ dv_hc1={sa0_dv_hc1} dv_hh1={sa0_dv_hh1} dv_hd1={sa0_dv_hd1} dv_hc2={sa0_dv_hc2} dv_hh2={sa0_dv_hh2}
+ dv_hd2={sa0_dv_hd2} dv_hc3={sa0_dv_hc3} dv_hh3={sa0_dv_hh3} dv_hd3={sa0_dv_hd3} dv_hc4={sa0_dv_hc4}
+ dv_hh4={sa0_dv_hh4} dv_hd4={sa0_dv_hd4} dv_hc5={sa0_dv_hc5} dv_hh5={sa0_dv_hh5} dv_hd5={sa0_dv_hd5}
+ dv_li5n={sa0_dv_li5n} dv_li5p={sa0_dv_li5p} dv_lc0={sa0_dv_lc0} dv_lh0={sa0_dv_lh0} dv_ld0={sa0_dv_ld0}
+ dv_lc1={sa0_dv_lc1} dv_lh1={sa0_dv_lh1} dv_ld1={sa0_dv_ld1} dv_lc2={sa0_dv_lc2} dv_lh2={sa0_dv_lh2}
+ dv_ld2={sa0_dv_ld2} dv_lc3={sa0_dv_lc3} dv_lh3={sa0_dv_lh3} dv_ld3={sa0_dv_ld3} dv_lc4={sa0_dv_lc4}
+ dv_lh4={sa0_dv_lh4} dv_ld4={sa0_dv_ld4} dv_lc5={sa0_dv_lc5} dv_lh5={sa0_dv_lh5} dv_ld5={sa0_dv_ld5}
xsa1 line vref ckb btl0 btl1 btl2 btl3 btl4 btl5 bth0 bth1 bth2 bth3 bth4 bth5 cal q1 q1b vdd vss slicer
+ dv_cbn={sa1_dv_cbn} dv_cbp={sa1_dv_cbp} dv_spn={sa1_dv_spn} dv_spp={sa1_dv_spp} dv_snn={sa1_dv_snn}
+ dv_snp={sa1_dv_snp} dv_scn={sa1_dv_scn} dv_scp={sa1_dv_scp} dv_sdn={sa1_dv_sdn} dv_sdp={sa1_dv_sdp}
+ dv_ckbn={sa1_dv_ckbn} dv_ckbp={sa1_dv_ckbp} dv_kbn={sa1_dv_kbn} dv_kbp={sa1_dv_kbp} dv_ptl={sa1_dv_ptl}
+ dv_pip={sa1_dv_pip} dv_pin={sa1_dv_pin} dv_rdp={sa1_dv_rdp} dv_rdn={sa1_dv_rdn} dv_ntl={sa1_dv_ntl}
+ dv_nip={sa1_dv_nip} dv_nin={sa1_dv_nin} dv_tdl={sa1_dv_tdl} dv_dp={sa1_dv_dp} dv_dn={sa1_dv_dn}
+ dv_lna={sa1_dv_lna} dv_lnb={sa1_dv_lnb} dv_lpa={sa1_dv_lpa} dv_lpb={sa1_dv_lpb} dv_rsoa={sa1_dv_rsoa}
+ dv_rsob={sa1_dv_rsob} dv_rsxp={sa1_dv_rsxp} dv_rsxn={sa1_dv_rsxn} dv_bfna={sa1_dv_bfna} dv_bfpa={sa1_dv_bfpa}
+ dv_bfnb={sa1_dv_bfnb} dv_bfpb={sa1_dv_bfpb} dv_sn1qb={sa1_dv_sn1qb} dv_sn2qb={sa1_dv_sn2qb} dv_sp1qb={sa1_dv_sp1qb}
+ dv_sp2qb={sa1_dv_sp2qb} dv_sn1q={sa1_dv_sn1q} dv_sn2q={sa1_dv_sn2q} dv_sp1q={sa1_dv_sp1q} dv_sp2q={sa1_dv_sp2q}
+ dv_hi5n={sa1_dv_hi5n} dv_hi5p={sa1_dv_hi5p} dv_hc0={sa1_dv_hc0} dv_hh0={sa1_dv_hh0} dv_hd0={sa1_dv_hd0}
+ dv_hc1={sa1_dv_hc1} dv_hh1={sa1_dv_hh1} dv_hd1={sa1_dv_hd1} dv_hc2={sa1_dv_hc2} dv_hh2={sa1_dv_hh2}
+ dv_hd2={sa1_dv_hd2} dv_hc3={sa1_dv_hc3} dv_hh3={sa1_dv_hh3} dv_hd3={sa1_dv_hd3} dv_hc4={sa1_dv_hc4}
+ dv_hh4={sa1_dv_hh4} dv_hd4={sa1_dv_hd4} dv_hc5={sa1_dv_hc5} dv_hh5={sa1_dv_hh5} dv_hd5={sa1_dv_hd5}
+ dv_li5n={sa1_dv_li5n} dv_li5p={sa1_dv_li5p} dv_lc0={sa1_dv_lc0} dv_lh0={sa1_dv_lh0} dv_ld0={sa1_dv_ld0}
+ dv_lc1={sa1_dv_lc1} dv_lh1={sa1_dv_lh1} dv_ld1={sa1_dv_ld1} dv_lc2={sa1_dv_lc2} dv_lh2={sa1_dv_lh2}
+ dv_ld2={sa1_dv_ld2} dv_lc3={sa1_dv_lc3} dv_lh3={sa1_dv_lh3} dv_ld3={sa1_dv_ld3} dv_lc4={sa1_dv_lc4}
+ dv_lh4={sa1_dv_lh4} dv_ld4={sa1_dv_ld4} dv_lc5={sa1_dv_lc5} dv_lh5={sa1_dv_lh5} dv_ld5={sa1_dv_ld5}
xdes q0 q1 ck ckb ck4 ck2rx rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 vdd vss des8

* ---- on-die decoupling ----
xdec vdd vss decap

* ---- wire loads between blocks ----
Cw_fa     fa     vss {1f*cscale}
Cw_fb     fb     vss {1f*cscale}
Cw_dout   dout   vss {1f*cscale}
Cw_doutb  doutb  vss {1f*cscale}
Cw_pu     pu     vss {1f*cscale}
Cw_pd     pd     vss {1f*cscale}
Cw_rpu    rpu    vss {1f*cscale}
Cw_rpd    rpd    vss {1f*cscale}
Cw_line   line   vss {1f*cscale}
Cw_ckol   ckoline vss {1f*cscale}
Cw_fwden  fwden  vss {1f*cscale}
Cw_ck2tx  ck2tx  vss {1f*cscale}
Cw_ckil   ckiline vss {1f*cscale}
Cw_ckr    ckr    vss {1f*cscale}
Cw_ckd    ckd    vss {1f*cscale}
Cw_ck4    ck4    vss {1f*cscale}
Cw_ck4b   ck4b   vss {1f*cscale}
Cw_ck2rx  ck2rx  vss {1f*cscale}
Cw_ck2rxb ck2rxb vss {1f*cscale}
Cw_q0     q0     vss {1f*cscale}
Cw_q1     q1     vss {1f*cscale}
Cw_q0b    q0b    vss {0.15f*cscale}
Cw_q1b    q1b    vss {0.15f*cscale}
* summing node and slicer inputs (doubled by the wireload bench)
Cw_sum    vref   vss {5f*wlx*cscale}
Cw_sa0p   line   vss {5f*wlx*cscale}
Cw_sa0n   vref   vss {5f*wlx*cscale}
Cw_sa1p   line   vss {5f*wlx*cscale}
Cw_sa1n   vref   vss {5f*wlx*cscale}
* the transmit clock: a 1 fF wire to each of ser8, clk_tx and efir
Cw_ck8    ck8    vss {3f*cscale}
Cw_ck8b   ck8b   vss {3f*cscale}
* clocks to the slicers
Cw_ck     ck     vss {3f*cscale}
Cw_ckb    ckb    vss {3f*cscale}
.ends lane
