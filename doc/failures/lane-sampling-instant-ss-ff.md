# Lane: the coded sampling instant early at ss and late at ff

- Seen: the lane by hand on 7949e56 (2026-12-21): sampling_offset_ps 1.17 / 3.27 / 3.22 at tt /
  ss / ff against 3; signed (the eye's centre less the coded instant, + where the lane samples
  early), sa0 / sa1: tt +0.51 / -1.17, ss +3.27 / +2.41, ff -2.85 / -3.22.
- Split, read by hand from those runs' waves and from the runs of a75f717 (the PRBS run less the
  far-idle run gives the far part; as in 'Lane: the sampling instant early at ss'), ps, sa0 / sa1:

  | piece | ss, 7949e56 | ff, 7949e56 | ss, a75f717 | ff, a75f717 |
  |---|---|---|---|---|
  | clock wire: the lane's pad before the arrival run | +4.00 / +3.99 | +3.40 / +3.41 | -0.11 / -0.12 | -0.07 / -0.05 |
  | pad to ck (ckb): the clock-path deck's less the lane's | +0.06 / -0.58 | -1.08 / -2.74 | -0.13 / -0.83 | -1.06 / -2.85 |
  | the far eye centre of the model's pulse less the model's centre | -2.09 | -5.16 | 0 | 0 |
  | the lane's far eye centre less the pulse's | +0.79 / +0.92 | +0.34 / +1.13 | +0.55 / +0.67 | -0.07 / +0.64 |
  | own residual echo: the whole eye less the far part | +0.98 / +0.63 | -0.26 / +0.24 | +0.92 / +0.71 | +0.21 / +0.82 |
  | the code: the model's centre less its instant | -0.46 | -0.09 | +0.21 | -0.46 |
  | sum, the lane's reading | +3.27 / +2.41 | -2.85 / -3.22 | +1.45 / +0.65 | -1.44 / -1.90 |

- Cause: two of the model's timings came from fixtures unlike the lane's. (1) The arrival run
  timed the far clock's first step from a wire at rest (82.05 / 80.31 ps at ss / ff); the lane's
  running 8 GHz clock crosses at its pad at 78.05 / 76.91. (2) The eye's centre was the arrival
  run's data step plus UI/2, timed at a fixed VDD/4 behind an ideal 50 ohm scaled by rscale
  (1.15 / 0.85), so that the crossing, not at half the swing, came 1.8 ps early at ss and 1.3 ps
  late at ff; and a step's half-swing crossing plus UI/2 lies 3.8 ps after the centre of the far
  eye over PRBS7 at every corner (the pulse deck's). The two nearly cancelled at tt.
- Fix: the arrival run times the pad on a running clock (edges 8 to 15; 77.40 / 77.94 / 76.84 ps
  at tt / ss / ff, within 0.12 ps of the lanes' pads); the delay code centres
  model.far.far_eye_centre_ps, the far pulse's eye over PRBS7 read as the lane reads its eye
  (105.28 / 105.45 / 105.19 ps). Codes: tt 46 to 47, ss 16 to 17, ff 18 to 17. The lane on
  a75f717 by hand (2026-12-21): tt 2.44 (sa0 0.64), ss 1.45 (sa1 0.65), ff 1.90 (sa0 1.44); tt
  read 1.17 before only because its two errors cancelled. The far launch, placed by the clock's
  arrival, now meets the trained phase within 1.3 ps (2.3 to 5.4 before), and residual_echo_mv
  follows the model's worst: 17.3 / 16.4 / 10.7 against 18.4 / 16.5 / 17.3 mV.
- Left: in the lane ck is 1.1 ps (tt, ff) and ckb 2.8 ps later than the clock-path deck says, 0.1
  and 0.8 at ss, so sa1 samples late; the lane's local rails average 9.2 mV under VDD at every
  corner, +1.3 to +2.0 ps by the deck's ps/mV, which fits ck and ckb's mean at tt and ff (+1.9,
  +2.0) but not at ss (+0.5), so the model does not take it. The own residual echo and this end's
  switching driver move the lane's eye 0.2 to 1.6 ps later. The model has none of them.
