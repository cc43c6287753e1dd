# Second review, case 3: kd_echo_search alone on the model, far end idle, at all 16 phases of own edges across a UI: no echo_fail (ee may go back to the model's code), ec closes at every phase, and the model's peak residual at the codes found is at most 1.5 mV above the model's starting codes' at that phase.
name = "echo_phases"
kind = "module"
test = "echo_phases"

[setup]
phases = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15]
delay_words = 5

[figures]
roles = ["echo_phases"]
