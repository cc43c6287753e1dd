# Echo deck: the falling own step not taken from a settled level

- Seen: the line's falling step began 24 UI after the rise, at 539 mV against 528.9 mV at DC;
  the model's held level was 10 mV off, and the residual fit needed a 10 mV offset (22 to
  25 mV without it; echo deck, tt).
- Cause: the trace's skin-effect creep had not settled in 24 UI.
- Fix: two runs for the line, each starting from its own DC level.
