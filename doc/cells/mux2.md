# mux2

The cell `cells/tx/mux2.sp` (the architecture, §3 Blocks). Ports, in order: `a b s sb y vdd vss`.

mux2: clocked 2:1 selector of the latch-mux (the architecture, §3 Blocks).
y = a while s=1 (sb=0), y = b while s=0 (sb=1).
Two C2MOS tri-state inverters share node m (exactly one is on in each phase,
so m is always driven), an output inverter gives y = not m. The select
transistors sit next to m, so the switching instant is set by s/sb and a
data input that settles before its phase does not show at y.
The last instance of ser8 runs at 8 GHz (16 Gb/s) into the pre-driver, and
a copy with a=vdd, b=vss, s=ck8, sb=ck8b makes the forwarded clock: the
rising edge of y goes through the n stack of branch a and the output P, the
falling edge through the p stack of branch b and the output N, and their
sizes are set so that the two delays match. At tt into 2.5 fF with 10 ps
select edges: s to y 13.9 ps rising, 14.2 ps falling, edges 8 ps (20-80 %).
