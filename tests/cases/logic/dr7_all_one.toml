# DR-7: an all-one stream into a checker expecting inverted polarity (end A), where the recurrence alone would pass it: errors and loss of lock.
name = "dr7_all_one"
kind = "module"
test = "prbs"

[setup]
stream = "one"
chk_invert = 1

[expect]
errors = true
lock = 0
lol = 1
