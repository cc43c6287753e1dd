# Forwarded clock: 3.1 ps early at ss in the lane

**Seen.** The clean-clone CI of a019155 (2026-12-20, 18:10 to 18:34 UTC): the lane's
tx_skew_ps (data less clock at the far pads) 0.87 / 3.14 / 0.08 ps at tt / ss / ff against
the locked 3 ps; the clk_tx block deck of the same run read 0.63 / 2.61 / 0.18 ps, under its
project row tx_clock_skew_corners.

**Cause.** clk_tx's first stage, an inverter pair that leads ser8's last mux2 by the lag the
unterminated clock wire takes back, was sized (5 / 4 fins) on the deck to about 5 ps of lead at
tt. A gate delay grows more from tt to ss than the wire's lag does, so the lead overshoots at
ss; and the deck reads 0.25 to 0.5 ps under the lane (the lane's supply network and the far
end's real clock edges are not in the deck), which put the lane over the row.

**Fix.** The inverters at 4 / 3 fins: the deck reads 1.61 / 0.44 / 1.91 ps in size at tt / ss /
ff (clock late by 1.6 and 1.9 ps at tt and ff, early by 0.4 ps at ss; by hand, 2026-12-20), so
the lane's spread sits about the middle of the +-3 ps window. The lane with it: the CI named
in the README.
