# Second review, case 1: a marker stream delayed by each of 0..15 bits; kd_gbx_rx slips until kd_align sees the marker twice, at all 16 rotations.
name = "rotations"
kind = "module"
test = "rotations"
