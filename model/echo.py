"""Own residual echo: line - vref at the slicer input with the far end idle, as
a superposition of the responses the blocks bench measures (the architecture,
section 5; design review R-4, R-5 and R-12).

Every response is measured from the launching ck8 edge of an own bit ("echo"
section): the line's response to an own rising and falling step, vref's at
the reference ec code for each ee code, the settled vref of every ec code, the
settled change of each data tap per code and its shape, and each edge tap's
response per code. For own levels x_m (0 or 1; 1/2 while idle) with
transitions t_m = x_m - x_(m-1), the residual at an instant tau after the
launch of own bit n is

    r(tau) = B(x_(n-H)) + sum_L [ max(t_(n-L), 0) R(tau + L UI)
                                  + max(-t_(n-L), 0) F(tau + L UI) ]        (mV)

with R and F the rising and falling responses of line - vref (held at their
last value after their window) and B the level held before them. vref is

    replica  lo(ec) + (w - lo(ec_ref)) A(ec)/A(ec_ref)   for its measured wave w
             (A = hi - lo from the ec table: the table, not a slope, R-12)
    data tap k   + dv_k(code) (2 x_k - 1), x_k own data k UI late, shaped by the
             measured rising response of the tap (its own lag included)
    edge tap k   + g_k,code(tau) on a rising own edge, - g_k,code on a falling one

The rails' common mode (the design review R-15) is no response of own data:
its peak at the slicer input (model.noise.rail_cm_peak_mv) is added to the
peak at the worse sign, and shown as its own part of the split.

Decision instants: phase p (0..15) puts the decision p/16 UI after the onset
of own edges at the slicer input (the first instant line or vref has moved 1 %
of its swing), tau = onset + p UI/16 after the launch of the own bit on the
line at that decision; no later own edge has then begun.
"""
import numpy as np

from .figures import (UI_PS, N_EC, H_CODES, G_CODES, FiguresError, array, number,
                      get, wave, Wave)
from .far import ONSET_FRACTION
from .noise import rail_cm_peak_mv

PHASES = 16
TAPS_H = ("h1", "h2", "h3", "h4")
TAPS_G = ("g2", "g3")
ECHO_KEYS = ("ec", "ee") + TAPS_H + TAPS_G


def check_codes(codes):
    """The echo codes as numbers in range, or FiguresError-like ValueError."""
    rng = {"ec": (0, 63), "ee": (0, 7), "h1": (-15, 15), "h2": (-15, 15),
           "h3": (-15, 15), "h4": (-15, 15), "g2": (-7, 7), "g3": (-7, 7)}
    for k, (lo, hi) in rng.items():
        if k not in codes:
            raise ValueError(f"codes lack '{k}'")
        v = codes[k]
        if not lo <= v <= hi:
            raise ValueError(f"code {k} = {v} is outside {lo}..{hi}")


class Echo:
    """The measured own responses of one corner, ready to superpose."""

    def __init__(self, figs):
        n = len(array(figs, "echo.line_rise_mv", min_length=8))
        self.line_r = wave(figs, "echo", "line_rise_mv", length=n)
        self.line_f = wave(figs, "echo", "line_fall_mv", length=n)
        self.ec_ref = int(get(figs, "echo.ec_ref"))
        self.vref_r = [wave(figs, "echo", f"vref_rise_mv.{e}", length=n) for e in range(8)]
        self.vref_f = [wave(figs, "echo", f"vref_fall_mv.{e}", length=n) for e in range(8)]
        self.ec_hi = array(figs, "echo.ec_table.hi_mv", length=N_EC)
        self.ec_lo = array(figs, "echo.ec_table.lo_mv", length=N_EC)
        if np.any(self.ec_hi - self.ec_lo <= 0):
            raise FiguresError("echo.ec_table: hi_mv must lie above lo_mv at every code")
        self.h_dv = {f"h{k}": array(figs, f"echo.h_table.{k}.dv_mv", length=len(H_CODES))
                     for k in range(1, 5)}
        self.h_shape = {}
        for k in range(1, 5):
            w = wave(figs, "echo", f"h_rise_mv.{k}", length=n)
            end = w.v[-1] - w.v[0]
            if abs(end) < 0.1:
                raise FiguresError(f"echo.h_rise_mv.{k}: the tap's response never settles "
                                   "away from zero (no shape to scale)")
            self.h_shape[f"h{k}"] = Wave(w.t0, w.dt, (w.v - w.v[0]) / end)
        self.g_waves = {}
        for k in (2, 3):
            ws = get(figs, f"echo.g_rise_mv.{k}.waves")
            self.g_waves[f"g{k}"] = [Wave(self.line_r.t0, self.line_r.dt, np.asarray(x, float))
                                     for x in ws]
        self.t_end = self.line_r.t_end
        self.t0 = self.line_r.t0
        self.rail_cm = rail_cm_peak_mv(figs)       # mV at the slicer input, added to the peak
        swing = self.line_r.v[-1] - self.line_r.v[0]
        if abs(swing) < 1.0:
            raise FiguresError("echo.line_rise_mv: the line does not move on an own edge")
        lo, hi = self.line_r.v[0], self.line_r.v[-1]
        i_half = int(np.nonzero((self.line_r.v - lo) / (hi - lo) >= 0.5)[0][0])
        self.t_half = self.line_r.t0 + self.line_r.dt * i_half   # own edge's half swing (ps)
        self.onset = min(self._onset(w, swing) for w in
                         [self.line_r, self.line_f] + self.vref_r + self.vref_f)

    @staticmethod
    def _onset(w, swing):
        d = np.abs(w.v - w.v[0])
        i = np.nonzero(d > ONSET_FRACTION * abs(swing))[0]
        return w.t0 + w.dt * (max(int(i[0]) - 1, 0) if len(i) else len(w.v) - 1)

    # -- the decision instant
    def tau(self, phase):
        """Decision instant (ps) after the launch of the own bit on the line,
        at phase (sixteenths of a UI, may be fractional)."""
        return self.onset + phase * UI_PS / PHASES

    def lags(self, tau0, future=True):
        """Lags L (UI) whose response is not settled at tau0 + L UI, from the
        earliest future edge that may have begun (future=True) up to H - 1;
        tau0 may be an array of instants (the lags then cover them all)."""
        tau0 = np.atleast_1d(np.asarray(tau0, dtype=float))
        h = int(np.ceil((self.t_end - tau0.min()) / UI_PS)) + 1
        l0 = int(np.floor((self.t0 - tau0.max()) / UI_PS)) if future else 0
        return np.arange(min(l0, 0), h)

    # -- the tables, interpolated between codes for a fractional code
    def replica_map(self, ec):
        """(lo(ec), A(ec)/A(ec_ref), lo(ec_ref)): the affine map from the
        measured vref waves at ec_ref to ec, from the ec table."""
        idx = np.arange(N_EC)
        lo = float(np.interp(ec, idx, self.ec_lo))
        a = float(np.interp(ec, idx, self.ec_hi - self.ec_lo))
        r = self.ec_ref
        return lo, a / (self.ec_hi[r] - self.ec_lo[r]), float(self.ec_lo[r])

    def dv(self, tap, code):
        """Settled half-change of vref (mV) of data tap `tap` at code."""
        return float(np.interp(code, H_CODES, self.h_dv[tap]))

    def g_wave_at(self, tap, code, t):
        """Edge tap response (mV) at times t for code (linear between codes)."""
        c = float(code)
        i = int(np.clip(np.floor(c), -7, 6))
        f = c - i
        w0, w1 = self.g_waves[tap][i + 7], self.g_waves[tap][min(i + 8, 14)]
        return (1 - f) * w0.at(t) + f * w1.at(t)

    # -- the coefficients of the superposition
    def components(self, codes, tau0, lags):
        """Per part of the residual (line, replica, h1..h4, g2, g3): (B0, B1,
        R, F), B the held level at own 0 and 1 and R, F the responses at
        tau0 + L UI (arrays over lags), all in mV of line - vref."""
        t = np.add.outer(np.asarray(tau0, dtype=float), lags * UI_PS)
        out = {}
        out["line"] = (self.line_r.v[0], self.line_f.v[0],
                       self.line_r.at(t) - self.line_r.v[0], self.line_f.at(t) - self.line_f.v[0])
        ee = int(round(codes["ee"]))
        if not 0 <= ee <= 7:
            raise ValueError(f"ee code {codes['ee']} is outside 0..7")
        lo, s, lo_ref = self.replica_map(codes["ec"])
        wr, wf = self.vref_r[ee], self.vref_f[ee]
        out["replica"] = (-(lo + (wr.v[0] - lo_ref) * s), -(lo + (wf.v[0] - lo_ref) * s),
                          -(wr.at(t) - wr.v[0]) * s, -(wf.at(t) - wf.v[0]) * s)
        for tap in TAPS_H:
            dv = self.dv(tap, codes[tap])
            u = self.h_shape[tap].at(t)
            out[tap] = (dv, -dv, -2 * dv * u, 2 * dv * u)
        for tap in TAPS_G:
            g = self.g_wave_at(tap, codes[tap], t)
            out[tap] = (0.0, 0.0, -g, g)
        return out

    def coefficients(self, codes, tau0, lags, scale=1.0):
        """The whole residual's (B0, B1, R, F), every part summed."""
        comps = self.components(codes, tau0, lags)
        b0 = sum(c[0] for c in comps.values())
        b1 = sum(c[1] for c in comps.values())
        r = sum(c[2] for c in comps.values())
        f = sum(c[3] for c in comps.values())
        return b0 * scale, b1 * scale, r * scale, f * scale


def superpose(coef, x, lags):
    """Residual (mV) at every position of a periodic own level sequence x
    (0, 1, or 1/2 for idle): B(x_(n-H)) + sum_L up_(n-L) R_L + dn_(n-L) F_L.
    With R and F of shape (instants, lags) the result is (instants, positions)."""
    b0, b1, r, f = coef
    x = np.asarray(x, dtype=float)
    p = len(x)
    tr = x - np.roll(x, 1)
    up, dn = np.maximum(tr, 0), np.maximum(-tr, 0)
    n = np.arange(p)
    h = int(lags[-1]) + 1
    idx = (n[:, None] - lags[None, :]) % p
    base = b0 + (b1 - b0) * x[(n - h) % p]
    return base + (up[idx] @ np.asarray(r).T).T + (dn[idx] @ np.asarray(f).T).T


def chain_extremes(coef):
    """Lowest and highest residual (mV) over every own bit sequence (peak
    distortion), from (B0, B1, R, F) with R, F over lags from the oldest
    (last) to the newest (first): dynamic programming over the bit chain,
    the state being the latest bit. R and F may carry leading axes (instants)."""
    b0, b1, r, f = coef
    r, f = np.asarray(r, dtype=float), np.asarray(f, dtype=float)
    shape = r.shape[:-1]
    lo = [np.full(shape, b0, dtype=float), np.full(shape, b1, dtype=float)]
    hi = [lo[0].copy(), lo[1].copy()]
    for i in range(r.shape[-1] - 1, -1, -1):          # oldest lag first
        rl, fl = r[..., i], f[..., i]
        lo = [np.minimum(lo[0], lo[1] + fl), np.minimum(lo[1], lo[0] + rl)]
        hi = [np.maximum(hi[0], hi[1] + fl), np.maximum(hi[1], hi[0] + rl)]
    return np.minimum(lo[0], lo[1]), np.maximum(hi[0], hi[1])


def phase_of(echo, after_half_ps):
    """The model's phase (sixteenths of a UI, fractional) of a sampling instant
    that comes after_half_ps after the half-swing crossing of an own edge at
    the line (what a transistor bench measures)."""
    return ((after_half_ps + echo.t_half - echo.onset) / UI_PS * PHASES) % PHASES


def after_half_ps(echo, phase):
    """The inverse of phase_of: where the decision instant of phase lies after
    the half-swing crossing of the own edge at the line (ps, in [-UI/2, UI/2))."""
    x = echo.tau(phase) - echo.t_half
    return (x + UI_PS / 2) % UI_PS - UI_PS / 2


def residual_at(echo, codes, phase, own_bits, delta_ps=0.0, scale=1.0):
    """Residual (mV) at the decision instants of a periodic own bit sequence,
    at phase (sixteenths of a UI) moved by delta_ps."""
    tau0 = echo.tau(phase) + delta_ps
    lags = echo.lags(tau0)
    return superpose(echo.coefficients(codes, tau0, lags, scale), own_bits, lags)


def residual_mv(figs_or_echo, codes, phase, own_bits=None):
    """Peak |line - vref| (mV) at the decision instants of both slicers over a
    PRBS7 own sequence (127 decisions, far end idle) at phase, with the rails'
    common mode at the worse sign, and its split at the worst decision into the
    line's own response, the replica, each tap, the rails' common mode and the
    rest (zero here: the model is its own parts).

    Returns {"peak_mv", "worst_bit", "line_mv", "h1_mv".."g3_mv", "rail_cm_mv",
    "rest_mv"}: each part is its share of line - vref at the worst decision;
    line_mv is the line's own response less the replica's (what amplitude and
    edge codes leave), each tap's the tap's own share of -vref; rail_cm_mv the
    common mode's peak with the sign of the own parts' sum there."""
    from .prbs import prbs7
    echo = figs_or_echo if isinstance(figs_or_echo, Echo) else Echo(figs_or_echo)
    check_codes(codes)
    bits = prbs7(127) if own_bits is None else np.asarray(own_bits)
    tau0 = echo.tau(phase)
    lags = echo.lags(tau0)
    parts = {k: superpose(c, bits, lags) for k, c in echo.components(codes, tau0, lags).items()}
    parts["line"] = parts["line"] + parts.pop("replica")
    total = sum(parts.values())
    i = int(np.argmax(np.abs(total)))
    out = {"peak_mv": float(abs(total[i]) + echo.rail_cm), "worst_bit": i}
    for k, v in parts.items():
        out[f"{k}_mv"] = float(v[i])
    out["rail_cm_mv"] = float(echo.rail_cm if total[i] >= 0 else -echo.rail_cm)
    out["rest_mv"] = float(total[i] - sum(v[i] for v in parts.values()))
    return out
