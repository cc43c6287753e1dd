#!/usr/bin/env python3
"""Writes tests/cases/model/figures_tt.json, the provisional block figures at tt
that the logic bench can run on before the blocks bench writes the real file.

Measured here (ngspice at tt, this run):
  pulse    bench/blocks/pulse.sp read by bench/blocks/pulse.py
  clock.arrival_data_ps, clock.arrival_clock_ps
           the lane's own arrival deck (bench/lane.py, arrival())
Provisional (stated values, no deck of their own yet; each is listed in the
file's "provisional" key):
  echo     synthetic responses shaped after the architecture, section 2:
           own edge 22.7 ps (10-90 %) reaching the line 45 ps after its ck8
           edge, VDD/4 and 3 VDD/4 levels, the trace's skin-effect creep
           (bench/channel.sp: 399 mV at 150 ps, 365 mV at 1.5 ns for a 0.7 V
           step), the far pad's reflection (-17 mV, 2.1 UI after the edge,
           bench/reflection.py at tt); a replica following 70 % of the creep
           and none of the reflection; taps and ec table of plausible size
  slicer   offsets of about 10 mV, trims of 1.4 mV a code on their own half,
           1 mV rms noise, 3 ps setup and 3 ps hold (the budget's 6 ps)
  clock.dly_ps, clock.supply_ps_per_mv
           125 ps at code 0 and 85.2 ps of range (the first lane's blocks at
           tt), 0.245 ps/mV (design review R-8)
  supply   7.9 mV peak to peak (the first lane at tt)
Derived: "model": {"codes": ...}, the model's starting codes (delay and echo
codes) on the sections above, from model.run.start_codes.

    python3 tests/cases/model/provisional.py [--work DIR]
"""
import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench/blocks"))
import kd  # noqa: E402
import pulse as pulse_reader  # noqa: E402

UI = 62.5
DT, T0, T1 = 1.0, -62.5, 2000.0      # echo grid (ps from the own bit's ck8 edge)
T_EDGE = 45.0                         # own edge at the line after its ck8 edge
SIG_EDGE = 22.7 / 2.563               # erf edge with 22.7 ps 10-90 %
VDD = 700.0


def erf_step(t, t_c, sig):
    return 0.5 * (1 + np.vectorize(math.erf)((t - t_c) / (math.sqrt(2) * sig)))


def echo_section():
    t = T0 + DT * np.arange(int(round((T1 - T0) / DT)) + 1)
    tp = np.maximum(t - T_EDGE, 0.0)
    creep = 52.0 * (1 - np.exp(-tp / 30.0)) * np.exp(-tp / 600.0)
    refl = -17.0 * np.exp(-((t - T_EDGE - 2.1 * UI) / 12.0) ** 2)
    lo, hi = VDD / 4, 3 * VDD / 4
    step = erf_step(t, T_EDGE, SIG_EDGE)
    line_r = lo + (hi - lo) * step + creep * step + refl
    line_f = hi - (line_r - lo)
    # replica: amplitude from R_L / (R_S + R_L), R_L from 0.75 to 1.35 R_S over the codes
    f = lambda ec: (0.75 + 0.6 * ec / 63) / (1 + 0.75 + 0.6 * ec / 63)
    amp = np.array([350.0 * f(ec) / f(32) for ec in range(64)])
    ec_hi, ec_lo = VDD / 2 + amp / 2, VDD / 2 - amp / 2
    vr, vf = {}, {}
    for ee in range(8):
        tau = 1.5 + 1.2 * ee                          # the switched C slows vref's edge
        k = np.exp(-np.arange(0, 10 * tau, DT) / tau)
        k /= k.sum()
        s = np.convolve(step, k)[:len(t)]
        w = ec_lo[32] + (ec_hi[32] - ec_lo[32]) * s + 0.7 * creep * s
        vr[str(ee)] = w
        vf[str(ee)] = ec_hi[32] - (w - ec_lo[32])
    h_table, h_rise = {}, {}
    for k, s_mv in zip((1, 2, 3, 4), (0.9, 0.7, 0.4, 0.25)):
        codes = list(range(-15, 16))
        dv = [s_mv * c * (1 - 0.01 * abs(c)) for c in codes]
        h_table[str(k)] = {"codes": codes, "dv_mv": dv}
        h_rise[str(k)] = 2 * dv[-1] * erf_step(t, T_EDGE + k * UI, SIG_EDGE)
    g_rise = {}
    for k, a in ((2, 1.0), (3, 0.3)):
        tk = np.maximum(t - T_EDGE - k * UI, 0.0) / 8.0
        kick = tk * np.exp(1 - tk)
        g_rise[str(k)] = {"codes": list(range(-7, 8)),
                          "waves": [list(np.round(a * c * kick, 5)) for c in range(-7, 8)]}
    r = lambda a: [round(float(x), 5) for x in a]
    return {"dt_ps": DT, "t0_ps": T0,
            "line_rise_mv": r(line_r), "line_fall_mv": r(line_f),
            "ec_ref": 32,
            "vref_rise_mv": {e: r(w) for e, w in vr.items()},
            "vref_fall_mv": {e: r(w) for e, w in vf.items()},
            "ec_table": {"hi_mv": r(ec_hi), "lo_mv": r(ec_lo)},
            "line_dc": {"hi_mv": round(float(line_r[-1]), 4), "lo_mv": round(float(line_f[-1]), 4)},
            "h_table": h_table,
            "h_rise_mv": {k: r(v) for k, v in h_rise.items()},
            "g_rise_mv": g_rise,
            "lags_ok": {"1": 1, "2": 1, "3": 1, "4": 1}}


def slicer_section():
    code = np.arange(64) - 32
    own, other = -1.4 * code, -0.3 * code          # threshold shift: down with the code
    return {"seed": 1,
            "offset_mv": {"sa0": {"lo": 9.0, "mid": 4.0, "hi": -6.0},
                          "sa1": {"lo": -7.5, "mid": -2.0, "hi": 8.0}},
            "trim_mv": {"tl": {"lo": list(own), "mid": list((own + other) / 2), "hi": list(other)},
                        "th": {"lo": list(other), "mid": list((own + other) / 2), "hi": list(own)}},
            "noise_mv_rms": 1.0, "setup_ps": 3.0, "hold_ps": 3.0, "clk_to_q_ps": 35.0,
            "tdec_5mv_ps": {"lo": 39.2, "hi": 32.2}}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--work", default="/tmp/kd_model/provisional")
    ap.add_argument("--out", default=str(Path(__file__).with_name("figures_tt.json")))
    a = ap.parse_args()
    os.environ.setdefault("KD_CORNER", "tt")
    c = kd.corner()
    work = Path(a.work)
    d = work / "pulse"
    figs, _ = kd.run(kd.render(ROOT / "bench/blocks/pulse.sp", d), d, "pulse")
    pul = pulse_reader.read(d, figs)
    sys.path.insert(0, str(ROOT / "bench"))
    import lane  # noqa: E402  (the lead's arrival deck, run as it is)
    arr_d, arr_c = lane.arrival(c, work)
    out = {"corner": {"name": c["name"], "vdd": c["vdd"], "temp": c["temp"]},
           "generator": ("tests/cases/model/provisional.py: pulse from bench/blocks/pulse.sp at tt and "
                         "the arrivals from bench/lane.py arrival() (ngspice); echo, slicer, "
                         "clock.dly_ps, clock.supply_ps_per_mv and supply are stated provisional "
                         "values (see the script), until the blocks bench writes this file"),
           "provisional": ["echo", "slicer", "clock.dly_ps", "clock.supply_ps_per_mv", "supply"],
           "pulse": pul,
           "echo": echo_section(),
           "slicer": slicer_section(),
           "clock": {"dly_ps": [round(125.0 + 85.2 * k / 63, 3) for k in range(64)],
                     "supply_ps_per_mv": 0.245,
                     "arrival_data_ps": round(arr_d, 3), "arrival_clock_ps": round(arr_c, 3)},
           "supply": {"noise_mv_pp": 7.9}}
    # the model's starting codes on these figures, for the logic bench to start from
    sys.path.insert(0, str(ROOT))
    from model.run import start_codes  # noqa: E402
    out["model"] = {"codes": start_codes(out),
                    "generator": "model.run.start_codes on this file's own sections"}
    Path(a.out).write_text(json.dumps(out, separators=(",", ":")) + "\n")
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
