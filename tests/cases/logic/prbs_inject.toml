# An error injected by the generator (one flipped bit) is counted by the checker.
name = "prbs_inject"
kind = "module"
test = "prbs"

[setup]
stream = "generator"
seed = 5
gen_invert = 0
chk_invert = 0
inject = true

[figures]
roles = ["injected"]
