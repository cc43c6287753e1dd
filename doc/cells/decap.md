# decap

The cell `cells/common/decap.sp` (the architecture, §3 Blocks). Ports, in order: `vdd vss`.

decap: this lane's on-die decoupling between its local rails (the
architecture, §6 Benches: at most 40 pF with 0.2 ohm ESR).
Ideal C and R, both scaled with the corner.
