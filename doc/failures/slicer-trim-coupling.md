# Slicer: the low trim reached the high common mode

- Seen: 8 to 10 mV left at VDD/4 whenever th moved in the second pass (offset bench, ss).
- Cause: tl's kick reached xp/xn through Ndp/Ndn's gate-drain capacitance (-0.3 mV a code at
  3 VDD/4), so the two trims were not independent.
- Fix: small cancelling capacitors (0.16 of each plate) onto the far x node.
