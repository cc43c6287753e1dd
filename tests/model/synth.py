"""Tiny synthetic block figures with answers known by hand, for the model's tests.

pulse   0 before 40 ps, a 20 ps ramp to 200 mV, flat to 102.5 ps, a 20 ps ramp
        to 40 mV (the first post-cursor), flat to 165 ps, a 20 ps ramp to 0:
        sampled on a plateau, the cursors are exactly 200 and 40 mV
        (rect=True: no post-cursor, 200 mV from 50 to 112.5 ps crossings)
clock   the sampling edge at 60 + 0.6 code ps after launch; the far eye over PRBS7
        open from 52 to 112.5 ps, centred at 82.25 ps (on the pulse's rising ramp
        10 (t - 40) mV against the next two bits' 200 - 8 (t - 40) and
        40 - 2 (t - 40); on its falling one 200 - 8 x against 10 x and 40 - 2 x,
        x = t - 102.5)
echo    the line steps from 175 to 525 mV (own 0 -> 1) on a 10 ps ramp at
        20..30 ps after its ck8 edge; vref at ec_ref = 32 copies it for every
        ee; the ec table's swing is 350 (1 + (ec - 32)/100) mV about 350 mV;
        data taps dv = code x 1 mV, their shape a step at 20 + 62.5 k ps;
        edge taps: code c gives c mV from 20 + 62.5 k to 30 + 62.5 k ps
slicer  offsets sa0 lo +6, mid +2, hi -4; sa1 lo -5, mid 0, hi +3 mV; each trim
        shifts the threshold by -1 mV a code on its own level (tl at lo,
        th at hi), -0.25 mV on the other and -0.5 mV at mid; noise 1 mV rms;
        setup 2 ps, hold 3 ps
supply  12 mV peak to peak (2 mV rms), clock 0.5 ps/mV; the rails' common mode 0
        (0 mV peak to peak and rms) at a share of 0.5 at the slicer input, so that
        it adds nothing unless a test sets it
"""
import copy

import numpy as np

UI = 62.5


def ramp(t, t_a, t_b):
    return np.clip((t - t_a) / (t_b - t_a), 0.0, 1.0)


def pulse_section(rect=False):
    t = -400.0 + np.arange(0, 2701)                      # 1 ps grid to 2300 ps
    if rect:
        v = 200 * (ramp(t, 40, 60) - ramp(t, 102.5, 122.5))
    else:
        v = 200 * ramp(t, 40, 60) - 160 * ramp(t, 102.5, 122.5) - 40 * ramp(t, 165, 185)
    return {"dt_ps": 1.0, "t0_ps": -400.0, "v_mv": [float(x) for x in v], "arrival_ps": 50.0}


def echo_section():
    t = -50.0 + np.arange(0, 1051)                        # 1 ps grid to 1000 ps
    n = len(t)
    up = 175 + 350 * ramp(t, 20, 30)
    dn = 525 - 350 * ramp(t, 20, 30)
    amp = 350 * (1 + (np.arange(64) - 32) / 100)
    h_table, h_rise = {}, {}
    for k in (1, 2, 3, 4):
        h_table[str(k)] = {"codes": list(range(-15, 16)), "dv_mv": [float(c) for c in range(-15, 16)]}
        h_rise[str(k)] = list(30.0 * ramp(t, 20 + UI * k, 21 + UI * k))
    g = {}
    for k in (2, 3):
        box = ((t >= 20 + UI * k) & (t <= 30 + UI * k)).astype(float)
        g[str(k)] = {"codes": list(range(-7, 8)), "waves": [list(c * box) for c in range(-7, 8)]}
    return {"dt_ps": 1.0, "t0_ps": -50.0,
            "line_rise_mv": list(up), "line_fall_mv": list(dn), "ec_ref": 32,
            "vref_rise_mv": {str(e): list(up) for e in range(8)},
            "vref_fall_mv": {str(e): list(dn) for e in range(8)},
            "ec_table": {"hi_mv": list(350 + amp / 2), "lo_mv": list(350 - amp / 2)},
            "line_dc": {"hi_mv": 525.0, "lo_mv": 175.0},
            "h_table": h_table, "h_rise_mv": h_rise, "g_rise_mv": g,
            "lags_ok": {"1": 1, "2": 1, "3": 1, "4": 1}, "_n": n}


def slicer_section():
    c = np.arange(64) - 32.0
    own, other, mid = -1.0 * c, -0.25 * c, -0.5 * c
    return {"seed": 1,
            "offset_mv": {"sa0": {"lo": 6.0, "mid": 2.0, "hi": -4.0},
                          "sa1": {"lo": -5.0, "mid": 0.0, "hi": 3.0}},
            "trim_mv": {"tl": {"lo": list(own), "mid": list(mid), "hi": list(other)},
                        "th": {"lo": list(other), "mid": list(mid), "hi": list(own)}},
            "noise_mv_rms": 1.0, "setup_ps": 2.0, "hold_ps": 3.0, "clk_to_q_ps": 30.0,
            "tdec_5mv_ps": {"lo": 35.0, "hi": 30.0}}


def figures(rect=False):
    e = echo_section()
    e.pop("_n")
    return {"corner": {"name": "tt", "vdd": 0.70, "temp": 25},
            "pulse": pulse_section(rect), "echo": e, "slicer": slicer_section(),
            "clock": {"dly_ps": [60.0 + 0.6 * k for k in range(64)], "supply_ps_per_mv": 0.5,
                      "arrival_clock_ps": 0.0},
            "supply": {"noise_mv_pp": 12.0, "cm_mv_pp": 0.0, "cm_mv_rms": 0.0,
                       "cm_share_input": 0.5}}


def codes(**kw):
    c = {"ec": 32, "ee": 0, "h1": 0, "h2": 0, "h3": 0, "h4": 0, "g2": 0, "g3": 0,
         "sa0_tl": 32, "sa0_th": 32, "sa1_tl": 32, "sa1_th": 32, "cal": 0, "dly": 10}
    c.update(kw)
    return c


def variant(f, path, value):
    """A deep copy of figures f with the key at dotted path set (None: deleted)."""
    g = copy.deepcopy(f)
    cur = g
    keys = path.split(".")
    for k in keys[:-1]:
        cur = cur[k]
    if value is None:
        del cur[keys[-1]]
    else:
        cur[keys[-1]] = value
    return g
