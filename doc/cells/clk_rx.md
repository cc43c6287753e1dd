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
gives the hysteresis (about +21/-28 mV about the mid-level at tt, 49 mV
wide). A still wire (no far clock, DR-6) sits inside it and leaves ckout
still; the matched inverters cancel their own trip point.
