# Logic bench: the echo loop check rejected converged codes

- Seen: at phase 4 the check called the echo search's codes unconverged (logic bench on the
  model's tt figures).
- Cause: the logic's lag search locks onto the own bit whose level dominates the decision, one
  UI before own[k] at phases 0 to 4 (before the own edge's half swing); the check used own[k].
- Fix: the check finds its frame as the logic does, from the start codes. A Python copy of the
  search showed that frame converges there (3.9 mV at phase 0) and the own[k] frame diverges.
