"""figures.json: reading it and checking the sections the model uses.

The sections and their units are those of the project's interface contract
(block figures for the model): mV and ps, waveforms as lists on a grid of
dt_ps from t0_ps. A missing section or key, a non-finite number or a list of
the wrong length raises FiguresError naming it: the model never runs on a
partial or garbled file.
"""
import gzip
import json
import math
from pathlib import Path

import numpy as np

UI_PS = 62.5           # one bit at 16 Gb/s (the architecture, section 2)
TRIM_BIN_MV = 2.5      # the slicer deck's bisection bin at trim codes 0 and 63 (bench/blocks/slicer.py)
N_EC, N_EE = 64, 8     # ec codes (6 b), ee codes (3 b)
H_CODES = list(range(-15, 16))   # data-tap codes
G_CODES = list(range(-7, 8))     # edge-tap codes


class FiguresError(ValueError):
    """figures.json lacks something the model needs, or holds a bad value."""


def load_figures(path):
    """figures.json (or a gzip-compressed .json.gz) as a dict, checked (check_figures)."""
    p = Path(path)
    if not p.exists():
        raise FiguresError(f"{p}: no such figures file")
    try:
        text = gzip.decompress(p.read_bytes()).decode() if p.suffix == ".gz" else p.read_text()
        figs = json.loads(text)
    except (json.JSONDecodeError, OSError, UnicodeDecodeError) as e:
        raise FiguresError(f"{p}: not JSON ({e})") from e
    check_figures(figs)
    return figs


def get(figs, path):
    """figs["a"]["b"]... for path "a.b...", or FiguresError naming the path."""
    cur = figs
    for key in path.split("."):
        if not isinstance(cur, dict) or key not in cur:
            raise FiguresError(f"figures.json has no '{path}' (missing '{key}')")
        cur = cur[key]
    return cur


def number(figs, path):
    """A finite float at path."""
    v = get(figs, path)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise FiguresError(f"figures.json '{path}' is not a finite number: {v!r}")
    return float(v)


def array(figs, path, length=None, min_length=None):
    """A finite float array at path, of a given (or a least) length."""
    v = get(figs, path)
    if not isinstance(v, list):
        raise FiguresError(f"figures.json '{path}' is not a list")
    try:
        a = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as e:
        raise FiguresError(f"figures.json '{path}' holds a non-number") from e
    if a.ndim != 1:
        raise FiguresError(f"figures.json '{path}' is not a flat list")
    if length is not None and len(a) != length:
        raise FiguresError(f"figures.json '{path}' has {len(a)} values, not {length}")
    if min_length is not None and len(a) < min_length:
        raise FiguresError(f"figures.json '{path}' has {len(a)} values, fewer than {min_length}")
    if not np.all(np.isfinite(a)):
        raise FiguresError(f"figures.json '{path}' holds a NaN or an infinity")
    return a


class Wave:
    """A waveform on a uniform grid: v (mV) at t0_ps + k dt_ps."""

    def __init__(self, t0_ps, dt_ps, v, outside="hold"):
        if not dt_ps > 0:
            raise FiguresError(f"a wave's dt_ps must be positive, not {dt_ps}")
        self.t0, self.dt, self.v = float(t0_ps), float(dt_ps), np.asarray(v, dtype=float)
        self.outside = outside

    @property
    def t(self):
        return self.t0 + self.dt * np.arange(len(self.v))

    @property
    def t_end(self):
        return self.t0 + self.dt * (len(self.v) - 1)

    def at(self, t_ps):
        """Linear interpolation at t_ps (ps); outside the grid the first and
        last values are held ("hold": a settled step) or zero ("zero": a
        pulse, which is zero before and after its window)."""
        t = np.asarray(t_ps, dtype=float)
        if self.outside == "zero":
            return np.interp(t, self.t, self.v, left=0.0, right=0.0)
        return np.interp(t, self.t, self.v)


def wave(figs, section, key, outside="hold", length=None, min_length=None):
    """The wave figs[section][key] on its section's grid."""
    dt = number(figs, f"{section}.dt_ps")
    t0 = number(figs, f"{section}.t0_ps")
    return Wave(t0, dt, array(figs, f"{section}.{key}", length=length,
                              min_length=min_length), outside)


def _echo_grid_len(figs):
    return len(array(figs, "echo.line_rise_mv", min_length=8))


def check_figures(figs):
    """Every section and key the model reads, with its lengths and finiteness."""
    if not isinstance(figs, dict):
        raise FiguresError("figures.json is not an object")
    for s in ("corner", "pulse", "echo", "slicer", "clock", "supply"):
        get(figs, s)
    number(figs, "corner.vdd")
    # pulse: at least 5 UI before the peak and 30 after
    dt = number(figs, "pulse.dt_ps")
    array(figs, "pulse.v_mv", min_length=int(35 * UI_PS / dt))
    number(figs, "pulse.t0_ps")
    number(figs, "pulse.arrival_ps")
    # echo: every wave on one grid
    number(figs, "echo.dt_ps")
    number(figs, "echo.t0_ps")
    n = _echo_grid_len(figs)
    array(figs, "echo.line_fall_mv", length=n)
    ec_ref = get(figs, "echo.ec_ref")
    if not isinstance(ec_ref, int) or not 0 <= ec_ref < N_EC:
        raise FiguresError(f"figures.json 'echo.ec_ref' is not an ec code: {ec_ref!r}")
    for ee in range(N_EE):
        array(figs, f"echo.vref_rise_mv.{ee}", length=n)
        array(figs, f"echo.vref_fall_mv.{ee}", length=n)
    array(figs, "echo.ec_table.hi_mv", length=N_EC)
    array(figs, "echo.ec_table.lo_mv", length=N_EC)
    number(figs, "echo.line_dc.hi_mv")
    number(figs, "echo.line_dc.lo_mv")
    for k in ("1", "2", "3", "4"):
        codes = array(figs, f"echo.h_table.{k}.codes", length=len(H_CODES))
        if list(codes.astype(int)) != H_CODES:
            raise FiguresError(f"figures.json 'echo.h_table.{k}.codes' is not -15..15")
        array(figs, f"echo.h_table.{k}.dv_mv", length=len(H_CODES))
        array(figs, f"echo.h_rise_mv.{k}", length=n)
    for k in ("2", "3"):
        codes = array(figs, f"echo.g_rise_mv.{k}.codes", length=len(G_CODES))
        if list(codes.astype(int)) != G_CODES:
            raise FiguresError(f"figures.json 'echo.g_rise_mv.{k}.codes' is not -7..7")
        waves = get(figs, f"echo.g_rise_mv.{k}.waves")
        if not isinstance(waves, list) or len(waves) != len(G_CODES):
            raise FiguresError(f"figures.json 'echo.g_rise_mv.{k}.waves' is not 15 waves")
        for i in range(len(G_CODES)):
            w = np.asarray(waves[i], dtype=float)
            if w.shape != (n,) or not np.all(np.isfinite(w)):
                raise FiguresError(f"figures.json 'echo.g_rise_mv.{k}.waves[{i}]' is not "
                                   f"{n} finite values")
    # slicer
    for sa in ("sa0", "sa1"):
        for lv in ("lo", "mid", "hi"):
            number(figs, f"slicer.offset_mv.{sa}.{lv}")
    # each trim must fall with its code at the level it is calibrated at (tl
    # with own bit 0, th with own bit 1); at the other levels a trim may do
    # nothing (tl at 3 VDD/4 by design), and a trim that does nothing reads as
    # up to one bin of the deck's end codes either way, so there it may rise
    # by TRIM_BIN_MV at most
    for tr, own_lv in (("tl", "lo"), ("th", "hi")):
        for lv in ("lo", "mid", "hi"):
            t = array(figs, f"slicer.trim_mv.{tr}.{lv}", length=64)
            rise = t[63] - t[0]
            if lv == own_lv and rise >= 0:
                raise FiguresError(f"figures.json 'slicer.trim_mv.{tr}.{lv}' does not fall with "
                                   "the code (a higher code must move the threshold to more "
                                   "negative inp - inn)")
            if lv != own_lv and rise > TRIM_BIN_MV + 1e-9:
                raise FiguresError(f"figures.json 'slicer.trim_mv.{tr}.{lv}' rises by {rise:.3g} mV "
                                   f"over the codes, more than the deck's {TRIM_BIN_MV} mV bin")
    for key in ("noise_mv_rms", "setup_ps", "hold_ps"):
        number(figs, f"slicer.{key}")
    # clock and supply (written by bench/lane.py figures_json)
    array(figs, "clock.dly_ps", length=64)
    for key in ("supply_ps_per_mv", "arrival_clock_ps"):
        number(figs, f"clock.{key}")
    number(figs, "supply.noise_mv_pp")
    # the rails' common mode against the package plane and its share at the slicer input (R-15)
    for key in ("cm_mv_pp", "cm_mv_rms", "cm_share_input"):
        if number(figs, f"supply.{key}") < 0:
            raise FiguresError(f"figures.json 'supply.{key}' is negative")
    return figs
