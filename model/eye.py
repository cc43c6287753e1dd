"""The eye at the slicer input from the far and own templates (the architecture,
section 5; design review DR-4) and its error-rate estimate ("Bit error rate
evaluation in high speed communication channels", section 3).

Everything is evaluated on a grid of sampling instants delta (ps) about the
coded one: the far bit is then sampled at t_s + delta after its launch and the
own residual taken at the coded own phase moved by the same delta (the clock
moves against both).

Far templates: the 32 five-bit patterns of far data (four previous bits and
the current one). Over one PRBS7 period each template occurs a share of the
time (equation 10); its level is the worst of its occurrences at the sampling
instant (the bits before and after the five counted as they fall in PRBS7),
and its edge position the latest (setup side) and earliest (hold side) time
at which its transition crosses the threshold.
Own templates: the 32 own five-bit patterns, each with the lowest and highest
residual echo of its occurrences in PRBS7.
The worst eye (peak distortion): the worst far template plus the worst own
template, the two ends' data being independent.
"""
import numpy as np

from .ber import ber_amplitude, ber_timing, q_vec
from .echo import Echo, superpose
from .far import pulse, sampling_instant_ps
from .figures import UI_PS, number
from .prbs import prbs7, template_index, template_shares, N_TEMPLATES
from .noise import Q_1E12

STEP_PS = 0.25          # the grid of sampling instants
BER_TARGET = 1e-12


def deltas(span_ps=UI_PS, step_ps=STEP_PS):
    """Sampling instants about the coded one, -span .. +span (ps)."""
    n = int(round(span_ps / step_ps))
    return step_ps * np.arange(-n, n + 1)


def far_matrix(p, t_s, d, bits):
    """Far part (mV) of a periodic far bit sequence at t_s + d: shape (len(d), len(bits))."""
    a = np.asarray(bits, dtype=float) - 0.5
    P = len(a)
    t = t_s + np.asarray(d)
    j = np.arange(int(np.floor((p.t0 - t.max()) / UI_PS)),
                  int(np.ceil((p.t_end - t.min()) / UI_PS)) + 1)
    c = p.at(np.add.outer(t, j * UI_PS))                 # (len(d), len(j))
    A = a[(np.arange(P)[None, :] - j[:, None]) % P]       # (len(j), P)
    return c @ A


def own_matrix(echo, codes, phase, d, bits, scale=1.0):
    """Own residual (mV) of a periodic own bit sequence at the coded phase moved
    by d: shape (len(d), len(bits))."""
    tau = echo.tau(phase) + np.asarray(d)
    lags = echo.lags(tau)
    return superpose(echo.coefficients(codes, tau, lags, scale), bits, lags)


def open_run(mask, i0):
    """(first, last) index of the run of True in mask that holds index i0, or None."""
    if not mask[i0]:
        return None
    a = i0
    while a > 0 and mask[a - 1]:
        a -= 1
    z = i0
    while z < len(mask) - 1 and mask[z + 1]:
        z += 1
    return a, z


class Eye:
    """Far and own templates of one corner at one own phase and delay code."""

    def __init__(self, figs, codes, phase, far_bits=None, own_bits=None, d=None,
                 echo=None, echo_scale=1.0):
        self.figs = figs
        self.d = deltas() if d is None else np.asarray(d)
        self.i0 = int(np.argmin(np.abs(self.d)))
        self.t_s = sampling_instant_ps(figs, codes["dly"])
        self.far_bits = prbs7(127) if far_bits is None else np.asarray(far_bits)
        self.own_bits = prbs7(127) if own_bits is None else np.asarray(own_bits)
        self.F = far_matrix(pulse(figs), self.t_s, self.d, self.far_bits)
        self.echo = echo or Echo(figs)
        self.O = own_matrix(self.echo, codes, phase, self.d, self.own_bits, echo_scale)
        self.far_share = template_shares(self.far_bits)
        self.own_share = template_shares(self.own_bits)
        self.far_tpl = np.array([template_index(self.far_bits, n) for n in range(len(self.far_bits))])
        self.own_tpl = np.array([template_index(self.own_bits, n) for n in range(len(self.own_bits))])

    # -- own templates: lowest and highest residual of each (mV), per instant
    def own_templates(self):
        lo = np.full((len(self.d), N_TEMPLATES), np.nan)
        hi = np.full((len(self.d), N_TEMPLATES), np.nan)
        for j in range(N_TEMPLATES):
            m = self.own_tpl == j
            if m.any():
                lo[:, j] = self.O[:, m].min(axis=1)
                hi[:, j] = self.O[:, m].max(axis=1)
        return lo, hi

    # -- far templates: worst level of each (mV), per instant
    def far_templates(self):
        """(worst level per template and instant, the template's current bit)."""
        lv = np.full((len(self.d), N_TEMPLATES), np.nan)
        bit = np.array([j & 1 for j in range(N_TEMPLATES)])
        for j in range(N_TEMPLATES):
            m = self.far_tpl == j
            if m.any():
                lv[:, j] = (self.F[:, m].min(axis=1) if bit[j] else self.F[:, m].max(axis=1))
        return lv, bit

    # -- the worst eye: worst far template plus worst own template
    def worst(self):
        """(lowest one, highest zero) in mV at each instant, threshold 0."""
        b = self.far_bits == 1
        one = self.F[:, b].min(axis=1) + self.O.min(axis=1)
        zero = self.F[:, ~b].max(axis=1) + self.O.max(axis=1)
        return one, zero

    def height_mv(self):
        """Worst-eye height (mV) at every instant."""
        one, zero = self.worst()
        return one - zero

    def edges(self, threshold=0.0):
        """Per far bit n that begins with a transition: (late, early) times in
        ps, against the sampling grid, at which its level plus the worst own
        residual crosses the threshold. late: the crossing with the own echo
        against the new bit (setup side); early: with it for the new bit (hold
        side of the bit before). NaN where there is no transition."""
        P = len(self.far_bits)
        b = self.far_bits
        O_lo, O_hi = self.O.min(axis=1), self.O.max(axis=1)
        late = np.full(P, np.nan)
        early = np.full(P, np.nan)
        # bit n's edge lies between the bit before's instant (-UI) and its own (0)
        win = (self.d >= -UI_PS) & (self.d <= 0)
        for n in range(P):
            if b[n] == b[n - 1]:
                continue
            if b[n]:
                against = self.F[:, n] + O_lo - threshold > 0
                favour = self.F[:, n] + O_hi - threshold > 0
            else:
                against = self.F[:, n] + O_hi - threshold < 0
                favour = self.F[:, n] + O_lo - threshold < 0
            # the last instant still on the old side and the first on the new
            wrong = np.nonzero(~against & win)[0]
            right = np.nonzero(favour & win)[0]
            late[n] = self.d[wrong[-1]] + STEP_PS / 2 if len(wrong) else -UI_PS
            early[n] = self.d[right[0]] - STEP_PS / 2 if len(right) else 0.0
        return late, early

    def width_ps(self, around=None):
        """Open width (ps) of the worst eye at threshold 0: the run of open
        instants holding `around` (index; default the best height's instant)."""
        one, zero = self.worst()
        mask = (one > 0) & (zero < 0)
        i = int(np.argmax(one - zero)) if around is None else around
        run = open_run(mask, i)
        if run is None:
            return 0.0
        return float(self.d[run[1]] - self.d[run[0]])

    def template_table(self, i=None):
        """The 32 far and 32 own templates at instant index i (default the
        coded one): bits (oldest first), PRBS7 share, the far template's worst
        level and edges (ps; NaN without a transition), the own template's
        lowest and highest residual (mV)."""
        i = self.i0 if i is None else i
        (lv, bit), (o_lo, o_hi) = self._tables()
        late, early = self.edges()
        rows = []
        for j in range(N_TEMPLATES):
            m = (self.far_tpl == j) & ~np.isnan(late)
            rows.append({"bits": [(j >> (4 - k)) & 1 for k in range(5)],
                         "far_share": float(self.far_share[j]), "far_level_mv": float(lv[i, j]),
                         "far_edge_late_ps": float(late[m].max()) if m.any() else float("nan"),
                         "far_edge_early_ps": float(early[m].min()) if m.any() else float("nan"),
                         "own_share": float(self.own_share[j]),
                         "own_low_mv": float(o_lo[i, j]), "own_high_mv": float(o_hi[i, j])})
        return rows

    # -- error-rate estimates, equations 1 to 14
    def _tables(self):
        if not hasattr(self, "_tab"):
            self._tab = (self.far_templates(), self.own_templates())
        return self._tab

    def ber_a(self, i, sigma_a, offset_mv):
        """BER_A at instant index i: joint far and own templates (shares of
        PRBS7), each far template's worst level plus each own template's worst
        for it, against a threshold moved by the offset after trim toward the
        bit (equations 2a, 2b, 3)."""
        (lv, bit), (o_lo, o_hi) = self._tables()
        tot = 0.0
        for j in range(N_TEMPLATES):
            if self.far_share[j] == 0:
                continue
            own = o_lo[i] if bit[j] else o_hi[i]
            ok = ~np.isnan(own)
            tot += self.far_share[j] * ber_amplitude(
                lv[i, j] + own[ok], np.full(ok.sum(), bit[j]), self.own_share[ok],
                offset_mv if bit[j] else -offset_mv, sigma_a)
        return tot

    def ber_t(self, m_clk, sigma_t, t_setup, t_hold, edges=None):
        """BER_T with the clock at m_clk (ps about the coded instant): each far
        template's latest edge into its bit and earliest edge out of the bit
        before (equations 11 to 13)."""
        late, early = self.edges() if edges is None else edges
        P = len(self.far_bits)
        l_t = np.full(N_TEMPLATES, np.nan)
        e_t = np.full(N_TEMPLATES, np.nan)
        for j in range(N_TEMPLATES):
            m = (self.far_tpl == j) & ~np.isnan(late)
            if m.any():
                l_t[j], e_t[j] = late[m].max(), early[m].min()
        # the edge into a template's bit: setup of that bit; the same edge is the
        # edge out of the bit before: its hold side, with the same share
        return ber_timing(l_t, e_t, self.far_share, m_clk, sigma_t, t_setup, t_hold, UI_PS)

    def ber_a_all(self, idx, sigma_a, offset_mv):
        """ber_a at every instant index in idx at once."""
        (lv, bit), (o_lo, o_hi) = self._tables()
        tot = np.zeros(len(idx))
        for j in range(N_TEMPLATES):
            if self.far_share[j] == 0:
                continue
            own = o_lo[idx] if bit[j] else o_hi[idx]            # (len(idx), 32)
            ok = ~np.isnan(own[0])
            v = lv[idx, j][:, None] + own[:, ok]
            x = (v - offset_mv) / sigma_a if bit[j] else (-offset_mv - v) / sigma_a
            tot += self.far_share[j] * (q_vec(x) @ self.own_share[ok])
        return tot

    def bathtub(self, sigma_a, sigma_t, offset_mv, t_setup, t_hold):
        """Estimated BER (equation 14) at every instant of the grid within
        +-UI/2: (instants, ber)."""
        if sigma_a <= 0:
            raise ValueError("sigma_A must be positive")
        e = self.edges()
        idx = np.nonzero(np.abs(self.d) <= UI_PS / 2 + 1e-9)[0]
        ber = self.ber_a_all(idx, sigma_a, offset_mv) + \
            np.array([self.ber_t(self.d[i], sigma_t, t_setup, t_hold, e) for i in idx])
        return self.d[idx], ber


def pd_height_mv(figs, codes, phase, echo=None):
    """Peak-distortion eye height (mV) at the coded instant over every bit
    sequence, not only PRBS7: the far main cursor less the sum of every other
    cursor's magnitude, less the own residual's span over every own sequence
    (model.echo.chain_extremes)."""
    from .echo import chain_extremes
    from .far import cursors
    echo = echo or Echo(figs)
    t_s = sampling_instant_ps(figs, codes["dly"])
    p = pulse(figs)
    j, c = cursors(p, t_s, int(np.floor((p.t0 - t_s) / UI_PS)))
    main = c[j == 0][0]
    far = main - np.sum(np.abs(c[j != 0]))
    tau = echo.tau(phase)
    lags = echo.lags(tau)
    lo, hi = chain_extremes(echo.coefficients(codes, tau, lags))
    return float(far - (hi - lo))
