"""Margins at the coded sampling phase and the lane's agreement figures (the
architecture, section 5; design review DR-4):

    vmargin = eye height - 2 (offset + 7.03 sigma_A)                  (mV)
    tmargin = eye width - (setup + hold) - 2 * 7.03 sigma_T           (ps)

with the offset after trim, sigma_A and sigma_T of model.noise, and the
slicer's measured setup and hold. 7.03 is the Gaussian tail of 1e-12. The lane
bench takes the same terms (terms()) for its transistor eye, so the two
margins differ only by their eyes.
"""
import math

import numpy as np

from .eye import Eye, BER_TARGET, open_run
from .figures import UI_PS, number
from .noise import sigma_a_mv, sigma_t_ps, Q_1E12, describe
from .slicer import Slicers, worst_trimmed_offset_mv


def terms(figs, offset_mv=None, codes=None):
    """The margin terms: offset after trim (mV; from the trims in codes, from
    the model's own calibration, or as given), sigma_A (mV), sigma_T (ps),
    setup and hold (ps) about the sampling instant."""
    if offset_mv is None:
        trims = None
        if codes is not None and all(k in codes for k in ("sa0_tl", "sa0_th", "sa1_tl", "sa1_th")):
            trims = codes
        offset_mv = worst_trimmed_offset_mv(Slicers(figs), trims)
    # setup and hold about the sampling instant, the aperture's centre
    # (model.far.aperture_centre_ps): each half of the measured window
    half = (number(figs, "slicer.setup_ps") + number(figs, "slicer.hold_ps")) / 2
    return {"offset_mv": float(offset_mv), "sigma_a_mv": sigma_a_mv(figs),
            "sigma_t_ps": sigma_t_ps(figs), "setup_ps": half, "hold_ps": half}


def margins(eye_height_mv, eye_width_ps, t):
    """(vmargin in mV, tmargin in ps) from an eye and the terms t."""
    vm = eye_height_mv - 2 * (t["offset_mv"] + Q_1E12 * t["sigma_a_mv"])
    tm = eye_width_ps - (t["setup_ps"] + t["hold_ps"]) - 2 * Q_1E12 * t["sigma_t_ps"]
    return vm, tm


def bathtub_margin_ps(eye, t, target=BER_TARGET):
    """Timing margin (ps) at an estimated BER of target at the coded instant:
    twice the smaller distance from the coded instant to where the estimated
    BER (equation 14) rises to target; 0 if it is above target there. Also
    returns the estimate at the coded instant."""
    d, ber = eye.bathtub(t["sigma_a_mv"], t["sigma_t_ps"], t["offset_mv"],
                         t["setup_ps"], t["hold_ps"])
    i0 = int(np.argmin(np.abs(d)))
    run = open_run(ber <= target, i0)
    if run is None:
        return 0.0, float(ber[i0])
    lg = np.log10(np.maximum(ber, 1e-300))
    lt = math.log10(target)

    def cross(i_in, i_out):
        if i_out < 0 or i_out >= len(d):
            return d[i_in]
        f = (lt - lg[i_in]) / (lg[i_out] - lg[i_in])
        return d[i_in] + f * (d[i_out] - d[i_in])
    left, right = cross(run[0], run[0] - 1), cross(run[1], run[1] + 1)
    return 2 * min(right - d[i0], d[i0] - left), float(ber[i0])


def summary(figs, codes, phase, offset_mv=None, echo=None):
    """The model's figures at one own phase with the coded delay: worst eye
    height at the coded instant and at its best instant (mV), width (ps, the
    open run holding the coded instant), margins and the estimated BER."""
    eye = Eye(figs, codes, phase, echo=echo)
    t = terms(figs, offset_mv, codes)
    h = eye.height_mv()
    w = eye.width_ps(around=eye.i0)
    vm, tm = margins(h[eye.i0], w, t)
    tm_b, ber0 = bathtub_margin_ps(eye, t)
    return {"eye_height_mv": float(h[eye.i0]), "eye_height_best_mv": float(h.max()),
            "eye_width_ps": w, "vmargin_mv": vm, "tmargin_ps": tm,
            "tmargin_ber_ps": tm_b, "ber_estimate": ber0, **t}


def lane_eye(figs, own_bits, far_bits, codes, phase, echo_scale=1.0, echo=None, thr_mv=None):
    """The model's eye over the lane's own sequences, as the lane bench reads
    its transistor eye: decision n sees far bit n and own bit n (both periodic,
    aligned), the sampling instant swept by -UI/2..UI/2 in 0.5 ps; height the
    largest (lowest one - highest zero), width the open run about that
    instant at the thresholds thr_mv (one a decision: the slicers' calibrated
    thresholds; 0 if not given). Returns (height mV, width UI, phis ps, hi, lo),
    hi and lo against the thresholds."""
    own_bits, far_bits = np.asarray(own_bits), np.asarray(far_bits)
    if len(own_bits) != len(far_bits):
        raise ValueError(f"own and far sequences differ in length ({len(own_bits)}, {len(far_bits)})")
    if len(own_bits) < 8 or not np.all(np.isin(own_bits, (0, 1))) or not np.all(np.isin(far_bits, (0, 1))):
        raise ValueError("own and far must be sequences of 0 and 1, at least 8 long")
    phis = np.arange(-UI_PS / 2, UI_PS / 2 + 1e-9, 0.5)
    eye = Eye(figs, codes, phase, far_bits=far_bits, own_bits=own_bits, d=phis, echo=echo,
              echo_scale=echo_scale)
    v = eye.F + eye.O                                   # aligned decisions
    b = far_bits == 1
    hgt = v[:, b].min(axis=1) - v[:, ~b].max(axis=1)
    ib = int(np.argmax(hgt))
    th = np.zeros(len(far_bits)) if thr_mv is None else np.asarray(thr_mv, dtype=float)
    if th.shape != far_bits.shape:
        raise ValueError(f"{len(th)} thresholds for {len(far_bits)} decisions")
    hi = (v - th)[:, b].min(axis=1)
    lo = (v - th)[:, ~b].max(axis=1)
    run = open_run((hi > 0) & (lo < 0), ib)
    width = 0.0 if run is None else float(phis[run[1]] - phis[run[0]])
    return float(hgt[ib]), width / UI_PS, phis, hi, lo


def agreement(figs, own_bits, far_bits, codes, phase, offset_mv, lane_height_mv,
              lane_width_ui, echo_scale=1.0, thr_mv=None):
    """The model's eye and margins over the lane's sequences against the
    lane's transistor eye, with the same terms (offset, sigma, setup and
    hold) on both sides. Returns the model's eye and margins, the lane's
    margins, model_eye_err_pct (worse of height and width, relative to the
    lane) and model_margin_err_pct (worse of vmargin and tmargin)."""
    h, w_ui, *_ = lane_eye(figs, own_bits, far_bits, codes, phase, echo_scale, thr_mv=thr_mv)
    t = terms(figs, offset_mv)
    vm, tm = margins(h, w_ui * UI_PS, t)
    lvm, ltm = margins(lane_height_mv, lane_width_ui * UI_PS, t)

    def rel(m, l):
        return abs(m - l) / abs(l) * 100 if l != 0 else math.inf
    return {"model_eye_height_mv": h, "model_eye_width_ui": w_ui,
            "model_vmargin_mv": vm, "model_tmargin_ui": tm / UI_PS,
            "lane_vmargin_mv": lvm, "lane_tmargin_ui": ltm / UI_PS,
            "model_eye_err_pct": max(rel(h, lane_height_mv), rel(w_ui, lane_width_ui)),
            "model_margin_err_pct": max(rel(vm, lvm), rel(tm, ltm))}
