# DR-7: an all-zero stream (a stuck wire, or a zero-seeded generator) into a checker expecting true polarity (end B): errors and loss of lock.
name = "dr7_all_zero"
kind = "module"
test = "prbs"

[setup]
stream = "zero"
chk_invert = 0

[expect]
errors = true
lock = 0
lol = 1
