"""The model at one corner, from its block figures alone:

    python3 -m model.run --figures build/.../figures.json [--codes-out codes.json]

prints 'name = number' lines: the delay code, the starting echo codes, the
residual echo they leave at the worst of the 16 own phases, and at that phase
(the worst for each figure) the worst eye's height and width at the coded
sampling instant (worst far template plus worst own template over PRBS7, and
model_eye_height_pd_mv over every sequence), the voltage and timing margins
and the estimated BER; the
row figure model_tmargin_ui is the timing margin at an estimated BER of 1e-12
at the coded sampling instant (model.margin.bathtub_margin_ps). Lines starting
with '#' say what an estimate assumes. --codes-out writes the codes as JSON
(the contract's code names) for the logic's training.
"""
import argparse
import json
import os
import resource
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")     # one core: the machine is shared
os.environ.setdefault("OMP_NUM_THREADS", "1")

from .clock import delay_code
from .echo import Echo, residual_mv, PHASES
import numpy as np

from .echo import residual_at
from .figures import UI_PS, load_figures, FiguresError, check_figures
from .fit import starting_codes
from .peak import best_peak
from .margin import summary, terms, agreement
from .eye import pd_height_mv
from .noise import describe
from .slicer import Slicers, calibrate, worst_trimmed_offset_mv


def start_codes(figs):
    """The model's starting codes for the logic: the delay code and the echo
    codes (a dict with the contract's names dly, ec, ee, h1..h4, g2, g3)."""
    codes, _ = starting_codes(Echo(figs))
    return {"dly": delay_code(figs)[0], **codes}


class Model:
    """The model of one corner for the lane bench: its residual echo and its
    agreement with the transistor lane, from figures.json (a dict)."""

    def __init__(self, figs):
        check_figures(figs)
        self.figs = figs
        self.echo = Echo(figs)
        self.slicers = Slicers(figs)

    def residual_mv(self, codes, phase):
        """Peak residual echo (mV) over PRBS7 at phase (model.echo.residual_mv)."""
        return residual_mv(self.echo, codes, phase)["peak_mv"]

    def best_peak(self, phase):
        """The codes of least peak residual echo at phase and that peak (mV),
        by the direct search of the model's tables (model.peak), started also
        from the model's starting codes."""
        return best_peak(self.echo, phase, [starting_codes(self.echo)[0]])

    def own_at_decisions(self, phase, own_now):
        """The own bits in the model's convention (the bit whose edge began
        last before the decision) from a bench's (the bit whose edge crossed
        half swing last): one later where the decision falls between the onset
        and the half-swing crossing of an edge."""
        own_now = np.asarray(own_now)
        return np.roll(own_now, -1) if self.echo.tau(phase) < self.echo.t_half else own_now

    def residual_at(self, codes, phase, own_now):
        """The model's residual (mV) at each decision of one period of a
        periodic own sequence, own_now[n] the bit on the line at decision n
        by half-swing crossings."""
        bits = self.own_at_decisions(phase, own_now)
        return residual_at(self.echo, codes, phase, bits)

    def residual_split(self, codes, phase, own_now):
        """Its split at the worst decision: line (less the replica), each tap,
        the total (mV; model.echo.residual_mv)."""
        bits = self.own_at_decisions(phase, own_now)
        out = residual_mv(self.echo, codes, phase, bits)
        return {k[:-3]: v for k, v in out.items() if k.endswith("_mv")}

    def agreement(self, codes, phase, own_now, far_bits, lane_height_mv, lane_width_ui,
                  thr_mv=None):
        """The model's eye and margins over the lane's own sequences at the
        coded phase, against the lane's eye, with the same terms on both sides
        (model.margin.agreement; the offset after the trims in codes); the eye
        widths at the same thresholds, one a decision (mV; zero if not given)."""
        bits = self.own_at_decisions(phase, own_now)
        t = terms(self.figs, codes=codes)
        return agreement(self.figs, bits, far_bits, codes, phase, t["offset_mv"],
                         lane_height_mv, lane_width_ui, thr_mv=thr_mv)


def figures(path):
    """The model's figures at the corner of a figures.json (name -> number)."""
    out, _ = corner_figures(load_figures(path))
    return out


def corner_figures(figs):
    """Every figure of the model at one corner, as a dict of numbers."""
    out = {}
    dly, dly_err = delay_code(figs)
    out["model_dly_code"] = dly
    out["model_dly_err_ps"] = dly_err
    echo = Echo(figs)
    codes, rms = starting_codes(echo)
    for k, v in codes.items():
        out[f"model_{k}"] = v
    out["model_fit_rms_mv"] = rms
    sl = Slicers(figs)
    trims = {}
    for sa in ("sa0", "sa1"):
        tl, th, fail = calibrate(sl, sa)
        trims[f"{sa}_tl"], trims[f"{sa}_th"] = tl, th
        out[f"model_{sa}_tl"], out[f"model_{sa}_th"], out[f"model_{sa}_cal_fail"] = tl, th, int(fail)
    out["model_offset_trimmed_mv"] = worst_trimmed_offset_mv(sl, trims)
    full = dict(codes, dly=dly, cal=0, **trims)
    res = [residual_mv(echo, codes, p)["peak_mv"] for p in range(PHASES)]
    worst_res = max(range(PHASES), key=lambda p: res[p])
    out["model_residual_mv"] = res[worst_res]
    out["model_residual_phase"] = worst_res
    per = [summary(figs, full, p, echo=echo) for p in range(PHASES)]
    pick = lambda key: min(range(PHASES), key=lambda p: per[p][key])
    p_h, p_t = pick("eye_height_mv"), pick("tmargin_ber_ps")
    out["model_eye_height_mv"] = per[p_h]["eye_height_mv"]
    out["model_eye_height_phase"] = p_h
    out["model_eye_height_best_mv"] = min(s["eye_height_best_mv"] for s in per)
    out["model_eye_height_pd_mv"] = min(pd_height_mv(figs, full, p, echo) for p in range(PHASES))
    out["model_eye_width_ui"] = min(s["eye_width_ps"] for s in per) / UI_PS
    out["model_vmargin_mv"] = min(s["vmargin_mv"] for s in per)
    out["model_tmargin_ui"] = per[p_t]["tmargin_ber_ps"] / UI_PS
    out["model_tmargin_phase"] = p_t
    out["model_tmargin_formula_ui"] = min(s["tmargin_ps"] for s in per) / UI_PS
    out["model_ber_estimate"] = max(s["ber_estimate"] for s in per)
    out["model_sigma_a_mv"] = per[0]["sigma_a_mv"]
    out["model_sigma_t_ps"] = per[0]["sigma_t_ps"]
    return out, full


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--figures", required=True)
    ap.add_argument("--codes-out", default=None)
    a = ap.parse_args(argv)
    try:
        figs = load_figures(a.figures)
    except FiguresError as e:
        print(f"model: {e}", file=sys.stderr)
        return 2
    out, codes = corner_figures(figs)
    print(f"# model at {figs['corner'].get('name', '?')}: every BER is an estimate; "
          f"it assumes {describe(figs)}")
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    ru = resource.getrusage(resource.RUSAGE_SELF)
    print(f"model_cpu_s = {ru.ru_utime + ru.ru_stime:.3g}")
    if a.codes_out:
        with open(a.codes_out, "w") as fh:
            json.dump(codes, fh, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
