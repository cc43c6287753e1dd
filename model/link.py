"""EndModel: one end's receive side on the model, its slicers' decisions word
by word (the project's interface contract; the logic bench and the lane run the
RTL against it).

At each UI the decision is the sign of

    v_far + echo_scale * r_own + offset(level) - shifts(trims) + noise     (mV)

v_far    the far pulse superposed over the far bits at the sampling instant
         that the delay code dly gives (model.far); 0 while the far end idles
r_own    the own residual echo, line - vref, at the decision instant of phase
         (model.echo), from the codes ec, ee, h1..h4, g2, g3
offset   the slicer's untrimmed offset at the line's level (lo with own bit 0,
         hi with own bit 1, mid while own driver idles), less the two trims'
         threshold shifts at that level (model.slicer)
noise    Gaussian, sigma_A of model.noise (slicer and supply), seeded

With cal = 1 the slicer's inputs are shorted: v_far and r_own drop out and
the decision is the offset after trims plus noise at the own bit's level.
Even positions of a word are sa0's, odd ones sa1's.

Timing within a word: decision k of a word is taken while own[k] is on the
line (phase/16 UI after the onset of its edge) and far[k] is at the slicer
(t_s after its launch, t_s within UI/2 of the far pulse's peak; model.far).
Both pieces keep their histories between words. The own and far bits one UI
after the word are not known yet, and their responses are left out at the
word's last decision: the own one has begun by less than 1 % of its swing
(the onset); the far one is the precursor p(t_s - UI), about 1 % of the
peak or less while the coded instant lies no later than a ps after the peak.
"""
import numpy as np

from .echo import Echo, check_codes, ECHO_KEYS
from .far import pulse, sampling_instant_ps, cursors
from .figures import load_figures as _load_figures, check_figures
from .noise import sigma_a_mv
from .slicer import Slicers

WORD = 8


def load_figures(path) -> dict:
    """figures.json, checked (model.figures.load_figures)."""
    return _load_figures(path)


def phase_ps(phase, figures):
    """Where the decision instants of a phase lie after the half-swing
    crossing of own edges at the line (ps, in [-UI/2, UI/2)): what a
    transistor bench sets when it runs at a model phase."""
    from .echo import after_half_ps
    return float(after_half_ps(Echo(figures), phase))


class EndModel:
    """One end's receive side on the model: its slicers' decisions."""

    def __init__(self, figures: dict, phase: int = 0, seed: int = 1,
                 offset_mv: dict | None = None, echo_scale: float = 1.0):
        check_figures(figures)
        if not 0 <= phase < 16:
            raise ValueError(f"phase {phase} is outside 0..15")
        self.figs = figures
        self.phase = phase
        self.echo_scale = float(echo_scale)
        self.rng = np.random.default_rng(seed)
        self.echo = Echo(figures)
        self.slicers = Slicers(figures, offset_mv)
        self.sigma = sigma_a_mv(figures)
        self.pulse = pulse(figures)
        # own: decision instant and the lags whose responses are still moving
        self.tau0 = self.echo.tau(phase)
        self.lags = np.arange(-1, self.echo.lags(self.tau0, future=False)[-1] + 1)
        self.h = int(self.lags[-1]) + 1
        self.own_hist = np.zeros(self.h + 1)          # own levels before this word (0: own 0)
        self._echo_key, self._echo_coef = None, None
        # far: cursors at the coded sampling instant
        self._dly, self._cur = None, None
        self.far_hist = None

    # -- cached pieces (codes change seldom between words)
    def _echo(self, codes):
        key = tuple(float(codes[k]) for k in ECHO_KEYS)
        if key != self._echo_key:
            check_codes(codes)
            self._echo_coef = self.echo.coefficients(codes, self.tau0, self.lags)
            self._echo_key = key
        return self._echo_coef

    def _far(self, dly):
        if dly != self._dly:
            t_s = sampling_instant_ps(self.figs, dly)
            j, c = cursors(self.pulse, t_s, -1)
            self._cur, self._dly = c, dly          # c[0] is the precursor (j = -1)
            n = len(c) - 1
            if self.far_hist is None or len(self.far_hist) != n:
                self.far_hist = np.zeros(n)        # far symbols before this word (idle: 0)
        return self._cur

    def _offset(self, odd, level, codes):
        sa = "sa1" if odd else "sa0"
        return self.slicers.net_offset_mv(sa, level, codes[f"{sa}_tl"], codes[f"{sa}_th"])

    # -- one word
    def _offsets(self, codes):
        """Offsets after trims (mV) by [slicer parity, level lo/hi/mid], cached."""
        key = (int(codes["sa0_tl"]), int(codes["sa0_th"]), int(codes["sa1_tl"]), int(codes["sa1_th"]))
        if key != getattr(self, "_off_key", None):
            self._off_tab = np.array([[self._offset(odd, lv, codes) for lv in ("lo", "hi", "mid")]
                                      for odd in (0, 1)])
            self._off_key = key
        return self._off_tab

    def _indices(self):
        """Fixed index arrays of a word into the histories (their lengths never change)."""
        if getattr(self, "_idx", None) is None:
            n0 = len(self.own_hist) - 1                  # index in tr of the step into x[0]
            k = np.arange(WORD)
            self._idx = (n0 + k[:, None] - self.lags[None, :],      # steps at lag L from decision k
                         n0 + k - self.h + 1,                       # the level before the oldest lag
                         n0 + k + (0 if self.tau0 < self.echo.t_half else 1),   # level seen
                         k % 2)
        return self._idx

    def word(self, own: list[int], far: list[int] | None, codes: dict,
             own_idle: bool = False) -> list[int]:
        """8 decisions, oldest first, for own bits on the line and far bits at
        the slicer in the same 8 UI (far None: far end idle)."""
        return self.words([own], [far], codes, [own_idle])[0]

    def words(self, owns: list[list[int]], fars: list, codes: dict,
              own_idles: list[bool] | None = None) -> list[list[int]]:
        """word() for several consecutive words on one set of codes, oldest first:
        the same decisions, each word's last one without the next word's bits
        (as word() by word() leaves them out), computed together."""
        n_w = len(owns)
        own_idles = [False] * n_w if own_idles is None else list(own_idles)
        if len(fars) != n_w or len(own_idles) != n_w:
            raise ValueError("owns, fars and own_idles differ in length")
        for key in ("cal", "dly", "sa0_tl", "sa0_th", "sa1_tl", "sa1_th"):
            if key not in codes:
                raise ValueError(f"codes lack '{key}'")
        # the words as arrays, checked as a whole (the same checks and values as a
        # word at a time: own bits 0 or 1 unless idle, far bits 0 or 1 or None)
        for own, far in zip(owns, fars):
            if len(own) != WORD:
                raise ValueError(f"own must be {WORD} bits, not {len(own)}")
            if far is not None and len(far) != WORD:
                raise ValueError(f"far must be {WORD} bits or None, not {len(far)}")
        idle = np.array(own_idles, dtype=bool)
        xo = np.array(owns, dtype=float).reshape(n_w, WORD)
        bad = ((xo != 0) & (xo != 1)).any(axis=1) & ~idle
        if bad.any():
            raise ValueError(f"own bits must be 0 or 1: {owns[int(np.argmax(bad))]}")
        x = np.where(idle[:, None], 0.5, xo)
        a = np.zeros((n_w, WORD))
        live = [w for w, far in enumerate(fars) if far is not None]
        if live:
            fa = np.array([fars[w] for w in live], dtype=float).reshape(len(live), WORD)
            bad = ((fa != 0) & (fa != 1)).any(axis=1)
            if bad.any():
                raise ValueError(f"far bits must be 0 or 1: {fars[live[int(np.argmax(bad))]]}")
            a[live] = fa - 0.5
        c = self._far(int(codes["dly"]))
        b0, b1, rr, ff = self._echo(codes)

        # far part: v[k] = sum_j c_j a[k - j], j = -1 .. J; a[k + 1] unknown at k = 7.
        # Word w sees the far history and its own bits, seq_a = [hist, a_w, 0], as word() does
        n_hist = len(self.far_hist)                  # = len(c) - 1
        n_own = len(self.own_hist)
        wa, wx = self._windows(n_w, n_hist, n_own)
        g = np.concatenate([self.far_hist, a.ravel()])
        seq_a = np.zeros((n_w, n_hist + WORD + 1))
        seq_a[:, :-1] = g[wa]
        v_far = seq_a[:, self._far_index(n_hist)] @ c
        # own part: transitions of the level sequence, lags -1 .. H-1; the step after a
        # word is unknown at its last decision
        gx = np.concatenate([self.own_hist, x.ravel()])
        seq_x = gx[wx]
        tr = np.zeros((n_w, n_own + WORD))
        tr[:, :-1] = seq_x[:, 1:] - seq_x[:, :-1]    # tr[i] is the step into seq_x[i + 1]
        i, ib, iseen, odd = self._indices()
        up, dn = np.maximum(tr, 0), np.maximum(-tr, 0)
        r_own = b0 + (b1 - b0) * seq_x[:, ib] + up[:, i] @ rr + dn[:, i] @ ff
        # offsets at the line's level at each decision: before the own edge's
        # half-swing crossing the line still shows the previous bit
        seen = seq_x[:, iseen]
        lvl = np.where(seen == 0.5, 2, (seen == 1).astype(int))
        off = self._offsets(codes)[odd, lvl]
        noise = self.sigma * self.rng.standard_normal((n_w, WORD))
        if codes["cal"]:
            v = off + noise
        else:
            v = v_far + self.echo_scale * r_own + off + noise
        # keep the histories
        self.far_hist = g[len(g) - n_hist:]
        self.own_hist = gx[len(gx) - n_own:]
        self.last = {"v_far": v_far[-1], "r_own": r_own[-1], "offset": off[-1], "noise": noise[-1]}
        return (v > 0).astype(int).tolist()

    def _windows(self, n_w, n_hist, n_own):
        """Index arrays of each word's window into the far and own sequences [hist, words]:
        word w's far window starts at w * WORD and is n_hist + WORD long, its own one
        n_own + WORD (fixed while n_w and the history lengths are)."""
        key = (n_w, n_hist, n_own)
        if getattr(self, "_wkey", None) != key:
            w = WORD * np.arange(n_w)[:, None]
            self._win = (w + np.arange(n_hist + WORD)[None, :], w + np.arange(n_own + WORD)[None, :])
            self._wkey = key
        return self._win

    def _far_index(self, n_hist):
        """Index into a word's far sequence [hist, a, 0] of the term c_j at decision k:
        n_hist + 1 + k - j (the 'valid' convolution's outputs 1 .. 8)."""
        if getattr(self, "_fidx", (None,))[0] != n_hist:
            k = np.arange(WORD)[:, None]
            j = np.arange(n_hist + 1)[None, :]
            self._fidx = (n_hist, n_hist + 1 + k - j)
        return self._fidx[1]
