# pad

The cell `cells/common/pad.sp` (the architecture, §3 Blocks). Ports, in order: `pad core vss`.

pad: bump pad with its ESD protection, as the ideal capacitance the
architecture states (§3 Blocks: 150 fF of pad and ESD at each end).
pad  : the package side (bump), where the channel lands
core : the die side, where driver, clock receiver and slicers connect
The pad and the ESD clamps are one node at these frequencies; the 0.2 ohm
between them stands for the top-metal strap and keeps the two nets apart
for probing. Both scale with the corner (rscale, cscale).
