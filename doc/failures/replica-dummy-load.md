# Replica: its pre-driver copy saw the wrong load

- Seen: `bench/blocks/replica.sp` (tt), first version: 88 mV peak-to-peak of line-minus-reference
  at mid codes, and 0.41 mW of overlap current in the dummy gate loads.
- Cause: the quarter-scale legs load the pre-driver copy with a quarter of drv's gate charge, so
  its edges were faster than the transmit path's; the first dummy loads (98 ohm drain resistors)
  drew crowbar current and their Miller charge differed from a drv drain held by the line.
- Fix: dummy legs on their own node behind 400 ohm, sized by the line and reference crossings
  (within 0.15 ps at tt): 8.8 mV peak-to-peak at mid codes. The R_L switches' 130 mV drop was
  taken up by scaling the load resistors by 0.913.
