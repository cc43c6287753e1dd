# Second review, case 3: kd_echo_search alone on the model, far end idle, at 8 phases of own edges across a UI: no echo_fail (ee may go back to the model's code), ec closes at every phase.
name = "echo_phases"
kind = "module"
test = "echo_phases"

[setup]
phases = [0, 2, 4, 6, 8, 10, 12, 14]
delay_words = 5

[figures]
roles = ["echo_phases"]
