# drv: a stacked trim raised the idle impedance

- Seen: the first impedance trim (bit 0: an 8-fin P and a 4-fin N switch, each behind its own
  enable of four times its fins, about half of each 2380 ohm path in devices), swept with the drv_z
  deck's circuit (2026-12-20): at tt, z = 7, 47.4 / 48.7 / 53.7 ohm high / low / idle, and idle
  drifted further from high at every code (idle 7.3 % above 50 ohm at the best code; ss 15.9 % at
  z = 15, out of range).
- Cause: in idle each leg carries VDD / 200 of crowbar current, twice a leg's share in high or low;
  a path with half its resistance in a stack of two devices in triode loses small-signal
  conductance with that current, and the N path (70 % in devices) most.
- Fix: the trim's switches at a quarter of their path, as the base's (12 / 8 fins at bit 0), and
  one enable a side a bit shared by the two legs (about an eighth of the path, and half of it in
  idle, which lowers idle): 49.6 / 49.6 / 51.2 ohm at tt, z = 6, idle 1.5 % above high. The price
  is gate charge: 1.38 times the first drv's fins on the predrv.
