# Model: timing error rate about 0.5 everywhere

- Seen: the estimated timing BER was about 0.5 at every instant (model on its provisional
  figures).
- Cause: template edges were searched within +-UI/2 only and missed the edge at -UI/2.
- Fix: the search runs from the previous bit's instant to this bit's.
