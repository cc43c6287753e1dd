# predrv

The cell `cells/tx/predrv.sp` (the architecture, §3 Blocks). Ports, in order: `din dinb idle pu pd vdd vss`.

predrv: segment drive of drv (the architecture, §3 Blocks). din/dinb: full-swing data from
the serialiser (16 Gb/s); idle: static control. Outputs pu, pd: the gate nets of the two
drv legs (inverter legs, so a low gate drives the pad high).
  data (idle = 0): pu = pd = NOT din, so the pad follows din.
  idle (idle = 1): pu = 0, pd = 1: leg U high, leg D low, the pad at mid-level.
Three inversions from din. The first stage is a stacked inverter (enable device in series
in both stacks) with a static override, the same topology on both paths, so pu and pd
leave with the same delay; the idle gating is kept out of the fast stages. The last stage
is sized so that the drv gates swing fully within one bit: a slower, slew-limiting last
stage (10/8 fins, 25 ps pad edges) left the gates short of the rails after single bits and
moved the pad edges by 7 ps with the data pattern. The 20-30 ps pad edge (own edges
slew-limited, the design review DR-2) is made in drv by two staggered slices instead.
The last stage, 28 P / 22 N fins (stage 2, 7 / 6, keeps a fan-out of about 4), is set by the
forwarded clock's skew (the design review DR-9; the clk_tx block deck, which runs the lane's
transmit path):
  - strength: the drv gates (about 29 fF on pu and pd, 15 fF more behind drv's 1 kohm gate
    resistor) come near their rails within a bit even at ss, so a pad edge after a run of equal
    bits leaves at most 1.7 ps after one after a single bit; the clock copy toggles every bit
    and so always sees the single-bit case. More fins would settle them further but speed the
    pad edge at ff below DR-2's 20 ps.
  - P/N: the pad's rise delay within 1 ps of its fall delay at tt, ss and ff. The clock's
    rising pad edges come from rising clock edges and its falling ones from falling edges, but
    a data rise may leave at either; a rise delay 1.2 ps (tt) to 1.5 ps (ff) longer than the fall
    delay, as 24 / 18 fins gave, put every data rise at a falling clock edge that much behind
    the clock.
Pad edges with drv (the drv block deck, by hand, branch txskew (merged in 5e16c18), 2026-12-20): 21.6 / 22.0 ps
rise / fall (10-90 %) at tt, 25.3 / 26.5 at ss, 20.0 / 20.1 at ff (24 / 18 fins: 22.7 / 22.8,
26.7 / 27.6, 21.0 / 20.7); the predrv's power 254 uW at tt (244 before).
dinb carries a gate load equal to din, so both serialiser outputs see the same load.
