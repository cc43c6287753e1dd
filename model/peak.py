"""The echo codes (ec, ee, h1..h4, g2, g3) of least PEAK residual echo at one
phase, by a direct search of the model's own tables (the design review, R-16;
the architecture, section 5). The lane prints how far the RTL's codes are from
them (echo_gap_mv).

The residual at the 127 decision instants of a PRBS7 period (both slicers, far
end idle, no noise) is a sum of parts that each depend on one code, or on the
pair (ec, ee) for the replica (model.fit.Basis at one phase):

    r(codes) = line + replica[ec, ee] + sum_k part_k[code_k]            (mV)

and the search minimises max |r| over the codes:
  1. starts: the least-squares codes at this phase (model.fit's search on
     this phase's decisions alone), and any codes the caller gives (the
     model's starting codes for all phases);
  2. from each start, exact minimisation over one code, or over any two codes
     together (every value of both, the replica's 512 (ec, ee) pairs counting
     as one code), the best move taken, until no move lowers the peak;
  3. the best end point of all starts.
Step 2 ends where no single code and no pair of codes can lower the peak: a
local optimum of the whole table in that sense, not a proven global one.

The peak returned is on model.echo.residual_mv's basis: the rails' common mode
(the design review, R-15), which no code moves, is added to the tables' least
peak, as residual_mv adds it at the codes the RTL found; the search itself
is unchanged by it.
"""
import itertools

import numpy as np

from .echo import Echo, TAPS_H, TAPS_G
from .figures import H_CODES, G_CODES, N_EC, N_EE
from .fit import Basis, continuous_start, coordinate_search

TOL_MV = 1e-9        # a move must lower the peak by more than this


class Tables:
    """The residual's parts at the decision instants of one phase, one row a
    code value: 'rep' over (ec, ee) (row ec * 8 + ee), then h1..h4, g2, g3."""

    def __init__(self, echo, phase, bits=None):
        self.basis = Basis(echo, bits, phases=[phase])
        b = self.basis
        rep = np.array([b.replica(ec, ee) for ec in range(N_EC) for ee in range(N_EE)])
        self.line = b.line
        self.keys = ("rep",) + TAPS_H + TAPS_G
        self.values = {"rep": [(ec, ee) for ec in range(N_EC) for ee in range(N_EE)],
                       **{t: list(H_CODES) for t in TAPS_H}, **{t: list(G_CODES) for t in TAPS_G}}
        self.parts = [rep]
        for tap in TAPS_H:
            self.parts.append(np.array([echo.dv(tap, c) * b.u[tap] for c in H_CODES]))
        for tap in TAPS_G:
            self.parts.append(np.array([b.g[tap][c] for c in G_CODES]))

    def index(self, codes):
        """Row of each part for a code dict."""
        out = [self.values["rep"].index((int(codes["ec"]), int(codes["ee"])))]
        out += [self.values[k].index(int(codes[k])) for k in self.keys[1:]]
        return out

    def codes(self, idx):
        """The code dict of rows idx."""
        ec, ee = self.values["rep"][idx[0]]
        out = {"ec": int(ec), "ee": int(ee)}
        for k, i in zip(self.keys[1:], idx[1:]):
            out[k] = int(self.values[k][i])
        return out


def peak(line, parts, idx):
    """max |line + sum_k parts[k][idx[k]]| (mV)."""
    r = line + sum(p[i] for p, i in zip(parts, idx))
    return float(np.max(np.abs(r)))


def minimax(line, parts, idx):
    """Step 2: from rows idx, the best single-code or two-code move (each over
    every value) until none lowers the peak. parts[k] has one row per value of
    code k. Returns (rows, peak in mV)."""
    idx = list(idx)
    total = line + sum(p[i] for p, i in zip(parts, idx))
    best = float(np.max(np.abs(total)))
    while True:
        move = None
        for k, p in enumerate(parts):
            rest = total - p[idx[k]]
            pk = np.max(np.abs(rest[None, :] + p), axis=1)
            j = int(np.argmin(pk))
            if pk[j] < best - TOL_MV:
                best, move = float(pk[j]), ((k, j),)
        for k, l in itertools.combinations(range(len(parts)), 2):
            pa, pb = parts[k], parts[l]
            rest = total - pa[idx[k]] - pb[idx[l]]
            pk = np.max(np.abs(rest[None, None, :] + pa[:, None, :] + pb[None, :, :]), axis=2)
            j = np.unravel_index(int(np.argmin(pk)), pk.shape)
            if pk[j] < best - TOL_MV:
                best, move = float(pk[j]), ((k, int(j[0])), (l, int(j[1])))
        if move is None:
            return idx, best
        for k, j in move:
            total = total - parts[k][idx[k]] + parts[k][j]
            idx[k] = j


def least_squares_start(tables):
    """Step 1: the least-squares codes at this phase (model.fit.starting_codes'
    steps on this phase's decisions alone)."""
    b = tables.basis
    best = min((coordinate_search(b, continuous_start(b, ee), max_rounds=3) for ee in range(N_EE)),
               key=lambda cc: cc[1])
    return coordinate_search(b, best[0])[0]


def best_peak(figs_or_echo, phase, starts=()):
    """The codes of least peak residual at phase (a dict with ec, ee, h1..h4,
    g2, g3) and that peak (mV, the model's noise-free residual over PRBS7 with
    the rails' common mode at the worse sign, model.echo.residual_mv). starts:
    further codes to start from."""
    echo = figs_or_echo if isinstance(figs_or_echo, Echo) else Echo(figs_or_echo)
    t = Tables(echo, phase)
    best = None
    for s in [least_squares_start(t)] + list(starts):
        idx, pk = minimax(t.line, t.parts, t.index(s))
        if best is None or pk < best[1] - TOL_MV:
            best = (idx, pk)
    return t.codes(best[0]), best[1] + echo.rail_cm
