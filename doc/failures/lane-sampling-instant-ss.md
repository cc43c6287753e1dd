# Lane: the sampling instant early at ss

- Seen: the lane run by hand on the design of 89ab22c (2026-12-20): sampling_offset_sa0_ps
  4.63 and sa1 5.91 at ss, 1.67 and 2.77 at ff (row: 3 ps for the worse slicer, R-7); 0.11
  and 4.82 at tt in the clean-clone CI of 90c7172. Signed (bench/lane.py eye(), the eye's
  centre less the sampling instants, on the PRBS run's waves): ss +4.63 / +5.91, ff +1.67 /
  −2.77. At ss both slicers sample early.
- Where sa0's offset comes from, read from the same waves with prbs_figs and eye() (the far
  part alone: the PRBS run less the far-idle run, same own bits and codes); a diagnostic by
  hand, not a bench. Each piece in ps, + where it makes the lane sample early:

  | piece | ss | ff |
  |---|---|---|
  | the clock: the lane's instant before the model's at the same code | +1.62 | +1.15 |
  | … the clock wire: the lane's pad crosses before the arrival run says | +3.21 | +3.54 |
  | … pad to ck: the lane's path longer than the clock-path deck's | −1.59 | −2.43 |
  | the far data: the lane's far eye centred after the model's superposed pulse's | +1.92 | +3.25 |
  | own residual echo: the whole eye against the far part alone | +1.09 | +0.02 |
  | the code: the model's far eye over the same bits against its instant | 0.00 | −2.75 |
  | sum (the lane's reading) | +4.63 | +1.67 |

- Causes. (1) The code choice (the model's): delay_code took, among the codes within half the
  line's largest step (2.75 ps) of the best, the one nearest mid code, so code 43 (1.57 ps
  before its centre, arrival_data + UI/2) won over its neighbour 44 (0.47 ps after it).
  (2) The clock wire: the arrival run times the clock's first step on a wire at rest
  (82.05 ps at ss); on a running 8 GHz clock the same fixture crosses at 77.9 ps (tt 77.4
  against 81.2, ff 76.8 against 80.3; the arrival deck by hand with the lane's far clock
  source); the lane's pad, with clk_rx on it, crosses at 78.8 (ss) and 76.8 ps (ff).
  (3) The supply: the lane's local rail averages 655.7 mV at ss (9.3 mV under 0.665 V), for
  which the deck's −0.445 ps/mV predicts 4.1 ps more from pad to ck; the lane shows 1.6
  (270.3 against 268.7 ps at code 43), the rest being the pad's waveform (the channel's edges
  against the deck's two-pole stand-in) or the loads, not separated here. (4) The far data:
  the lane's far signal crosses zero 0.8 ps (ss) and 1.4 ps (ff) later on average than the
  superposed pulse (up to 3.1 ps), with this end's driver switching (63 / 61 ohm at ss)
  where the pulse deck's idles. (5) The slicer's aperture is not a cause of the reading: the
  lane's instants are ck's crossing plus the model's aperture centre, the same number.
- Fix (made, the model's part): model.clock.delay_code takes only codes nearest the centre in
  their own neighbourhood. On the runs' figures.json (the model alone): ss code 44 for 43
  (0.47 ps from the centre; model_tmargin_ui 0.430 for 0.489), tt 17 for 18 (the logic's
  figures of f4662cf; 0.49 ps, 0.401 UI for 0.353), ff 63 unchanged (the line ends 4.07 ps short). By arithmetic on the
  measured offsets (the lane not rerun): ss about 2.6 / 3.9 ps (the instant 2.04 ps later);
  sa1's rest is ckb rising 60.6 ps after ck at ss (62.5 ideal; clk_buf's duty, the clock
  path's redesign). To be confirmed by the lane's rerun on the merged design at tt, ss, ff.
- Not made: the supply term alone (the clock instant moved by −0.445 ps/mV × (655.7 −
  665) mV = +4.1 ps at ss) would put the model's instant 5.7 ps after the lane's, which is
  already 1.6 ps before it: the code would fall two steps and sa0 would read 4 ps more.
  It belongs with the clock's arrival on a running clock (cause 2), and the two together
  leave the model's instant 1.6 ps late at ss and 0.5 ps early at ff: to be judged on the
  lane at all three corners with the clock path's redesign.
