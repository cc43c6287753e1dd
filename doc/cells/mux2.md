# mux2

The cell `cells/tx/mux2.sp` (the architecture, §3 Blocks). Ports, in order: `a b s sb y vdd vss`.

mux2: clocked 2:1 selector of the latch-mux (the architecture, §3 Blocks). y = a while s=1
(sb=0), y = b while s=0 (sb=1). Each input drives its own inverter (ai = not a, bi = not b);
two transmission gates, one on while s=1 and one while s=0, connect ai or bi to node m, and an
output inverter gives y = not m. Exactly one gate is on in each phase, so m is always driven;
the gates sit next to m, so the switching instant is set by s/sb, and a data input that settles
before its phase does not show at y.

No node keeps charge from earlier bits: ai and bi are driven at all times, and m is driven
through one gate or the other. The earlier cell, two C2MOS tri-state inverters on m with the
select devices next to m, left the node between a branch's data and select devices floating
whenever the data device was off; at the next select edge that node held what the bit before
last had left there, so an output edge after two equal bits on the newly selected input came
1.4 ps (tt) to 2.3 ps (ss) later than one after a single bit, while the forwarded-clock copy
(then a mux2 with a=vdd, b=vss) always saw the early case (the failure note 'mux2: the select
edge's timing depended on the bit before last'). Input load (4 P + 3 N fins on a and on b) and
clock load (3 N + 4 P fins on s and on sb) are those of the earlier cell. The gates' kicks on m
cancel, since s and sb carry equal fins; an input changing while its gate is off moves y by
under 1 mV.

The last instances of ser8 run at 8 GHz (16 Gb/s) into the pre-drivers (the forwarded clock
leaves through an inverter instead, about 5 ps ahead: clk_tx). The output inverter's P/N 6/5
sets its rise delay to its fall delay. Alone into 2.5 fF with 10 ps select edges (a=vdd, b=vss;
by hand, branch txskew (merged in 5e16c18), 2026-12-20): s to y 13.0 ps rising, 13.2 ps falling at tt (17.5 /
18.0 at ss, 10.3 / 10.3 at ff), edges 7.9 / 7.5 ps (20-80 %) at tt; the earlier cell gave 13.9
/ 14.2 ps at tt.
