"""The slicers' offsets and trims, and the offset calibration of the project's
interface contract (one algorithm in the RTL, the model and the offset bench).

The "slicer" section gives each slicer's untrimmed input-referred offset at the
three input levels (positive: the slicer says 1 at zero input) and the
threshold shift of every code of each trim at each level against code 32 (a
higher code moves the threshold to more negative inp - inn). A slicer with
trims tl, th at level lv decides 1 when

    v_dec + offset(lv) - shift_tl(lv, tl) - shift_th(lv, th) + noise > 0,

the two shifts taken as adding (each was measured with the other at 32). The
level is "lo" with own bit 0 (inputs near VDD/4), "hi" with own bit 1 (near
3 VDD/4) and "mid" with own driver idle.
"""
import numpy as np

from .figures import array, number

LEVELS = ("lo", "mid", "hi")
SLICERS = ("sa0", "sa1")


class Slicers:
    """Offsets and trim tables of both slicers at one corner."""

    def __init__(self, figs, offset_mv=None):
        src = offset_mv if offset_mv is not None else None
        self.offset = {}
        for sa in SLICERS:
            self.offset[sa] = {}
            for lv in LEVELS:
                if src is not None:
                    v = float(src[sa][lv])
                    if not np.isfinite(v):
                        raise ValueError(f"offset_mv {sa}.{lv} is not finite")
                else:
                    v = number(figs, f"slicer.offset_mv.{sa}.{lv}")
                self.offset[sa][lv] = v
        self.shift = {tr: {lv: array(figs, f"slicer.trim_mv.{tr}.{lv}", length=64)
                           for lv in LEVELS} for tr in ("tl", "th")}
        self.noise_mv = number(figs, "slicer.noise_mv_rms")

    def net_offset_mv(self, sa, level, tl, th):
        """offset - shift_tl - shift_th (mV): the input that the slicer sees as
        zero moved to; the decision is 1 when v_dec + this > 0."""
        return (self.offset[sa][level] - self.shift["tl"][level][int(tl)]
                - self.shift["th"][level][int(th)])


def sar(decide):
    """One SAR pass of 6 bits, MSB first from code 0 (the contract's offset
    calibration): set the bit; keep it if the majority decision is 0 (the
    threshold is still above the offset: more code gives more ones), clear it
    if 1. decide(code) gives the majority decision (0 or 1) at a code."""
    code = 0
    for b in range(5, -1, -1):
        trial = code | (1 << b)
        if decide(trial) == 0:
            code = trial
    return code


def calibrate(slicers, sa, passes=2):
    """Trims (tl, th) of slicer sa by the contract's algorithm on the model
    with the noise left out (a majority of many decisions is the sign of the
    mean): own bit 0 (level lo) for tl, own bit 1 (level hi) for th, each pass
    starting again from code 0 with the other trim at its found value.
    Returns (tl, th, cal_fail)."""
    tl, th = 0, 32
    for _ in range(passes):
        tl = sar(lambda c: int(slicers.net_offset_mv(sa, "lo", c, th) > 0))
        th = sar(lambda c: int(slicers.net_offset_mv(sa, "hi", tl, c) > 0))
    fail = False
    for code, lv, other in ((tl, "lo", th), (th, "hi", tl)):
        if code in (0, 63):
            args = (code, other) if lv == "lo" else (other, code)
            q = int(slicers.net_offset_mv(sa, lv, *args) > 0)
            # past the range end: at 63 still 0 (wants more), at 0 still 1
            if (code == 63 and q == 0) or (code == 0 and q == 1):
                fail = True
    return tl, th, fail


def trimmed_offsets(slicers, codes=None):
    """|offset after trim| (mV) at each slicer and level, from given codes
    (sa0_tl, sa0_th, sa1_tl, sa1_th) or from the model's own calibration."""
    out = {}
    for sa in SLICERS:
        if codes is not None:
            tl, th = codes[f"{sa}_tl"], codes[f"{sa}_th"]
        else:
            tl, th, _ = calibrate(slicers, sa)
        out[sa] = {lv: abs(slicers.net_offset_mv(sa, lv, tl, th)) for lv in LEVELS}
    return out


def worst_trimmed_offset_mv(slicers, codes=None):
    """The largest |offset after trim| over both slicers at the levels where
    they decide with own data on (lo and hi), in mV."""
    t = trimmed_offsets(slicers, codes)
    return max(t[sa][lv] for sa in SLICERS for lv in ("lo", "hi"))
