# efir: a data term left at code 0

- Seen: the first slice design gave dv = 0.38, 0.61 and 0.29 mV at code 0 (echo deck, tt).
- Cause: in its NAND and NOR halves the data transistor sat in parallel with the static holder,
  so an off bit still followed the data a little.
- Fix: each half is a tri-state inverter with a separate holder; dv(0) = 0.000 mV.
