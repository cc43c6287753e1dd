# Far-pad reflection: four times its budget, and out of the replica's reach

- Seen: `bench/reflection.py` (second review of the plan, case 6), tt and ss: the far pad's
  150 fF reflects this end's own edges back 2.1 UI later; sampled at the slicers' instants
  (this end's own transitions) it is 17.6 mV at tt and 15.1 mV at ss, against 4 mV in the
  architecture's residual-echo budget (§7 Budgets) and 25 mV of limit for the whole residual.
- Cause: the architecture's replica is one tap: ec and ee shape the current bit only, while the
  reflection is a pattern response at lags 2 to 4 UI (least-squares taps at tt: −16.9, +11.8,
  +3.4 mV; nothing on lags 0 and 1).
- Fix: not made yet. Taps on own data 2 and 3 UI late in the replica (tiny slices of a few
  kilohms into vref, switched half a UI away from the sampling instant) would leave about
  3.5 mV by the fit; three taps about 2 mV. Until then the residual-echo row stays pending with
  this as its reason, and the budget in the architecture, §7 is not met.
