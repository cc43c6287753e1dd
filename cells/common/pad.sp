* pad: bump pad with its ESD protection, as the ideal capacitance the
* architecture states (§3 Blocks: 150 fF of pad and ESD at each end).
* pad  : the package side (bump), where the channel lands
* core : the die side, where driver, clock receiver and slicers connect
* The pad and the ESD clamps are one node at these frequencies; the 0.2 ohm
* between them stands for the top-metal strap and keeps the two nets apart
* for probing. Both scale with the corner (rscale, cscale).
.subckt pad pad core vss
Rstrap pad core {0.2*rscale}     $ top-metal strap from bump to the core's first via stack
Cpad   pad vss  {150f*cscale}    $ pad metal plus ESD diodes: the stated 150 fF
.ends pad
