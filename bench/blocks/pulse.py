"""Reader of the blocks deck `pulse` (bench/blocks/pulse.sp): the far end's
pulse response at this end's slicer input, the "pulse" section of figures.json.

The deck runs two copies of one circuit: the far end launches, from its
mid-level, a bit of 1 in one copy and a bit of 0 in the other, with edges at
400 ps and 462.5 ps of simulated time; this end's own driver idles at
mid-level (predrv and drv with idle = 1) and terminates the line. The
difference of the two lines is the response to one 0 -> VDD bit about the idle
level (the architecture, section 2: v_dec = VDD/2 (h * d_f - 1/2), so the far
part of the slicer input is sum_j v(t + j UI) (d_f[n-j] - 1/2)).

    read(folder, figs) -> {"dt_ps", "t0_ps", "v_mv", "arrival_ps",
                           "peak_mv", "peak_ps", "dc_mv", "idle_mv"}

Times are from the launch (the far source's edge centre at the bit's start);
v_mv is in mV on a grid of dt_ps from t0_ps. arrival_ps is the half-swing
crossing of the step response built from the pulse (a step is the sum of
pulses one UI apart), dc_mv the step's value at the end of the window.
"""
from pathlib import Path
import math

import numpy as np

UI_PS = 62.5
LAUNCH_PS = 400.0        # the bit's first edge in the deck (its PWL)
T0_PS = -320.0           # window start: more than 5 UI before the peak (about 111 ps)
T1_PS = 2300.0           # window end: more than 30 UI after the peak
DT_PS = 0.5              # the deck's linearised grid


class PulseError(RuntimeError):
    pass


def _columns(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise PulseError(f"{path}: no waveform")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def step_from_pulse(v_mv, dt_ps, ui_ps=UI_PS):
    """Step response (mV) on the pulse's grid: sum over k >= 0 of v(t - k UI)."""
    n = len(v_mv)
    k_ui = ui_ps / dt_ps
    idx = np.arange(n, dtype=float)
    s = np.zeros(n)
    k = 0
    while k * k_ui < n:
        s += np.interp(idx - k * k_ui, idx, v_mv, left=0.0, right=v_mv[-1])
        k += 1
    return s


def half_swing_crossing(t_ps, s_mv):
    """First time (ps) the step response crosses half its final value, rising."""
    half = s_mv[-1] / 2
    above = np.nonzero(s_mv >= half)[0]
    if len(above) == 0 or above[0] == 0:
        raise PulseError("the step response never crosses its half swing")
    i = above[0]
    return float(t_ps[i - 1] + (half - s_mv[i - 1]) * (t_ps[i] - t_ps[i - 1])
                 / (s_mv[i] - s_mv[i - 1]))


def read(folder, figs):
    """The "pulse" section from the deck's folder (its pulse.txt) and figures."""
    w = _columns(Path(folder) / "pulse.txt")
    for key in ("time", "v(linep)", "v(linen)"):
        if key not in w:
            raise PulseError(f"pulse.txt has no column {key}")
    t = w["time"] * 1e12 - LAUNCH_PS
    v = (w["v(linep)"] - w["v(linen)"]) * 1e3
    if t[-1] < T1_PS - 1e-6:
        raise PulseError(f"the transient stopped at {t[-1] + LAUNCH_PS:.1f} ps")
    grid = T0_PS + DT_PS * np.arange(int(round((T1_PS - T0_PS) / DT_PS)) + 1)
    vg = np.interp(grid, t, v)
    if not np.all(np.isfinite(vg)):
        raise PulseError("the pulse has a non-finite sample")
    s = step_from_pulse(vg, DT_PS)
    i_pk = int(np.argmax(vg))
    out = {"dt_ps": DT_PS, "t0_ps": T0_PS, "v_mv": [round(float(x), 5) for x in vg],
           "arrival_ps": round(half_swing_crossing(grid, s), 3),
           "peak_mv": round(float(vg[i_pk]), 4), "peak_ps": float(grid[i_pk]),
           "dc_mv": round(float(s[-1]), 4),
           "idle_mv": figs.get("pulse_idle_mv", math.nan)}
    if "pulse_peak_mv" in figs and abs(figs["pulse_peak_mv"] - out["peak_mv"]) > 0.5:
        raise PulseError(f"the deck's peak {figs['pulse_peak_mv']} mV and the wave's "
                         f"{out['peak_mv']} mV differ")
    return out
