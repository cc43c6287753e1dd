.subckt decap vdd vss
Cdec vdd nesr {40p*cscale}     $ the stated ceiling: 40 pF of MOS and MIM decap under the lane
Resr nesr vss {0.2*rscale}     $ its stated series resistance (0.2 ohm)
Cw_nesr nesr vss {0.15f*cscale}  $ local wire load
.ends decap
