# DR-8: core words through kd_gbx_tx and kd_gbx_rx arrive whole and in order at each of the four 125 ps core-to-ck2 offsets a divider start state can give.
name = "gbx_phases"
kind = "module"
test = "gbx_phases"

[[runs]]
ph_tx = 0

[[runs]]
ph_tx = 125

[[runs]]
ph_tx = 250

[[runs]]
ph_tx = 375
