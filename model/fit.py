"""Starting echo codes (ec, ee, h1..h4, g2, g3) by least squares of the residual
echo at the decision instants over the 16 phases (the architecture, sections 2
and 5): far end idle, own PRBS7, both slicers' decisions (one a UI), one set of
codes for every phase. The logic's echo search starts from them.

The residual is a sum of parts that each depend on one code (model.echo): the
line's own response, the replica (ec and ee, through the ec table and the
measured waves), each data tap (its dv table times its shape) and each edge
tap (its measured wave per code). Each part is superposed once per phase and
code; the search then only adds vectors:
  1. continuous least squares over replica scale and level, tap values dv_k
     and edge-tap weights (edge waves scaled from code 7), at each ee;
  2. rounded to codes through the tables (R-12: the tables, not a slope);
  3. cyclic coordinate search over every code's whole range until no code
     moves, the exact sum of squares of the tabulated parts as the cost.
"""
import numpy as np

from .echo import Echo, superpose, TAPS_H, TAPS_G, PHASES
from .figures import H_CODES, G_CODES, N_EC
from .prbs import prbs7


class Basis:
    """The residual's parts at the decision instants of the given phases (all
    16 unless told)."""

    def __init__(self, echo, bits=None, phases=None):
        self.echo = echo
        self.bits = prbs7(127) if bits is None else np.asarray(bits)
        taus = np.array([echo.tau(p) for p in (range(PHASES) if phases is None else phases)])
        lags = echo.lags(taus)
        zero = {"ec": echo.ec_ref, "ee": 0, **{k: 0 for k in TAPS_H + TAPS_G}}

        def flat(coef):
            return superpose(coef, self.bits, lags).ravel()      # (phases x 127,)
        comps = echo.components(zero, taus, lags)
        self.line = flat(comps["line"])
        # replica: -(lo(ec) + s(ec) (V_ee - lo_ref)) with V_ee the raw vref superposed
        self.v_ee = []
        for ee in range(8):
            wr, wf = echo.vref_r[ee], echo.vref_f[ee]
            t = np.add.outer(taus, lags * 62.5)
            coef = (wr.v[0], wf.v[0], wr.at(t) - wr.v[0], wf.at(t) - wf.v[0])
            self.v_ee.append(flat(coef))
        lo_ref = float(echo.ec_lo[echo.ec_ref])
        a_ref = float(echo.ec_hi[echo.ec_ref] - echo.ec_lo[echo.ec_ref])
        self.ec_lo = echo.ec_lo
        self.ec_s = (echo.ec_hi - echo.ec_lo) / a_ref
        self.lo_ref = lo_ref
        # data taps: unit dv
        self.u = {}
        for tap in TAPS_H:
            sh = echo.h_shape[tap].at(np.add.outer(taus, lags * 62.5))
            self.u[tap] = flat((1.0, -1.0, -2 * sh, 2 * sh))
        # edge taps: every code
        self.g = {}
        for tap in TAPS_G:
            self.g[tap] = {}
            for c in G_CODES:
                w = echo.g_wave_at(tap, c, np.add.outer(taus, lags * 62.5))
                self.g[tap][c] = flat((0.0, 0.0, -w, w))

    def replica(self, ec, ee):
        return -(self.ec_lo[ec] + self.ec_s[ec] * (self.v_ee[ee] - self.lo_ref))

    def residual(self, codes):
        """Residual (mV) at every decision of every phase, shape (phases x 127,)."""
        r = self.line + self.replica(int(codes["ec"]), int(codes["ee"]))
        for tap in TAPS_H:
            r = r + self.echo.dv(tap, codes[tap]) * self.u[tap]
        for tap in TAPS_G:
            r = r + self.g[tap][int(codes[tap])]
        return r

    def cost(self, codes):
        """Sum of squares (mV^2) over all decisions of all phases."""
        r = self.residual(codes)
        return float(r @ r)


def continuous_start(b, ee):
    """Step 1: least squares over (replica level, replica scale, dv_1..4, edge
    weights) at one ee, rounded to codes through the tables."""
    # residual = line - lo - s (V - lo_ref) + sum dv_k u_k + sum w_k g_k(7)/7 ... linear in
    # x = [lo + ..., s, dv1..4, w2, w3]: rewrite -lo - s V + s lo_ref = -(lo - s lo_ref) - s V
    cols = [-np.ones_like(b.line), -b.v_ee[ee]] + [b.u[t] for t in TAPS_H] + \
           [b.g[t][7] / 7.0 for t in TAPS_G]
    A = np.stack(cols, axis=1)
    x, *_ = np.linalg.lstsq(A, -b.line, rcond=None)
    s = x[1]
    ec = int(np.argmin(np.abs(b.ec_s - s)))
    codes = {"ec": ec, "ee": ee}
    for i, tap in enumerate(TAPS_H):
        dv = np.array([b.echo.dv(tap, c) for c in H_CODES])
        codes[tap] = int(H_CODES[int(np.argmin(np.abs(dv - x[2 + i])))])
    for i, tap in enumerate(TAPS_G):
        codes[tap] = int(np.clip(round(x[6 + i]), -7, 7))
    return codes


def coordinate_search(b, codes, max_rounds=20):
    """Step 3: each code in turn over its whole range, the best kept, until a
    round moves none."""
    ranges = {"ec": range(N_EC), "ee": range(8), **{t: H_CODES for t in TAPS_H},
              **{t: G_CODES for t in TAPS_G}}
    best = b.cost(codes)
    for _ in range(max_rounds):
        moved = False
        for key, rng in ranges.items():
            for v in rng:
                if v == codes[key]:
                    continue
                trial = dict(codes, **{key: v})
                c = b.cost(trial)
                if c < best - 1e-9:
                    best, codes, moved = c, trial, True
        if not moved:
            break
    return codes, best


def starting_codes(figs_or_echo, bits=None):
    """The model's starting echo codes (a dict with ec, ee, h1..h4, g2, g3) and
    the rms residual (mV) they leave over the 16 phases."""
    echo = figs_or_echo if isinstance(figs_or_echo, Echo) else Echo(figs_or_echo)
    b = Basis(echo, bits)
    best = None
    for ee in range(8):
        codes, cost = coordinate_search(b, continuous_start(b, ee), max_rounds=3)
        if best is None or cost < best[1]:
            best = (codes, cost)
    codes, cost = coordinate_search(b, best[0])
    return codes, float(np.sqrt(cost / len(b.line)))
