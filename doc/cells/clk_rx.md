# clk_rx

The cell `cells/clk/clk_rx.sp` (the architecture, §3 Blocks). Ports, in order: `pad ckout vdd vss`.

clk_rx: receiver of the forwarded 8 GHz clock (the architecture, §3 Blocks).
pad   : the clock wire at this end's pad (source-terminated at the far end,
        open here): a rounded swing of several hundred mV about VDD/2
ckout : full-swing CMOS clock, in phase with the pad (rising with it)

The wire is compared with its own mid-level: a two-pole RC low-pass of the
pad gives the wire's average (VDD/2 on a running clock, whatever the swing),
so the decision level follows the wire and not a device threshold. The RC
draws no DC current, so the source-terminated wire is not shifted.
The comparator is a pseudo-differential pair of inverters (pad -> xa,
mid-level -> xb) with a weak cross-coupled pair between xa and xb: the pair
latches the last decision and the input inverter must overcome it, which
gives the hysteresis. A still wire (no far clock, DR-6) sits inside it and
leaves ckout still; the matched inverters cancel their own trip point.

The supply deck (bench/blocks/supply.sp) measures both, at every corner of the
blocks bench. The hysteresis: clk_rx on ideal rails with its mid-level node
held at VDD/2, the pad swept up and then down by dc sweeps (0.5 mV steps, each
point from the last one's state); the pad's distance from the mid-level where
ckout rises (clkrx_hyst_up_mv) and falls (clkrx_hyst_dn_mv). The still wire
(the design review R-19): two copies of the lane's clock input on the local
rails of the stated supply network, this end transmitting PRBS7 and its
forwarded clock, the far end's clock source held at 0 and at VDD/2 on the
package plane, through its 50 ohm and 150 fF, the clock trace and the pad
cell; clk_rx's output transitions after 500 ps (clkrx_still_toggles, the
project row clkrx_still_wire, max 0) and the comparator's largest input there
(pad less mid-level).

| corner | hysteresis up / down (mV) | width (mV) | still-wire edges (low, mid) | largest input (low, mid; mV) |
|---|---|---|---|---|
| tt | +15.7 / -25.7 | 41.5 | 0, 0 | 3.09, 3.06 |
| ss | +15.2 / -22.2 | 37.5 | 0, 0 | 2.60, 2.58 |
| ff | +13.7 / -23.7 | 37.5 | 0, 0 | 3.47, 3.44 |

(the blocks bench, bench/lane.py blocks, by hand on 99d58d1, 2026-12-20.) The wire's
largest input stays under a quarter of the narrower threshold: with the traces
returning in the package plane, the local rails' common mode against it is 5
to 9 mV peak to peak (supply_cm_pp_mv), and the mid-level's RC follows the pad.
