#!/usr/bin/env python3
"""Bench `model`: the model's closed form against a counted Monte Carlo of an
ideal trigger, the check of "Bit error rate evaluation in high speed
communication channels" (Garmash, Domozhakov and Rannev, 2019), section 4,
Table 2.

The ideal trigger: 320 ps bits of PRBS7 data with ideal edges on the bit
boundaries, the clock's edge at 160 ps into each bit with Gaussian jitter of
sigma = 55, 60, 65 and 70 ps (the total of equation 8, carried by the clock
as the reference does), and the reference's setup and hold times: -22 ps and
-31 ps when it writes a one, -12 ps and -56 ps when it writes a zero. A bit is
received wrongly when its clock edge comes less than the setup time after a
transition into the bit, or less than the hold time before a transition out
of it (equation 12's window for that bit's own value).

Closed form: equations 10 to 13 over the 32 five-bit templates of PRBS7 (each
template's transition into its bit against the setup of its current bit and
the hold of the bit before), model.ber.ber_timing.
Monte Carlo: the same trigger with one drawn clock edge per bit, run in blocks
of whole PRBS7 periods until at least MC_ERRORS errors are counted at the
sigma (or MC_MAX_BITS bits), from a fixed seed.

Prints ('name = number'):
  closed_form_err_pct   worst |closed form - count| / count over the four sigmas
  mc_min_errors         fewest errors counted at any sigma
  closed_form_ber_estimate_s<sigma>, mc_ber_counted_s<sigma>,
  mc_errors_s<sigma>, mc_bits_s<sigma>     each sigma's estimate and count
  cpu_s
"""
import os
import resource
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.ber import ber_timing  # noqa: E402
from model.prbs import prbs7, template_shares, template_bits, PERIOD  # noqa: E402

T_BIT = 320.0                       # ps
M_CLK = 160.0                       # clock edge into the bit, ps
SIGMAS = (55.0, 60.0, 65.0, 70.0)   # ps
SETUP = {1: -22.0, 0: -12.0}        # ps, writing a one / a zero
HOLD = {1: -31.0, 0: -56.0}
SEED = 20190498                     # fixed
MC_ERRORS = 50000                   # count target at each sigma (about 0.45 % of its own)
MC_MAX_BITS = 400 * 1000 * 1000     # bit limit at each sigma
BLOCK_PERIODS = 8192                # PRBS7 periods a block (1 040 384 bits)


def closed_form(sigma, bits):
    """BER_T estimate of the ideal trigger over the templates of a periodic
    bit sequence (equations 10 to 13)."""
    share = template_shares(bits)
    edge_in, edge_out, t_set, t_hold = [], [], [], []
    for j in range(32):
        b = template_bits(j)
        cur, prev = b[4], b[3]
        tr = cur != prev
        edge_in.append(0.0 if tr else np.nan)       # its transition: setup of its bit
        edge_out.append(0.0 if tr else np.nan)      # the same edge ends the bit before
        t_set.append(SETUP[cur])
        t_hold.append(HOLD[prev])
    return ber_timing(edge_in, edge_out, share, M_CLK, sigma, np.array(t_set),
                      np.array(t_hold), T_BIT)


def monte_carlo(sigma, bits, rng):
    """(errors, bits) counted on the ideal trigger, one clock draw per bit."""
    blk = np.tile(bits, BLOCK_PERIODS)
    prev = np.roll(blk, 1)
    nxt = np.roll(blk, -1)
    t_in = np.where(blk == 1, SETUP[1], SETUP[0])       # earliest clock after a transition in
    t_out = T_BIT - np.where(blk == 1, HOLD[1], HOLD[0])  # latest clock before a transition out
    tr_in, tr_out = blk != prev, blk != nxt
    errors = n = 0
    while errors < MC_ERRORS and n < MC_MAX_BITS:
        t_c = M_CLK + sigma * rng.standard_normal(len(blk))
        bad = (tr_in & (t_c < t_in)) | (tr_out & (t_c > t_out))
        errors += int(np.count_nonzero(bad))
        n += len(blk)
    return errors, n


def main():
    bits = prbs7(PERIOD)
    rng = np.random.default_rng(SEED)
    out, worst, fewest = {}, 0.0, None
    for s in SIGMAS:
        cf = closed_form(s, bits)
        e, n = monte_carlo(s, bits, rng)
        mc = e / n
        err = abs(cf - mc) / mc * 100 if e else float("inf")
        worst = max(worst, err)
        fewest = e if fewest is None else min(fewest, e)
        tag = f"s{int(s)}"
        out[f"closed_form_ber_estimate_{tag}"] = cf
        out[f"mc_ber_counted_{tag}"] = mc
        out[f"mc_errors_{tag}"] = e
        out[f"mc_bits_{tag}"] = n
        out[f"closed_form_err_pct_{tag}"] = err
    print("# ideal trigger of the reference's Table 2: 320 ps bit, clock at 160 ps, PRBS7 data; "
          "closed_form_* are estimates (Gaussian tails, no noise but the clock's sigma), "
          "mc_* are counts")
    print(f"closed_form_err_pct = {worst:.4g}")
    print(f"mc_min_errors = {fewest}")
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    ru = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.3g}")


if __name__ == "__main__":
    main()
