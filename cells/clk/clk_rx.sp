.subckt clk_rx pad ckout vdd vss
* mid-level: two poles of 0.4 ns each; 8 GHz ripple at ref below 1 mV for a
* 0.6 V p-p wire, settles in about 2.5 ns; 20 kohm keeps the pad's AC load
* negligible beside its 150 fF (133 ohm at 8 GHz)
Rf1 pad m1 {20k*rscale}
Cf1 m1 vss {20f*cscale}
Rf2 m1 ref {20k*rscale}
Cf2 ref vss {20f*cscale}
* input inverters: 6 fins each side so the 1-fin keeper sets a hysteresis of
* about 49 mV (4 fins gave 88 mV, 3 fins 130 mV); 6 uA a fin pair at mid-level
Na1n xa pad vss vss nmos_lvt nfin=6 l=20n    $ pad inverter, pull-down: 6 fins against the 1-fin keeper
Na1p xa pad vdd vdd pmos_lvt nfin=6 l=20n    $ pad inverter, pull-up: matches the pull-down (trip near VDD/2)
Nb1n xb ref vss vss nmos_lvt nfin=6 l=20n    $ mid-level inverter: the pad inverter's twin, cancels its trip point
Nb1p xb ref vdd vdd pmos_lvt nfin=6 l=20n    $ mid-level inverter: the pad inverter's twin
* keeper: the smallest device, the hysteresis is its strength against 6 fins
Nk1n xb xa vss vss nmos_lvt nfin=1 l=20n     $ keeper xa -> xb: 1 fin, sets the hysteresis
Nk1p xb xa vdd vdd pmos_lvt nfin=1 l=20n     $ keeper xa -> xb: 1 fin, sets the hysteresis
Nk2n xa xb vss vss nmos_lvt nfin=1 l=20n     $ keeper xb -> xa: 1 fin, sets the hysteresis
Nk2p xa xb vdd vdd pmos_lvt nfin=1 l=20n     $ keeper xb -> xa: 1 fin, sets the hysteresis
* output: one inverter restores a full-swing edge into the delay line's
* 3-fin input and 1 fF of wire; its twin on xb keeps the two sides loaded alike
Noan ckout xa vss vss nmos_lvt nfin=3 l=20n  $ output: 3 fins, about 10 ps edges into 3 fins and 1 fF
Noap ckout xa vdd vdd pmos_lvt nfin=3 l=20n  $ output: 3 fins, matched to the pull-down for duty cycle
Nobn xd xb vss vss nmos_lvt nfin=3 l=20n     $ dummy load on xb: the output's twin
Nobp xd xb vdd vdd pmos_lvt nfin=3 l=20n     $ dummy load on xb: the output's twin
Cw_m1 m1 vss {0.15f*cscale}
Cw_ref ref vss {0.15f*cscale}
Cw_xa xa vss {0.15f*cscale}
Cw_xb xb vss {0.15f*cscale}
Cw_xd xd vss {0.15f*cscale}
.ends clk_rx
