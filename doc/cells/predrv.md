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
Its P/N ratio sets rise = fall (duty).
dinb carries a gate load equal to din, so both serialiser outputs see the same load.
