* far_end: the bench's far end of the lane (the architecture, §3 bench fixtures).
* Not product. It does not move with the die's corner: no rscale or cscale.
*   dsrc   its data source, 0..VDD with 15 ps 20-80 % edges (a PWL the bench writes)
*   dpad   its data bump: the source through 50 ohm, 150 fF of pad and ESD
*   dref   its own launched waveform: an identical source into an ideal
*          50 ohm load with the same 150 fF, subtracted from dpad by the bench
*   cksrc  its forwarded clock's source; ckpad its clock-out bump (50 ohm source
*          termination, 150 fF)
*   ckin   its clock-in bump, where this end's forwarded clock ends
*          unterminated in 150 fF; the bench samples dpad - dref with it, UI/2 late
*   ref    its ground: the package plane, which its bumps reach as this die's do
*          (the design review R-15; its sources are written against it too), or
*          the ground of a deck with ideal supplies
.subckt far_end dsrc dpad dref cksrc ckpad ckin ref
Rsd  dsrc  dpad 50
Cpd  dpad  ref  150f
Rsr  dsrc  dref 50
Rlr  dref  ref  50
Cpr  dref  ref  150f
Rsc  cksrc ckpad 50
Cpc  ckpad ref  150f
Cpi  ckin  ref  150f
.ends far_end
