# Replica: a capacitive kick from the dummy drains

- Seen: to make ee's low codes faster than the line, capacitors from the dummy legs' drains (dmu,
  dmd, which swing rail to rail in phase with vref) to vref, and ee's steps doubled (6, 12, 24 fF);
  the echo deck at ss, z = 13, then the model on the other decks' figures (by hand, 2026-12-20).
  12 fF each, direct: ee 0 crosses 3.1 ps before the line, 0.68 ps a step, but the model's
  residual echo is 34.0 mV (19.5 before) with fit rms 10.7 mV. Behind 350 ohm: 23.5 mV; behind
  1 kohm: 18.4 mV, rms 6.9 mV, ee 6 and h1 -15.
- Cause: the kick is a current through a capacitor from an edge that leads vref's: vref runs up to
  11 % of its swing ahead of the line in the first 15 ps of the edge and then lags it, a shape
  no code or tap takes out; slowed to fit, it only shifts the range, and the fit still slides to
  h1's range end (the valley in the note 'Wireload: at ss the reference's edge lags the line's at
  every edge code').
- Fix: not kept; the replica is as before. A negative capacitance that keeps vref's shape needs a
  plate that follows vref's own edge, which nothing in the cell does.
