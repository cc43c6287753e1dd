# Channel: 20 ohm of DC resistance gave an echo the replica cannot cancel

- Seen: the behavioural lane (`python3 bench/lane.py lane --behav`, tt): the echo search drove
  ec to its end of range with the amplitude correlation never changing sign
  (echo_trace: +39 … +19 at every code), so the line's own echo was larger than any replica
  setting.
- Cause: the first trace reached 4.1 dB at 8 GHz with a fine line of 20 ohm DC resistance
  (skin onset 1 GHz). The near end then sees the far 50 ohm termination through 20 ohm: after the
  round trip its own level creeps from VDD/2 to 0.58·VDD, a long tail that the one-tap replica,
  built for the architecture's DC gain of 1 (§2 Signalling; DR-4), does not follow.
- Fix: the trace is rebuilt as the organic package's thick copper line (a DC resistance of about
  1.5 ohm, skin effect from tens of MHz), with the same 4.0–4.2 dB at 8 GHz; the bench prints its
  DC gain and the near end's creep (`dc_gain`, `echo_tail_mv`).
