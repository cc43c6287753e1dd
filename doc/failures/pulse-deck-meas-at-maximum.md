# Pulse deck: a measure at the maximum that is not crossed

- Seen: `meas ... when v = max` failed "out of interval" at ss and ff; it happened to work at tt.
- Cause: an exact-equality measure at a maximum is not reliably crossed on the time grid.
- Fix: the reader takes the peak's time from the waveform.
