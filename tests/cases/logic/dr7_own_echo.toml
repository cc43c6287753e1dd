# DR-7: end A's own PRBS7 (true polarity) into A's checker, which expects B's inverted sequence: a copy of one's own echo never checks clean.
name = "dr7_own_echo"
kind = "module"
test = "prbs"

[setup]
stream = "generator"
gen_invert = 0
chk_invert = 1

[expect]
errors = true
lock = 0
