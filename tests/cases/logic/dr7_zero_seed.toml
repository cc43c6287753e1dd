# DR-7: a zero seed written to the generator: it must still send PRBS7 (never stick at zero), which checks clean at its polarity.
name = "dr7_zero_seed"
kind = "module"
test = "prbs"

[setup]
stream = "generator"
seed = 0
gen_invert = 1
chk_invert = 1

[expect]
errors = false
lock = 1
lol = 0
