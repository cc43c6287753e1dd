# drv

The cell `cells/tx/drv.sp` (the architecture, §3 Blocks). Ports, in order: `pu pd pad vdd vss`.

drv: source-series-terminated voltage-mode driver, 50 ohm (the architecture, §2 Signalling
and §3 Blocks). Two equal legs of 100 ohm; leg U is driven by pu, leg D by pd.
  data: pu = pd = NOT data, both legs together: 50 ohm to the rail, the pad follows data.
  idle: pu low, pd high: leg U to vdd, leg D to vss, 50 ohm to VDD/2 (mid-level drive).
Each leg is two equal slices in parallel (200 ohm each), each slice an inverter-like pair of
switches, each switch with its own series resistor to the pad (the resistors bound the
overlap current while a slice changes state; P and N of a slice share one gate net, no
break-before-make). Slice a takes the gate net directly, slice b through a series gate
resistor (1000 ohm on ~15 fF, ~14 ps): the pad edge is two fast steps a few ps apart, so the
gates can swing fully within a bit (no data-dependent edge timing) while the pad edge stays
20-30 ps (own edges slew-limited, the design review DR-2).
Split: a quarter switch, three quarters ideal resistor in every path (147 ohm + ~50 ohm a
slice path). The resistor share keeps the impedance near the rscale spread (+-15 %); the
switch share costs gate charge: 1000 fins, ~58 fF, on pu and pd together.
