slicer block bench: decision times, offsets, trims, the lane seed, setup/hold, power
* Written by bench/blocks/slicer.py (--write); do not edit by hand.
* One slicer at the header's corner, ideal 8 GHz clock (10 ps edges, rising 50 % at
* 55 ps + n*125 ps), ideal inputs. Prints 'slicer_... = number' lines:
*   slicer_tdec_{lo,mid,hi}_ps  worse sign of a 5 mV input after a 50 mV opposite
*       decision, ck rising 50 % to q at VDD/2, at VDD/4, VDD/2, 3VDD/4 (DR-1); slicer_ok_*
*   slicer_clk_to_q_ps  the same at 50 mV, worse edge and level; slicer_cq_{lvl}_ps per level;
*       slicer_cq_fast_ps  the same at 50 mV, faster edge and level (the des8 deck's early q)
*   slicer_offset_{lo,mid,hi}_mv  nominal devices, codes 32/32 (bisection, 0.5 mV bins)
*   slicer_tl{0,63}_{lvl}_mv, slicer_th{0,63}_{lvl}_mv  offset at that code of one
*       trim (the other at 32), nominal devices (bisection, 2.5 mV bins)
*   slicer_sa0_{lvl}_mv, slicer_sa1_{lvl}_mv  untrimmed offsets of the lane's two
*       instances (lane seed, codes 32/32; bisection, 1.5 mV bins)
*   slicer_cin_{reset,eval}_ff  inn's capacitance at 1 GHz, cal = 0 (ck low / high);
*       slicer_cin_cal_ff  inn's with cal = 1; slicer_cin_inp_cal_ff  inp's with cal = 1
*   slicer_nsw_mv  rms noise of gp - gn from the input switches (.noise, to 1 THz: kT/C)
*   slicer_power_uw  supply plus clock input over the decision-time run
* and writes sh.dat (setup/hold run) and noise.dat (the switches' noise spectrum) for read().
* Offsets are input-referred, positive = the slicer says 1 at zero input.
.include @HEADER@
.include @NETLIST@
.param ckv0=0 acp=0 acn=0 pa=0 pb=0
* da, db: parts A and B are delayed past every run (1 s) while not in use, so that
* their PWL corners do not cut the time steps of the runs that do not use them
.param da=1 db=1
.param p_dv_cbn=0 p_dv_cbp=0 p_dv_spn=0 p_dv_spp=0 p_dv_snn=0 p_dv_snp=0 p_dv_scn=0 p_dv_scp=0 p_dv_sdn=0 p_dv_sdp=0 p_dv_ckbn=0 p_dv_ckbp=0 p_dv_kbn=0 p_dv_kbp=0 p_dv_ptl=0 p_dv_pip=0 p_dv_pin=0 p_dv_rdp=0 p_dv_rdn=0 p_dv_ntl=0 p_dv_nip=0 p_dv_nin=0 p_dv_tdl=0 p_dv_dp=0 p_dv_dn=0 p_dv_lna=0 p_dv_lnb=0 p_dv_lpa=0 p_dv_lpb=0 p_dv_rsoa=0 p_dv_rsob=0 p_dv_rsxp=0 p_dv_rsxn=0 p_dv_bfna=0 p_dv_bfpa=0 p_dv_bfnb=0 p_dv_bfpb=0 p_dv_sn1qb=0 p_dv_sn2qb=0 p_dv_sp1qb=0
.param p_dv_sp2qb=0 p_dv_sn1q=0 p_dv_sn2q=0 p_dv_sp1q=0 p_dv_sp2q=0 p_dv_hi5n=0 p_dv_hi5p=0 p_dv_hc0=0 p_dv_hh0=0 p_dv_hd0=0 p_dv_hc1=0 p_dv_hh1=0 p_dv_hd1=0 p_dv_hc2=0 p_dv_hh2=0 p_dv_hd2=0 p_dv_hc3=0 p_dv_hh3=0 p_dv_hd3=0 p_dv_hc4=0 p_dv_hh4=0 p_dv_hd4=0 p_dv_hc5=0 p_dv_hh5=0 p_dv_hd5=0 p_dv_li5n=0 p_dv_li5p=0 p_dv_lc0=0 p_dv_lh0=0 p_dv_ld0=0 p_dv_lc1=0 p_dv_lh1=0 p_dv_ld1=0 p_dv_lc2=0 p_dv_lh2=0 p_dv_ld2=0 p_dv_lc3=0 p_dv_lh3=0 p_dv_ld3=0 p_dv_lc4=0 p_dv_lh4=0 p_dv_ld4=0 p_dv_lc5=0 p_dv_lh5=0 p_dv_ld5=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ck 0 pulse({ckv0*vdd} {vdd} 50p 10p 10p 52.5p 125p)
Vinp inp inp1 dc {vdd/4} ac {acp}
Vinn inn inn1 dc {vdd/4} ac {acn}
Vcal cal 0 dc 0
Vtl0 tl0 0 dc {0*vdd}
Vtl1 tl1 0 dc {0*vdd}
Vtl2 tl2 0 dc {0*vdd}
Vtl3 tl3 0 dc {0*vdd}
Vtl4 tl4 0 dc {0*vdd}
Vtl5 tl5 0 dc {1*vdd}
Vth0 th0 0 dc {0*vdd}
Vth1 th1 0 dc {0*vdd}
Vth2 th2 0 dc {0*vdd}
Vth3 th3 0 dc {0*vdd}
Vth4 th4 0 dc {0*vdd}
Vth5 th5 0 dc {1*vdd}
* the next stage's input and its wire on each output
Cq q 0 {2f*cscale}
Cqb qb 0 {2f*cscale}
* PWL parts: A (decision times) and B (setup/hold), in series with the DC parts
Vpa inp1 inp2 pwl(0 {pa*(vdd*0 + -0.025)} 1.4e-10 {pa*(vdd*0 + -0.025)} 1.5e-10 {pa*(vdd*0 + 0.025)} 2.65e-10 {pa*(vdd*0 + 0.025)} 2.75e-10 {pa*(vdd*0 + -0.025)} 3.9e-10 {pa*(vdd*0 + -0.025)} 4e-10 {pa*(vdd*0 + 0.0025)} 5.15e-10 {pa*(vdd*0 + 0.0025)} 5.25e-10 {pa*(vdd*0 + -0.0025)} 6.4e-10 {pa*(vdd*0 + -0.0025)} 6.5e-10 {pa*(vdd*0.25 + 0.025)} 7.65e-10 {pa*(vdd*0.25 + 0.025)} 7.75e-10 {pa*(vdd*0.25 + -0.025)} 8.9e-10 {pa*(vdd*0.25 + -0.025)} 9e-10 {pa*(vdd*0.25 + 0.0025)} 1.015e-09 {pa*(vdd*0.25 + 0.0025)} 1.025e-09 {pa*(vdd*0.25 + -0.0025)} 1.14e-09 {pa*(vdd*0.25 + -0.0025)} 1.15e-09 {pa*(vdd*0.5 + 0.025)} 1.265e-09 {pa*(vdd*0.5 + 0.025)} 1.275e-09 {pa*(vdd*0.5 + -0.025)} 1.39e-09 {pa*(vdd*0.5 + -0.025)} 1.4e-09 {pa*(vdd*0.5 + 0.0025)} 1.515e-09 {pa*(vdd*0.5 + 0.0025)} 1.525e-09 {pa*(vdd*0.5 + -0.0025)}) td={da}
Vna inn1 inn2 pwl(0 {pa*(vdd*0 - -0.025)} 1.4e-10 {pa*(vdd*0 - -0.025)} 1.5e-10 {pa*(vdd*0 - 0.025)} 2.65e-10 {pa*(vdd*0 - 0.025)} 2.75e-10 {pa*(vdd*0 - -0.025)} 3.9e-10 {pa*(vdd*0 - -0.025)} 4e-10 {pa*(vdd*0 - 0.0025)} 5.15e-10 {pa*(vdd*0 - 0.0025)} 5.25e-10 {pa*(vdd*0 - -0.0025)} 6.4e-10 {pa*(vdd*0 - -0.0025)} 6.5e-10 {pa*(vdd*0.25 - 0.025)} 7.65e-10 {pa*(vdd*0.25 - 0.025)} 7.75e-10 {pa*(vdd*0.25 - -0.025)} 8.9e-10 {pa*(vdd*0.25 - -0.025)} 9e-10 {pa*(vdd*0.25 - 0.0025)} 1.015e-09 {pa*(vdd*0.25 - 0.0025)} 1.025e-09 {pa*(vdd*0.25 - -0.0025)} 1.14e-09 {pa*(vdd*0.25 - -0.0025)} 1.15e-09 {pa*(vdd*0.5 - 0.025)} 1.265e-09 {pa*(vdd*0.5 - 0.025)} 1.275e-09 {pa*(vdd*0.5 - -0.025)} 1.39e-09 {pa*(vdd*0.5 - -0.025)} 1.4e-09 {pa*(vdd*0.5 - 0.0025)} 1.515e-09 {pa*(vdd*0.5 - 0.0025)} 1.525e-09 {pa*(vdd*0.5 - -0.0025)}) td={da}
Vpb inp2 0 pwl(0 {pb*(+-0.025)} 1.3e-10 {pb*(vdd*0 + -0.025)} 1.325e-10 {pb*(vdd*0 + -0.025)} 1.475e-10 {pb*(vdd*0 + 0.025)} 2.425e-10 {pb*(vdd*0 + 0.025)} 2.525e-10 {pb*(vdd*0 + -0.025)} 2.55e-10 {pb*(vdd*0 + -0.025)} 2.575e-10 {pb*(vdd*0 + -0.025)} 2.725e-10 {pb*(vdd*0 + 0.025)} 3.675e-10 {pb*(vdd*0 + 0.025)} 3.775e-10 {pb*(vdd*0 + -0.025)} 3.8e-10 {pb*(vdd*0 + -0.025)} 4.18e-10 {pb*(vdd*0 + -0.025)} 4.33e-10 {pb*(vdd*0 + 0.025)} 4.925e-10 {pb*(vdd*0 + 0.025)} 5.025e-10 {pb*(vdd*0 + -0.025)} 5.05e-10 {pb*(vdd*0 + -0.025)} 5.445e-10 {pb*(vdd*0 + -0.025)} 5.595e-10 {pb*(vdd*0 + 0.025)} 6.175e-10 {pb*(vdd*0 + 0.025)} 6.275e-10 {pb*(vdd*0 + -0.025)} 6.3e-10 {pb*(vdd*0 + -0.025)} 6.71e-10 {pb*(vdd*0 + -0.025)} 6.86e-10 {pb*(vdd*0 + 0.025)} 7.425e-10 {pb*(vdd*0 + 0.025)} 7.525e-10 {pb*(vdd*0 + -0.025)} 7.55e-10 {pb*(vdd*0 + -0.025)} 7.975e-10 {pb*(vdd*0 + -0.025)} 8.125e-10 {pb*(vdd*0 + 0.025)} 8.675e-10 {pb*(vdd*0 + 0.025)} 8.775e-10 {pb*(vdd*0 + -0.025)} 8.8e-10 {pb*(vdd*0 + -0.025)} 9.24e-10 {pb*(vdd*0 + -0.025)} 9.39e-10 {pb*(vdd*0 + 0.025)} 9.925e-10 {pb*(vdd*0 + 0.025)} 1.003e-09 {pb*(vdd*0 + -0.025)} 1.005e-09 {pb*(vdd*0 + -0.025)} 1.051e-09 {pb*(vdd*0 + -0.025)} 1.066e-09 {pb*(vdd*0 + 0.025)} 1.117e-09 {pb*(vdd*0 + 0.025)} 1.127e-09 {pb*(vdd*0 + -0.025)} 1.13e-09 {pb*(vdd*0 + -0.025)} 1.177e-09 {pb*(vdd*0 + -0.025)} 1.192e-09 {pb*(vdd*0 + 0.025)} 1.243e-09 {pb*(vdd*0 + 0.025)} 1.252e-09 {pb*(vdd*0 + -0.025)} 1.255e-09 {pb*(vdd*0 + -0.025)} 1.303e-09 {pb*(vdd*0 + -0.025)} 1.318e-09 {pb*(vdd*0 + 0.025)} 1.367e-09 {pb*(vdd*0 + 0.025)} 1.377e-09 {pb*(vdd*0 + -0.025)} 1.38e-09 {pb*(vdd*0 + -0.025)} 1.43e-09 {pb*(vdd*0 + -0.025)} 1.445e-09 {pb*(vdd*0 + 0.025)} 1.492e-09 {pb*(vdd*0 + 0.025)} 1.502e-09 {pb*(vdd*0 + -0.025)} 1.505e-09 {pb*(vdd*0 + -0.025)} 1.557e-09 {pb*(vdd*0 + -0.025)} 1.572e-09 {pb*(vdd*0 + 0.025)} 1.618e-09 {pb*(vdd*0 + 0.025)} 1.628e-09 {pb*(vdd*0 + -0.025)} 1.63e-09 {pb*(vdd*0 + -0.025)} 1.683e-09 {pb*(vdd*0 + -0.025)} 1.698e-09 {pb*(vdd*0 + 0.025)} 1.742e-09 {pb*(vdd*0 + 0.025)} 1.752e-09 {pb*(vdd*0 + -0.025)} 1.755e-09 {pb*(vdd*0 + -0.025)} 1.81e-09 {pb*(vdd*0 + -0.025)} 1.825e-09 {pb*(vdd*0 + 0.025)} 1.868e-09 {pb*(vdd*0 + 0.025)} 1.878e-09 {pb*(vdd*0 + -0.025)} 1.88e-09 {pb*(vdd*0 + -0.025)} 1.936e-09 {pb*(vdd*0 + -0.025)} 1.951e-09 {pb*(vdd*0 + 0.025)} 1.993e-09 {pb*(vdd*0 + 0.025)} 2.003e-09 {pb*(vdd*0 + -0.025)} 2.005e-09 {pb*(vdd*0 + -0.025)} 2.063e-09 {pb*(vdd*0 + -0.025)} 2.077e-09 {pb*(vdd*0 + 0.025)} 2.118e-09 {pb*(vdd*0 + 0.025)} 2.127e-09 {pb*(vdd*0 + -0.025)} 2.13e-09 {pb*(vdd*0 + -0.025)} 2.212e-09 {pb*(vdd*0 + -0.025)} 2.227e-09 {pb*(vdd*0 + 0.025)} 2.243e-09 {pb*(vdd*0 + 0.025)} 2.252e-09 {pb*(vdd*0 + -0.025)} 2.255e-09 {pb*(vdd*0.5 + -0.025)} 2.258e-09 {pb*(vdd*0.5 + -0.025)} 2.273e-09 {pb*(vdd*0.5 + 0.025)} 2.368e-09 {pb*(vdd*0.5 + 0.025)} 2.378e-09 {pb*(vdd*0.5 + -0.025)} 2.38e-09 {pb*(vdd*0.5 + -0.025)} 2.383e-09 {pb*(vdd*0.5 + -0.025)} 2.398e-09 {pb*(vdd*0.5 + 0.025)} 2.493e-09 {pb*(vdd*0.5 + 0.025)} 2.502e-09 {pb*(vdd*0.5 + -0.025)} 2.505e-09 {pb*(vdd*0.5 + -0.025)} 2.543e-09 {pb*(vdd*0.5 + -0.025)} 2.558e-09 {pb*(vdd*0.5 + 0.025)} 2.618e-09 {pb*(vdd*0.5 + 0.025)} 2.627e-09 {pb*(vdd*0.5 + -0.025)} 2.63e-09 {pb*(vdd*0.5 + -0.025)} 2.67e-09 {pb*(vdd*0.5 + -0.025)} 2.684e-09 {pb*(vdd*0.5 + 0.025)} 2.743e-09 {pb*(vdd*0.5 + 0.025)} 2.753e-09 {pb*(vdd*0.5 + -0.025)} 2.755e-09 {pb*(vdd*0.5 + -0.025)} 2.796e-09 {pb*(vdd*0.5 + -0.025)} 2.811e-09 {pb*(vdd*0.5 + 0.025)} 2.868e-09 {pb*(vdd*0.5 + 0.025)} 2.878e-09 {pb*(vdd*0.5 + -0.025)} 2.88e-09 {pb*(vdd*0.5 + -0.025)} 2.923e-09 {pb*(vdd*0.5 + -0.025)} 2.937e-09 {pb*(vdd*0.5 + 0.025)} 2.993e-09 {pb*(vdd*0.5 + 0.025)} 3.002e-09 {pb*(vdd*0.5 + -0.025)} 3.005e-09 {pb*(vdd*0.5 + -0.025)} 3.049e-09 {pb*(vdd*0.5 + -0.025)} 3.064e-09 {pb*(vdd*0.5 + 0.025)} 3.118e-09 {pb*(vdd*0.5 + 0.025)} 3.128e-09 {pb*(vdd*0.5 + -0.025)} 3.13e-09 {pb*(vdd*0.5 + -0.025)} 3.176e-09 {pb*(vdd*0.5 + -0.025)} 3.191e-09 {pb*(vdd*0.5 + 0.025)} 3.243e-09 {pb*(vdd*0.5 + 0.025)} 3.253e-09 {pb*(vdd*0.5 + -0.025)} 3.255e-09 {pb*(vdd*0.5 + -0.025)} 3.302e-09 {pb*(vdd*0.5 + -0.025)} 3.317e-09 {pb*(vdd*0.5 + 0.025)} 3.368e-09 {pb*(vdd*0.5 + 0.025)} 3.377e-09 {pb*(vdd*0.5 + -0.025)} 3.38e-09 {pb*(vdd*0.5 + -0.025)} 3.429e-09 {pb*(vdd*0.5 + -0.025)} 3.443e-09 {pb*(vdd*0.5 + 0.025)} 3.493e-09 {pb*(vdd*0.5 + 0.025)} 3.502e-09 {pb*(vdd*0.5 + -0.025)} 3.505e-09 {pb*(vdd*0.5 + -0.025)} 3.555e-09 {pb*(vdd*0.5 + -0.025)} 3.57e-09 {pb*(vdd*0.5 + 0.025)} 3.618e-09 {pb*(vdd*0.5 + 0.025)} 3.628e-09 {pb*(vdd*0.5 + -0.025)} 3.63e-09 {pb*(vdd*0.5 + -0.025)} 3.682e-09 {pb*(vdd*0.5 + -0.025)} 3.696e-09 {pb*(vdd*0.5 + 0.025)} 3.743e-09 {pb*(vdd*0.5 + 0.025)} 3.753e-09 {pb*(vdd*0.5 + -0.025)} 3.755e-09 {pb*(vdd*0.5 + -0.025)} 3.808e-09 {pb*(vdd*0.5 + -0.025)} 3.823e-09 {pb*(vdd*0.5 + 0.025)} 3.868e-09 {pb*(vdd*0.5 + 0.025)} 3.878e-09 {pb*(vdd*0.5 + -0.025)} 3.88e-09 {pb*(vdd*0.5 + -0.025)} 3.935e-09 {pb*(vdd*0.5 + -0.025)} 3.95e-09 {pb*(vdd*0.5 + 0.025)} 3.993e-09 {pb*(vdd*0.5 + 0.025)} 4.003e-09 {pb*(vdd*0.5 + -0.025)} 4.005e-09 {pb*(vdd*0.5 + -0.025)} 4.061e-09 {pb*(vdd*0.5 + -0.025)} 4.076e-09 {pb*(vdd*0.5 + 0.025)} 4.118e-09 {pb*(vdd*0.5 + 0.025)} 4.128e-09 {pb*(vdd*0.5 + -0.025)} 4.13e-09 {pb*(vdd*0.5 + -0.025)} 4.188e-09 {pb*(vdd*0.5 + -0.025)} 4.203e-09 {pb*(vdd*0.5 + 0.025)} 4.243e-09 {pb*(vdd*0.5 + 0.025)} 4.253e-09 {pb*(vdd*0.5 + -0.025)} 4.255e-09 {pb*(vdd*0.5 + -0.025)} 4.337e-09 {pb*(vdd*0.5 + -0.025)} 4.353e-09 {pb*(vdd*0.5 + 0.025)} 4.368e-09 {pb*(vdd*0.5 + 0.025)} 4.378e-09 {pb*(vdd*0.5 + -0.025)}) td={db}
Vnb inn2 0 pwl(0 {pb*(--0.025)} 1.3e-10 {pb*(vdd*0 - -0.025)} 1.325e-10 {pb*(vdd*0 - -0.025)} 1.475e-10 {pb*(vdd*0 - 0.025)} 2.425e-10 {pb*(vdd*0 - 0.025)} 2.525e-10 {pb*(vdd*0 - -0.025)} 2.55e-10 {pb*(vdd*0 - -0.025)} 2.575e-10 {pb*(vdd*0 - -0.025)} 2.725e-10 {pb*(vdd*0 - 0.025)} 3.675e-10 {pb*(vdd*0 - 0.025)} 3.775e-10 {pb*(vdd*0 - -0.025)} 3.8e-10 {pb*(vdd*0 - -0.025)} 4.18e-10 {pb*(vdd*0 - -0.025)} 4.33e-10 {pb*(vdd*0 - 0.025)} 4.925e-10 {pb*(vdd*0 - 0.025)} 5.025e-10 {pb*(vdd*0 - -0.025)} 5.05e-10 {pb*(vdd*0 - -0.025)} 5.445e-10 {pb*(vdd*0 - -0.025)} 5.595e-10 {pb*(vdd*0 - 0.025)} 6.175e-10 {pb*(vdd*0 - 0.025)} 6.275e-10 {pb*(vdd*0 - -0.025)} 6.3e-10 {pb*(vdd*0 - -0.025)} 6.71e-10 {pb*(vdd*0 - -0.025)} 6.86e-10 {pb*(vdd*0 - 0.025)} 7.425e-10 {pb*(vdd*0 - 0.025)} 7.525e-10 {pb*(vdd*0 - -0.025)} 7.55e-10 {pb*(vdd*0 - -0.025)} 7.975e-10 {pb*(vdd*0 - -0.025)} 8.125e-10 {pb*(vdd*0 - 0.025)} 8.675e-10 {pb*(vdd*0 - 0.025)} 8.775e-10 {pb*(vdd*0 - -0.025)} 8.8e-10 {pb*(vdd*0 - -0.025)} 9.24e-10 {pb*(vdd*0 - -0.025)} 9.39e-10 {pb*(vdd*0 - 0.025)} 9.925e-10 {pb*(vdd*0 - 0.025)} 1.003e-09 {pb*(vdd*0 - -0.025)} 1.005e-09 {pb*(vdd*0 - -0.025)} 1.051e-09 {pb*(vdd*0 - -0.025)} 1.066e-09 {pb*(vdd*0 - 0.025)} 1.117e-09 {pb*(vdd*0 - 0.025)} 1.127e-09 {pb*(vdd*0 - -0.025)} 1.13e-09 {pb*(vdd*0 - -0.025)} 1.177e-09 {pb*(vdd*0 - -0.025)} 1.192e-09 {pb*(vdd*0 - 0.025)} 1.243e-09 {pb*(vdd*0 - 0.025)} 1.252e-09 {pb*(vdd*0 - -0.025)} 1.255e-09 {pb*(vdd*0 - -0.025)} 1.303e-09 {pb*(vdd*0 - -0.025)} 1.318e-09 {pb*(vdd*0 - 0.025)} 1.367e-09 {pb*(vdd*0 - 0.025)} 1.377e-09 {pb*(vdd*0 - -0.025)} 1.38e-09 {pb*(vdd*0 - -0.025)} 1.43e-09 {pb*(vdd*0 - -0.025)} 1.445e-09 {pb*(vdd*0 - 0.025)} 1.492e-09 {pb*(vdd*0 - 0.025)} 1.502e-09 {pb*(vdd*0 - -0.025)} 1.505e-09 {pb*(vdd*0 - -0.025)} 1.557e-09 {pb*(vdd*0 - -0.025)} 1.572e-09 {pb*(vdd*0 - 0.025)} 1.618e-09 {pb*(vdd*0 - 0.025)} 1.628e-09 {pb*(vdd*0 - -0.025)} 1.63e-09 {pb*(vdd*0 - -0.025)} 1.683e-09 {pb*(vdd*0 - -0.025)} 1.698e-09 {pb*(vdd*0 - 0.025)} 1.742e-09 {pb*(vdd*0 - 0.025)} 1.752e-09 {pb*(vdd*0 - -0.025)} 1.755e-09 {pb*(vdd*0 - -0.025)} 1.81e-09 {pb*(vdd*0 - -0.025)} 1.825e-09 {pb*(vdd*0 - 0.025)} 1.868e-09 {pb*(vdd*0 - 0.025)} 1.878e-09 {pb*(vdd*0 - -0.025)} 1.88e-09 {pb*(vdd*0 - -0.025)} 1.936e-09 {pb*(vdd*0 - -0.025)} 1.951e-09 {pb*(vdd*0 - 0.025)} 1.993e-09 {pb*(vdd*0 - 0.025)} 2.003e-09 {pb*(vdd*0 - -0.025)} 2.005e-09 {pb*(vdd*0 - -0.025)} 2.063e-09 {pb*(vdd*0 - -0.025)} 2.077e-09 {pb*(vdd*0 - 0.025)} 2.118e-09 {pb*(vdd*0 - 0.025)} 2.127e-09 {pb*(vdd*0 - -0.025)} 2.13e-09 {pb*(vdd*0 - -0.025)} 2.212e-09 {pb*(vdd*0 - -0.025)} 2.227e-09 {pb*(vdd*0 - 0.025)} 2.243e-09 {pb*(vdd*0 - 0.025)} 2.252e-09 {pb*(vdd*0 - -0.025)} 2.255e-09 {pb*(vdd*0.5 - -0.025)} 2.258e-09 {pb*(vdd*0.5 - -0.025)} 2.273e-09 {pb*(vdd*0.5 - 0.025)} 2.368e-09 {pb*(vdd*0.5 - 0.025)} 2.378e-09 {pb*(vdd*0.5 - -0.025)} 2.38e-09 {pb*(vdd*0.5 - -0.025)} 2.383e-09 {pb*(vdd*0.5 - -0.025)} 2.398e-09 {pb*(vdd*0.5 - 0.025)} 2.493e-09 {pb*(vdd*0.5 - 0.025)} 2.502e-09 {pb*(vdd*0.5 - -0.025)} 2.505e-09 {pb*(vdd*0.5 - -0.025)} 2.543e-09 {pb*(vdd*0.5 - -0.025)} 2.558e-09 {pb*(vdd*0.5 - 0.025)} 2.618e-09 {pb*(vdd*0.5 - 0.025)} 2.627e-09 {pb*(vdd*0.5 - -0.025)} 2.63e-09 {pb*(vdd*0.5 - -0.025)} 2.67e-09 {pb*(vdd*0.5 - -0.025)} 2.684e-09 {pb*(vdd*0.5 - 0.025)} 2.743e-09 {pb*(vdd*0.5 - 0.025)} 2.753e-09 {pb*(vdd*0.5 - -0.025)} 2.755e-09 {pb*(vdd*0.5 - -0.025)} 2.796e-09 {pb*(vdd*0.5 - -0.025)} 2.811e-09 {pb*(vdd*0.5 - 0.025)} 2.868e-09 {pb*(vdd*0.5 - 0.025)} 2.878e-09 {pb*(vdd*0.5 - -0.025)} 2.88e-09 {pb*(vdd*0.5 - -0.025)} 2.923e-09 {pb*(vdd*0.5 - -0.025)} 2.937e-09 {pb*(vdd*0.5 - 0.025)} 2.993e-09 {pb*(vdd*0.5 - 0.025)} 3.002e-09 {pb*(vdd*0.5 - -0.025)} 3.005e-09 {pb*(vdd*0.5 - -0.025)} 3.049e-09 {pb*(vdd*0.5 - -0.025)} 3.064e-09 {pb*(vdd*0.5 - 0.025)} 3.118e-09 {pb*(vdd*0.5 - 0.025)} 3.128e-09 {pb*(vdd*0.5 - -0.025)} 3.13e-09 {pb*(vdd*0.5 - -0.025)} 3.176e-09 {pb*(vdd*0.5 - -0.025)} 3.191e-09 {pb*(vdd*0.5 - 0.025)} 3.243e-09 {pb*(vdd*0.5 - 0.025)} 3.253e-09 {pb*(vdd*0.5 - -0.025)} 3.255e-09 {pb*(vdd*0.5 - -0.025)} 3.302e-09 {pb*(vdd*0.5 - -0.025)} 3.317e-09 {pb*(vdd*0.5 - 0.025)} 3.368e-09 {pb*(vdd*0.5 - 0.025)} 3.377e-09 {pb*(vdd*0.5 - -0.025)} 3.38e-09 {pb*(vdd*0.5 - -0.025)} 3.429e-09 {pb*(vdd*0.5 - -0.025)} 3.443e-09 {pb*(vdd*0.5 - 0.025)} 3.493e-09 {pb*(vdd*0.5 - 0.025)} 3.502e-09 {pb*(vdd*0.5 - -0.025)} 3.505e-09 {pb*(vdd*0.5 - -0.025)} 3.555e-09 {pb*(vdd*0.5 - -0.025)} 3.57e-09 {pb*(vdd*0.5 - 0.025)} 3.618e-09 {pb*(vdd*0.5 - 0.025)} 3.628e-09 {pb*(vdd*0.5 - -0.025)} 3.63e-09 {pb*(vdd*0.5 - -0.025)} 3.682e-09 {pb*(vdd*0.5 - -0.025)} 3.696e-09 {pb*(vdd*0.5 - 0.025)} 3.743e-09 {pb*(vdd*0.5 - 0.025)} 3.753e-09 {pb*(vdd*0.5 - -0.025)} 3.755e-09 {pb*(vdd*0.5 - -0.025)} 3.808e-09 {pb*(vdd*0.5 - -0.025)} 3.823e-09 {pb*(vdd*0.5 - 0.025)} 3.868e-09 {pb*(vdd*0.5 - 0.025)} 3.878e-09 {pb*(vdd*0.5 - -0.025)} 3.88e-09 {pb*(vdd*0.5 - -0.025)} 3.935e-09 {pb*(vdd*0.5 - -0.025)} 3.95e-09 {pb*(vdd*0.5 - 0.025)} 3.993e-09 {pb*(vdd*0.5 - 0.025)} 4.003e-09 {pb*(vdd*0.5 - -0.025)} 4.005e-09 {pb*(vdd*0.5 - -0.025)} 4.061e-09 {pb*(vdd*0.5 - -0.025)} 4.076e-09 {pb*(vdd*0.5 - 0.025)} 4.118e-09 {pb*(vdd*0.5 - 0.025)} 4.128e-09 {pb*(vdd*0.5 - -0.025)} 4.13e-09 {pb*(vdd*0.5 - -0.025)} 4.188e-09 {pb*(vdd*0.5 - -0.025)} 4.203e-09 {pb*(vdd*0.5 - 0.025)} 4.243e-09 {pb*(vdd*0.5 - 0.025)} 4.253e-09 {pb*(vdd*0.5 - -0.025)} 4.255e-09 {pb*(vdd*0.5 - -0.025)} 4.337e-09 {pb*(vdd*0.5 - -0.025)} 4.353e-09 {pb*(vdd*0.5 - 0.025)} 4.368e-09 {pb*(vdd*0.5 - 0.025)} 4.378e-09 {pb*(vdd*0.5 - -0.025)}) td={db}
Xs inp inn ck tl0 tl1 tl2 tl3 tl4 tl5 th0 th1 th2 th3 th4 th5 cal q qb vdd vss slicer dv_cbn={p_dv_cbn} dv_cbp={p_dv_cbp} dv_spn={p_dv_spn} dv_spp={p_dv_spp} dv_snn={p_dv_snn} dv_snp={p_dv_snp} dv_scn={p_dv_scn} dv_scp={p_dv_scp} dv_sdn={p_dv_sdn} dv_sdp={p_dv_sdp} dv_ckbn={p_dv_ckbn} dv_ckbp={p_dv_ckbp} dv_kbn={p_dv_kbn} dv_kbp={p_dv_kbp} dv_ptl={p_dv_ptl} dv_pip={p_dv_pip} dv_pin={p_dv_pin} dv_rdp={p_dv_rdp} dv_rdn={p_dv_rdn} dv_ntl={p_dv_ntl} dv_nip={p_dv_nip} dv_nin={p_dv_nin} dv_tdl={p_dv_tdl} dv_dp={p_dv_dp} dv_dn={p_dv_dn} dv_lna={p_dv_lna} dv_lnb={p_dv_lnb} dv_lpa={p_dv_lpa} dv_lpb={p_dv_lpb} dv_rsoa={p_dv_rsoa} dv_rsob={p_dv_rsob} dv_rsxp={p_dv_rsxp} dv_rsxn={p_dv_rsxn} dv_bfna={p_dv_bfna} dv_bfpa={p_dv_bfpa} dv_bfnb={p_dv_bfnb} dv_bfpb={p_dv_bfpb} dv_sn1qb={p_dv_sn1qb} dv_sn2qb={p_dv_sn2qb} dv_sp1qb={p_dv_sp1qb} dv_sp2qb={p_dv_sp2qb} dv_sn1q={p_dv_sn1q} dv_sn2q={p_dv_sn2q} dv_sp1q={p_dv_sp1q} dv_sp2q={p_dv_sp2q} dv_hi5n={p_dv_hi5n} dv_hi5p={p_dv_hi5p} dv_hc0={p_dv_hc0} dv_hh0={p_dv_hh0} dv_hd0={p_dv_hd0} dv_hc1={p_dv_hc1} dv_hh1={p_dv_hh1} dv_hd1={p_dv_hd1} dv_hc2={p_dv_hc2} dv_hh2={p_dv_hh2} dv_hd2={p_dv_hd2} dv_hc3={p_dv_hc3} dv_hh3={p_dv_hh3} dv_hd3={p_dv_hd3} dv_hc4={p_dv_hc4} dv_hh4={p_dv_hh4} dv_hd4={p_dv_hd4} dv_hc5={p_dv_hc5} dv_hh5={p_dv_hh5} dv_hd5={p_dv_hd5} dv_li5n={p_dv_li5n} dv_li5p={p_dv_li5p} dv_lc0={p_dv_lc0} dv_lh0={p_dv_lh0} dv_ld0={p_dv_ld0} dv_lc1={p_dv_lc1} dv_lh1={p_dv_lh1} dv_ld1={p_dv_ld1} dv_lc2={p_dv_lc2} dv_lh2={p_dv_lh2} dv_ld2={p_dv_ld2} dv_lc3={p_dv_lc3} dv_lh3={p_dv_lh3} dv_ld3={p_dv_ld3} dv_lc4={p_dv_lc4} dv_lh4={p_dv_lh4} dv_ld4={p_dv_ld4} dv_lc5={p_dv_lc5} dv_lh5={p_dv_lh5} dv_ld5={p_dv_ld5}
.control
* vddv: this corner's supply (the source's own value), kept in the const plot
setplot const
let vddv = @vdd[dc]
* ---- A: decision times, clock to q, power
setplot const
alterparam pa=1
alterparam da=0
reset
tran 0.5p 1680p 0 2p
linearize v(q) v(vdd) vdd#branch v(ck) vck#branch
let vh = v(vdd)[0]/2
let td1 = 999
let i = 360
while i < 600
  if v(q)[i] < vh
    if v(q)[i+1] >= vh
      let td1 = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - 180.0
      break
    end
  end
  let i = i + 1
end
let td2 = 999
let i = 610
while i < 850
  if v(q)[i] > vh
    if v(q)[i+1] <= vh
      let td2 = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - 305.0
      break
    end
  end
  let i = i + 1
end
let td3 = 999
let i = 860
while i < 1100
  if v(q)[i] < vh
    if v(q)[i+1] >= vh
      let td3 = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - 430.0
      break
    end
  end
  let i = i + 1
end
let td4 = 999
let i = 1110
while i < 1350
  if v(q)[i] > vh
    if v(q)[i+1] <= vh
      let td4 = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - 555.0
      break
    end
  end
  let i = i + 1
end
let td5 = 999
let i = 1360
while i < 1600
  if v(q)[i] < vh
    if v(q)[i+1] >= vh
      let td5 = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - 680.0
      break
    end
  end
  let i = i + 1
end
let td6 = 999
let i = 1610
while i < 1850
  if v(q)[i] > vh
    if v(q)[i+1] <= vh
      let td6 = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - 805.0
      break
    end
  end
  let i = i + 1
end
let td7 = 999
let i = 1860
while i < 2100
  if v(q)[i] < vh
    if v(q)[i+1] >= vh
      let td7 = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - 930.0
      break
    end
  end
  let i = i + 1
end
let td8 = 999
let i = 2110
while i < 2350
  if v(q)[i] > vh
    if v(q)[i+1] <= vh
      let td8 = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - 1055.0
      break
    end
  end
  let i = i + 1
end
let td9 = 999
let i = 2360
while i < 2600
  if v(q)[i] < vh
    if v(q)[i+1] >= vh
      let td9 = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - 1180.0
      break
    end
  end
  let i = i + 1
end
let td10 = 999
let i = 2610
while i < 2850
  if v(q)[i] > vh
    if v(q)[i+1] <= vh
      let td10 = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - 1305.0
      break
    end
  end
  let i = i + 1
end
let td11 = 999
let i = 2860
while i < 3100
  if v(q)[i] < vh
    if v(q)[i+1] >= vh
      let td11 = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - 1430.0
      break
    end
  end
  let i = i + 1
end
let td12 = 999
let i = 3110
while i < 3350
  if v(q)[i] > vh
    if v(q)[i+1] <= vh
      let td12 = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - 1555.0
      break
    end
  end
  let i = i + 1
end
let w = td3
if td4 > w
  let w = td4
end
echo "slicer_tdec_lo_ps = $&w"
let ok = w lt 62.5
echo "slicer_ok_lo = $&ok"
let w = td7
if td8 > w
  let w = td8
end
echo "slicer_tdec_mid_ps = $&w"
let ok = w lt 62.5
echo "slicer_ok_mid = $&ok"
let w = td11
if td12 > w
  let w = td12
end
echo "slicer_tdec_hi_ps = $&w"
let ok = w lt 62.5
echo "slicer_ok_hi = $&ok"
let w = td1
if td2 > w
  let w = td2
end
echo "slicer_cq_lo_ps = $&w"
let w = td5
if td6 > w
  let w = td6
end
echo "slicer_cq_mid_ps = $&w"
let w = td9
if td10 > w
  let w = td10
end
echo "slicer_cq_hi_ps = $&w"
let w = td1
if td2 > w
  let w = td2
end
if td5 > w
  let w = td5
end
if td6 > w
  let w = td6
end
if td9 > w
  let w = td9
end
if td10 > w
  let w = td10
end
echo "slicer_clk_to_q_ps = $&w"
let w = td1
if td2 < w
  let w = td2
end
if td5 < w
  let w = td5
end
if td6 < w
  let w = td6
end
if td9 < w
  let w = td9
end
if td10 < w
  let w = td10
end
echo "slicer_cq_fast_ps = $&w"
let pw = -v(vdd)*vdd#branch - v(ck)*vck#branch
let pm = mean(pw[110,3359])*1e6
echo "slicer_power_uw = $&pm"
destroy all
* ---- B: setup and hold (transitions swept across the edge; read() finds the window)
setplot const
alterparam pa=0
alterparam da=1
alterparam pb=1
alterparam db=0
reset
tran 0.5p 4430p 0 2p
set wr_singlescale
set wr_vecnames
linearize v(xs.oa) v(xs.ob) v(ck)
wrdata sh.dat v(xs.oa) v(xs.ob) v(ck)
destroy all
* ---- C: offsets by bisection (inputs and codes altered while the run is stopped)
setplot const
alterparam pb=0
alterparam db=1
reset
let kdec = 1
stop when time > 140p
tran 2p 16390p 0 2p
let zero = 0
let lo = zero - 32e-3
let hi = zero + 32e-3
let j = 0
while j < 7
  let vdv = (lo + hi)/2
  let vp = vddv*0.25 + vdv/2
  let vn = vddv*0.25 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_offset_lo_mv = $&offv"
let lo = zero - 32e-3
let hi = zero + 32e-3
let j = 0
while j < 7
  let vdv = (lo + hi)/2
  let vp = vddv*0.5 + vdv/2
  let vn = vddv*0.5 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_offset_mid_mv = $&offv"
let lo = zero - 32e-3
let hi = zero + 32e-3
let j = 0
while j < 7
  let vdv = (lo + hi)/2
  let vp = vddv*0.75 + vdv/2
  let vn = vddv*0.75 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_offset_hi_mv = $&offv"
let cc = 0
let bitv = vddv*(floor(cc/1) - 2*floor(cc/2))
alter vtl0 dc = $&bitv
let bitv = vddv*(floor(cc/2) - 2*floor(cc/4))
alter vtl1 dc = $&bitv
let bitv = vddv*(floor(cc/4) - 2*floor(cc/8))
alter vtl2 dc = $&bitv
let bitv = vddv*(floor(cc/8) - 2*floor(cc/16))
alter vtl3 dc = $&bitv
let bitv = vddv*(floor(cc/16) - 2*floor(cc/32))
alter vtl4 dc = $&bitv
let bitv = vddv*(floor(cc/32) - 2*floor(cc/64))
alter vtl5 dc = $&bitv
let lo = zero - 80e-3
let hi = zero + 80e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.25 + vdv/2
  let vn = vddv*0.25 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_tl0_lo_mv = $&offv"
let lo = zero - 80e-3
let hi = zero + 80e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.5 + vdv/2
  let vn = vddv*0.5 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_tl0_mid_mv = $&offv"
let lo = zero - 80e-3
let hi = zero + 80e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.75 + vdv/2
  let vn = vddv*0.75 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_tl0_hi_mv = $&offv"
let cc = 32
let bitv = vddv*(floor(cc/1) - 2*floor(cc/2))
alter vtl0 dc = $&bitv
let bitv = vddv*(floor(cc/2) - 2*floor(cc/4))
alter vtl1 dc = $&bitv
let bitv = vddv*(floor(cc/4) - 2*floor(cc/8))
alter vtl2 dc = $&bitv
let bitv = vddv*(floor(cc/8) - 2*floor(cc/16))
alter vtl3 dc = $&bitv
let bitv = vddv*(floor(cc/16) - 2*floor(cc/32))
alter vtl4 dc = $&bitv
let bitv = vddv*(floor(cc/32) - 2*floor(cc/64))
alter vtl5 dc = $&bitv
let cc = 63
let bitv = vddv*(floor(cc/1) - 2*floor(cc/2))
alter vtl0 dc = $&bitv
let bitv = vddv*(floor(cc/2) - 2*floor(cc/4))
alter vtl1 dc = $&bitv
let bitv = vddv*(floor(cc/4) - 2*floor(cc/8))
alter vtl2 dc = $&bitv
let bitv = vddv*(floor(cc/8) - 2*floor(cc/16))
alter vtl3 dc = $&bitv
let bitv = vddv*(floor(cc/16) - 2*floor(cc/32))
alter vtl4 dc = $&bitv
let bitv = vddv*(floor(cc/32) - 2*floor(cc/64))
alter vtl5 dc = $&bitv
let lo = zero - 80e-3
let hi = zero + 80e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.25 + vdv/2
  let vn = vddv*0.25 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_tl63_lo_mv = $&offv"
let lo = zero - 80e-3
let hi = zero + 80e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.5 + vdv/2
  let vn = vddv*0.5 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_tl63_mid_mv = $&offv"
let lo = zero - 80e-3
let hi = zero + 80e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.75 + vdv/2
  let vn = vddv*0.75 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_tl63_hi_mv = $&offv"
let cc = 32
let bitv = vddv*(floor(cc/1) - 2*floor(cc/2))
alter vtl0 dc = $&bitv
let bitv = vddv*(floor(cc/2) - 2*floor(cc/4))
alter vtl1 dc = $&bitv
let bitv = vddv*(floor(cc/4) - 2*floor(cc/8))
alter vtl2 dc = $&bitv
let bitv = vddv*(floor(cc/8) - 2*floor(cc/16))
alter vtl3 dc = $&bitv
let bitv = vddv*(floor(cc/16) - 2*floor(cc/32))
alter vtl4 dc = $&bitv
let bitv = vddv*(floor(cc/32) - 2*floor(cc/64))
alter vtl5 dc = $&bitv
let cc = 0
let bitv = vddv*(floor(cc/1) - 2*floor(cc/2))
alter vth0 dc = $&bitv
let bitv = vddv*(floor(cc/2) - 2*floor(cc/4))
alter vth1 dc = $&bitv
let bitv = vddv*(floor(cc/4) - 2*floor(cc/8))
alter vth2 dc = $&bitv
let bitv = vddv*(floor(cc/8) - 2*floor(cc/16))
alter vth3 dc = $&bitv
let bitv = vddv*(floor(cc/16) - 2*floor(cc/32))
alter vth4 dc = $&bitv
let bitv = vddv*(floor(cc/32) - 2*floor(cc/64))
alter vth5 dc = $&bitv
let lo = zero - 80e-3
let hi = zero + 80e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.25 + vdv/2
  let vn = vddv*0.25 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_th0_lo_mv = $&offv"
let lo = zero - 80e-3
let hi = zero + 80e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.5 + vdv/2
  let vn = vddv*0.5 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_th0_mid_mv = $&offv"
let lo = zero - 80e-3
let hi = zero + 80e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.75 + vdv/2
  let vn = vddv*0.75 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_th0_hi_mv = $&offv"
let cc = 32
let bitv = vddv*(floor(cc/1) - 2*floor(cc/2))
alter vth0 dc = $&bitv
let bitv = vddv*(floor(cc/2) - 2*floor(cc/4))
alter vth1 dc = $&bitv
let bitv = vddv*(floor(cc/4) - 2*floor(cc/8))
alter vth2 dc = $&bitv
let bitv = vddv*(floor(cc/8) - 2*floor(cc/16))
alter vth3 dc = $&bitv
let bitv = vddv*(floor(cc/16) - 2*floor(cc/32))
alter vth4 dc = $&bitv
let bitv = vddv*(floor(cc/32) - 2*floor(cc/64))
alter vth5 dc = $&bitv
let cc = 63
let bitv = vddv*(floor(cc/1) - 2*floor(cc/2))
alter vth0 dc = $&bitv
let bitv = vddv*(floor(cc/2) - 2*floor(cc/4))
alter vth1 dc = $&bitv
let bitv = vddv*(floor(cc/4) - 2*floor(cc/8))
alter vth2 dc = $&bitv
let bitv = vddv*(floor(cc/8) - 2*floor(cc/16))
alter vth3 dc = $&bitv
let bitv = vddv*(floor(cc/16) - 2*floor(cc/32))
alter vth4 dc = $&bitv
let bitv = vddv*(floor(cc/32) - 2*floor(cc/64))
alter vth5 dc = $&bitv
let lo = zero - 80e-3
let hi = zero + 80e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.25 + vdv/2
  let vn = vddv*0.25 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_th63_lo_mv = $&offv"
let lo = zero - 80e-3
let hi = zero + 80e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.5 + vdv/2
  let vn = vddv*0.5 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_th63_mid_mv = $&offv"
let lo = zero - 80e-3
let hi = zero + 80e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.75 + vdv/2
  let vn = vddv*0.75 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_th63_hi_mv = $&offv"
let cc = 32
let bitv = vddv*(floor(cc/1) - 2*floor(cc/2))
alter vth0 dc = $&bitv
let bitv = vddv*(floor(cc/2) - 2*floor(cc/4))
alter vth1 dc = $&bitv
let bitv = vddv*(floor(cc/4) - 2*floor(cc/8))
alter vth2 dc = $&bitv
let bitv = vddv*(floor(cc/8) - 2*floor(cc/16))
alter vth3 dc = $&bitv
let bitv = vddv*(floor(cc/16) - 2*floor(cc/32))
alter vth4 dc = $&bitv
let bitv = vddv*(floor(cc/32) - 2*floor(cc/64))
alter vth5 dc = $&bitv
destroy all
* lane seed 1, instance sa0 (seed 1001)
setplot const
alterparam p_dv_cbn=2.517271e-02
alterparam p_dv_cbp=-3.640745e-03
alterparam p_dv_spn=-1.481991e-02
alterparam p_dv_spp=1.632573e-02
alterparam p_dv_snn=-2.052082e-02
alterparam p_dv_snp=-4.939725e-03
alterparam p_dv_scn=1.181744e-03
alterparam p_dv_scp=-9.092596e-03
alterparam p_dv_sdn=-4.214709e-03
alterparam p_dv_sdp=8.798642e-03
alterparam p_dv_ckbn=1.588204e-03
alterparam p_dv_ckbp=2.859743e-02
alterparam p_dv_kbn=-2.358592e-03
alterparam p_dv_kbp=-7.157976e-04
alterparam p_dv_ptl=9.178916e-03
alterparam p_dv_pip=8.059775e-03
alterparam p_dv_pin=1.057727e-02
alterparam p_dv_rdp=-5.029941e-03
alterparam p_dv_rdn=1.253102e-02
alterparam p_dv_ntl=-1.158526e-02
alterparam p_dv_nip=-2.300521e-03
alterparam p_dv_nin=-4.704710e-03
alterparam p_dv_tdl=3.332600e-03
alterparam p_dv_dp=9.939185e-03
alterparam p_dv_dn=-1.566695e-03
alterparam p_dv_lna=-5.417552e-04
alterparam p_dv_lnb=7.533592e-03
alterparam p_dv_lpa=-6.305900e-03
alterparam p_dv_lpb=1.333920e-02
alterparam p_dv_rsoa=-3.454199e-02
alterparam p_dv_rsob=-4.698420e-03
alterparam p_dv_rsxp=9.056706e-04
alterparam p_dv_rsxn=-3.295692e-03
alterparam p_dv_bfna=-6.649050e-03
alterparam p_dv_bfpa=-1.162843e-02
alterparam p_dv_bfnb=-2.937692e-02
alterparam p_dv_bfpb=-1.137442e-02
alterparam p_dv_sn1qb=6.678093e-03
alterparam p_dv_sn2qb=6.028702e-03
alterparam p_dv_sp1qb=2.046424e-02
alterparam p_dv_sp2qb=8.185983e-03
alterparam p_dv_sn1q=2.244520e-02
alterparam p_dv_sn2q=-1.005109e-02
alterparam p_dv_sp1q=-9.644023e-03
alterparam p_dv_sp2q=-1.550759e-03
alterparam p_dv_hi5n=1.328714e-02
alterparam p_dv_hi5p=-6.354995e-03
alterparam p_dv_hc0=-6.290807e-03
alterparam p_dv_hh0=2.754968e-02
alterparam p_dv_hd0=-1.066760e-02
alterparam p_dv_hc1=4.284098e-02
alterparam p_dv_hh1=2.103455e-02
alterparam p_dv_hd1=1.642779e-02
alterparam p_dv_hc2=-2.091585e-02
alterparam p_dv_hh2=1.389405e-02
alterparam p_dv_hd2=8.121019e-03
alterparam p_dv_hc3=2.781133e-02
alterparam p_dv_hh3=-1.050522e-02
alterparam p_dv_hd3=3.213942e-02
alterparam p_dv_hc4=-6.452530e-02
alterparam p_dv_hh4=-4.349142e-03
alterparam p_dv_hd4=3.399885e-02
alterparam p_dv_hc5=1.423614e-03
alterparam p_dv_hh5=-4.529797e-03
alterparam p_dv_hd5=2.444446e-02
alterparam p_dv_li5n=-9.186215e-03
alterparam p_dv_li5p=-1.594297e-02
alterparam p_dv_lc0=1.067277e-02
alterparam p_dv_lh0=1.120956e-02
alterparam p_dv_ld0=1.011764e-02
alterparam p_dv_lc1=-1.723114e-02
alterparam p_dv_lh1=-1.117253e-02
alterparam p_dv_ld1=-1.048717e-02
alterparam p_dv_lc2=2.500122e-02
alterparam p_dv_lh2=-1.590156e-02
alterparam p_dv_ld2=-3.542860e-03
alterparam p_dv_lc3=2.321307e-04
alterparam p_dv_lh3=3.260634e-03
alterparam p_dv_ld3=6.275981e-03
alterparam p_dv_lc4=3.271286e-03
alterparam p_dv_lh4=1.337916e-02
alterparam p_dv_ld4=-2.104234e-02
alterparam p_dv_lc5=-5.605501e-03
alterparam p_dv_lh5=1.658200e-02
alterparam p_dv_ld5=6.732355e-03
reset
let kdec = 1
stop when time > 140p
tran 2p 3390p 0 2p
let zero = 0
let lo = zero - 48e-3
let hi = zero + 48e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.25 + vdv/2
  let vn = vddv*0.25 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_sa0_lo_mv = $&offv"
let lo = zero - 48e-3
let hi = zero + 48e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.5 + vdv/2
  let vn = vddv*0.5 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_sa0_mid_mv = $&offv"
let lo = zero - 48e-3
let hi = zero + 48e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.75 + vdv/2
  let vn = vddv*0.75 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_sa0_hi_mv = $&offv"
destroy all
* lane seed 1, instance sa1 (seed 1002)
setplot const
alterparam p_dv_cbn=2.889089e-03
alterparam p_dv_cbp=-4.405608e-02
alterparam p_dv_spn=1.784425e-02
alterparam p_dv_spp=1.116268e-03
alterparam p_dv_snn=-1.588665e-02
alterparam p_dv_snp=1.561072e-02
alterparam p_dv_scn=1.324625e-02
alterparam p_dv_scp=-1.957814e-02
alterparam p_dv_sdn=1.498154e-02
alterparam p_dv_sdp=-8.259657e-03
alterparam p_dv_ckbn=-1.525878e-02
alterparam p_dv_ckbp=9.902390e-03
alterparam p_dv_kbn=-9.935364e-03
alterparam p_dv_kbp=-1.987616e-02
alterparam p_dv_ptl=-4.712288e-03
alterparam p_dv_pip=-3.448473e-03
alterparam p_dv_pin=-3.238526e-04
alterparam p_dv_rdp=-1.552934e-02
alterparam p_dv_rdn=3.816248e-03
alterparam p_dv_ntl=3.371320e-03
alterparam p_dv_nip=-3.270258e-04
alterparam p_dv_nin=-3.444895e-04
alterparam p_dv_tdl=-2.016933e-02
alterparam p_dv_dp=1.668109e-03
alterparam p_dv_dn=-8.754696e-03
alterparam p_dv_lna=-1.289001e-02
alterparam p_dv_lnb=-1.462197e-03
alterparam p_dv_lpa=-1.755065e-02
alterparam p_dv_lpb=1.240327e-03
alterparam p_dv_rsoa=3.343164e-02
alterparam p_dv_rsob=2.210997e-02
alterparam p_dv_rsxp=-7.276403e-03
alterparam p_dv_rsxn=-2.628102e-02
alterparam p_dv_bfna=2.186677e-03
alterparam p_dv_bfpa=-5.320555e-03
alterparam p_dv_bfnb=1.274427e-02
alterparam p_dv_bfpb=-1.162497e-02
alterparam p_dv_sn1qb=-1.011551e-02
alterparam p_dv_sn2qb=-8.413108e-03
alterparam p_dv_sp1qb=1.244112e-02
alterparam p_dv_sp2qb=1.161614e-02
alterparam p_dv_sn1q=-3.427263e-03
alterparam p_dv_sn2q=9.861979e-03
alterparam p_dv_sp1q=-6.150408e-03
alterparam p_dv_sp2q=2.691763e-03
alterparam p_dv_hi5n=-2.805646e-02
alterparam p_dv_hi5p=4.466566e-03
alterparam p_dv_hc0=-8.322649e-03
alterparam p_dv_hh0=7.451569e-03
alterparam p_dv_hd0=-3.923585e-03
alterparam p_dv_hc1=-1.030416e-02
alterparam p_dv_hh1=3.233896e-02
alterparam p_dv_hd1=-1.795270e-02
alterparam p_dv_hc2=-4.242927e-02
alterparam p_dv_hh2=9.820577e-03
alterparam p_dv_hd2=-2.476622e-02
alterparam p_dv_hc3=-1.003775e-02
alterparam p_dv_hh3=1.040813e-02
alterparam p_dv_hd3=-1.611547e-02
alterparam p_dv_hc4=-1.776166e-02
alterparam p_dv_hh4=-3.893577e-04
alterparam p_dv_hd4=2.452849e-02
alterparam p_dv_hc5=-4.165633e-02
alterparam p_dv_hh5=9.154326e-03
alterparam p_dv_hd5=6.919302e-03
alterparam p_dv_li5n=8.144103e-03
alterparam p_dv_li5p=3.517421e-03
alterparam p_dv_lc0=-4.015730e-02
alterparam p_dv_lh0=-5.998208e-03
alterparam p_dv_ld0=-1.888582e-02
alterparam p_dv_lc1=3.899105e-03
alterparam p_dv_lh1=-4.103092e-03
alterparam p_dv_ld1=-3.189470e-02
alterparam p_dv_lc2=-3.291332e-02
alterparam p_dv_lh2=-2.762977e-02
alterparam p_dv_ld2=3.214952e-02
alterparam p_dv_lc3=3.434833e-02
alterparam p_dv_lh3=3.174820e-02
alterparam p_dv_ld3=1.207023e-02
alterparam p_dv_lc4=1.145867e-02
alterparam p_dv_lh4=1.302902e-02
alterparam p_dv_ld4=1.824709e-02
alterparam p_dv_lc5=5.024664e-03
alterparam p_dv_lh5=1.558729e-02
alterparam p_dv_ld5=1.529691e-02
reset
let kdec = 1
stop when time > 140p
tran 2p 3390p 0 2p
let zero = 0
let lo = zero - 48e-3
let hi = zero + 48e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.25 + vdv/2
  let vn = vddv*0.25 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_sa1_lo_mv = $&offv"
let lo = zero - 48e-3
let hi = zero + 48e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.5 + vdv/2
  let vn = vddv*0.5 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_sa1_mid_mv = $&offv"
let lo = zero - 48e-3
let hi = zero + 48e-3
let j = 0
while j < 6
  let vdv = (lo + hi)/2
  let vp = vddv*0.75 + vdv/2
  let vn = vddv*0.75 - vdv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let ts = 140e-12 + 125e-12*kdec
  stop when time > $&ts
  resume
  let nq = length(v(q))
  let qq = v(q)[nq-1] gt vddv/2
  let kdec = kdec + 1
  if qq > 0.5
    let hi = vdv
  else
    let lo = vdv
  end
  let j = j + 1
end
let offv = -1000*(lo + hi)/2
echo "slicer_sa1_hi_mv = $&offv"
destroy all
setplot const
alterparam p_dv_cbn=0.000000e+00
alterparam p_dv_cbp=0.000000e+00
alterparam p_dv_spn=0.000000e+00
alterparam p_dv_spp=0.000000e+00
alterparam p_dv_snn=0.000000e+00
alterparam p_dv_snp=0.000000e+00
alterparam p_dv_scn=0.000000e+00
alterparam p_dv_scp=0.000000e+00
alterparam p_dv_sdn=0.000000e+00
alterparam p_dv_sdp=0.000000e+00
alterparam p_dv_ckbn=0.000000e+00
alterparam p_dv_ckbp=0.000000e+00
alterparam p_dv_kbn=0.000000e+00
alterparam p_dv_kbp=0.000000e+00
alterparam p_dv_ptl=0.000000e+00
alterparam p_dv_pip=0.000000e+00
alterparam p_dv_pin=0.000000e+00
alterparam p_dv_rdp=0.000000e+00
alterparam p_dv_rdn=0.000000e+00
alterparam p_dv_ntl=0.000000e+00
alterparam p_dv_nip=0.000000e+00
alterparam p_dv_nin=0.000000e+00
alterparam p_dv_tdl=0.000000e+00
alterparam p_dv_dp=0.000000e+00
alterparam p_dv_dn=0.000000e+00
alterparam p_dv_lna=0.000000e+00
alterparam p_dv_lnb=0.000000e+00
alterparam p_dv_lpa=0.000000e+00
alterparam p_dv_lpb=0.000000e+00
alterparam p_dv_rsoa=0.000000e+00
alterparam p_dv_rsob=0.000000e+00
alterparam p_dv_rsxp=0.000000e+00
alterparam p_dv_rsxn=0.000000e+00
alterparam p_dv_bfna=0.000000e+00
alterparam p_dv_bfpa=0.000000e+00
alterparam p_dv_bfnb=0.000000e+00
alterparam p_dv_bfpb=0.000000e+00
alterparam p_dv_sn1qb=0.000000e+00
alterparam p_dv_sn2qb=0.000000e+00
alterparam p_dv_sp1qb=0.000000e+00
alterparam p_dv_sp2qb=0.000000e+00
alterparam p_dv_sn1q=0.000000e+00
alterparam p_dv_sn2q=0.000000e+00
alterparam p_dv_sp1q=0.000000e+00
alterparam p_dv_sp2q=0.000000e+00
alterparam p_dv_hi5n=0.000000e+00
alterparam p_dv_hi5p=0.000000e+00
alterparam p_dv_hc0=0.000000e+00
alterparam p_dv_hh0=0.000000e+00
alterparam p_dv_hd0=0.000000e+00
alterparam p_dv_hc1=0.000000e+00
alterparam p_dv_hh1=0.000000e+00
alterparam p_dv_hd1=0.000000e+00
alterparam p_dv_hc2=0.000000e+00
alterparam p_dv_hh2=0.000000e+00
alterparam p_dv_hd2=0.000000e+00
alterparam p_dv_hc3=0.000000e+00
alterparam p_dv_hh3=0.000000e+00
alterparam p_dv_hd3=0.000000e+00
alterparam p_dv_hc4=0.000000e+00
alterparam p_dv_hh4=0.000000e+00
alterparam p_dv_hd4=0.000000e+00
alterparam p_dv_hc5=0.000000e+00
alterparam p_dv_hh5=0.000000e+00
alterparam p_dv_hd5=0.000000e+00
alterparam p_dv_li5n=0.000000e+00
alterparam p_dv_li5p=0.000000e+00
alterparam p_dv_lc0=0.000000e+00
alterparam p_dv_lh0=0.000000e+00
alterparam p_dv_ld0=0.000000e+00
alterparam p_dv_lc1=0.000000e+00
alterparam p_dv_lh1=0.000000e+00
alterparam p_dv_ld1=0.000000e+00
alterparam p_dv_lc2=0.000000e+00
alterparam p_dv_lh2=0.000000e+00
alterparam p_dv_ld2=0.000000e+00
alterparam p_dv_lc3=0.000000e+00
alterparam p_dv_lh3=0.000000e+00
alterparam p_dv_ld3=0.000000e+00
alterparam p_dv_lc4=0.000000e+00
alterparam p_dv_lh4=0.000000e+00
alterparam p_dv_ld4=0.000000e+00
alterparam p_dv_lc5=0.000000e+00
alterparam p_dv_lh5=0.000000e+00
alterparam p_dv_ld5=0.000000e+00
reset
* ---- D: input capacitance at 1 GHz (ck held low, then high) and the switches' noise
alterparam acn=1
reset
ac lin 1 1e9 1e9
let cin = -imag(vinn#branch)/(2*pi*1e9)*1e15
echo "slicer_cin_reset_ff = $&cin"
destroy all
alterparam ckv0=1
reset
ac lin 1 1e9 1e9
let cin = -imag(vinn#branch)/(2*pi*1e9)*1e15
echo "slicer_cin_eval_ff = $&cin"
destroy all
alter vcal dc = $&vddv
ac lin 1 1e9 1e9
let cin = -imag(vinn#branch)/(2*pi*1e9)*1e15
echo "slicer_cin_cal_ff = $&cin"
destroy all
alterparam acn=0
alterparam acp=1
reset
alter vcal dc = $&vddv
ac lin 1 1e9 1e9
let cin = -imag(vinp#branch)/(2*pi*1e9)*1e15
echo "slicer_cin_inp_cal_ff = $&cin"
destroy all
alterparam acp=0
alterparam ckv0=0
reset
alter vcal dc = 0
noise v(xs.gp,xs.gn) vinp dec 20 1e6 1e12
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
setplot noise2
let nsw = onoise_total*1000
echo "slicer_nsw_mv = $&nsw"
echo KD_DONE
.endc
.end
