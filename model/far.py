"""The far end's data at this end's slicer input (the architecture, section 2:
v_dec = VDD/2 (h * d_f - 1/2)).

The blocks bench measures the pulse p(t): the slicer input's response to one
far bit of 0 -> VDD against one of 0, launched at t = 0 (the "pulse" section).
With a_n = d_f[n] - 1/2 (+-1/2; 0 while the far end idles at mid-level) the
far part of the slicer input when bit n is sampled, t_s after its launch, is

    v_far[n] = sum_j p(t_s + j UI) a[n - j]                       (mV)

so a far end at idle gives 0 and the threshold sits at VDD/4 (section 2).
"""
import numpy as np

from .figures import UI_PS, FiguresError, array, number, wave, Wave
from .prbs import prbs7, PERIOD

ONSET_FRACTION = 0.01    # a response has begun once it passes 1 % of its peak or swing
CENTRE_STEP_PS = 0.25    # the grid on which the far eye's edges are sought (then interpolated)


def pulse(figs):
    """The far pulse p(t) (mV against ps from launch), zero outside its window."""
    return wave(figs, "pulse", "v_mv", outside="zero")


def onset_ps(w: Wave, swing=None):
    """First time (ps) a response passes ONSET_FRACTION of its swing (default:
    its largest magnitude) away from its first value."""
    d = np.abs(w.v - w.v[0])
    ref = np.max(d) if swing is None else abs(swing)
    if ref <= 0:
        raise FiguresError("a response that never moves has no onset")
    i = np.nonzero(d > ONSET_FRACTION * ref)[0]
    return w.t0 + w.dt * max(int(i[0]) - 1, 0)


def aperture_centre_ps(figs):
    """Where the slicer samples after its clock's rising 50 % crossing (ps):
    the middle of its measured setup-and-hold window, which runs from
    -setup to +hold about the clock edge (setup before it, hold after)."""
    return (number(figs, "slicer.hold_ps") - number(figs, "slicer.setup_ps")) / 2


def clock_instant_ps(figs, dly):
    """The sampling instant (ps) after the far launch of a clock edge and of
    the data transition launched with it: the clock wire's arrival at this
    end's clock pad, the clock path's delay at code dly (the "clock" section)
    to the slicer's clock, and the slicer's aperture centre after it."""
    d = array(figs, "clock.dly_ps", length=64)
    if not 0 <= int(dly) < 64:
        raise FiguresError(f"dly code {dly} is outside 0..63")
    return number(figs, "clock.arrival_clock_ps") + float(d[int(dly)]) + aperture_centre_ps(figs)


def peak_ps(w: Wave):
    """Time (ps) of a response's largest sample (the first, if several)."""
    return w.t0 + w.dt * int(np.argmax(w.v))


def sampling_instant_ps(figs, dly):
    """t_s (ps): where, after its launch, a far bit is sampled at delay code dly.
    The clock instant is moved by whole UI into the UI about the far pulse's
    peak t_pk at this end,

        t_s = t - UI floor((t - t_pk + UI/2) / UI),   t_pk - UI/2 <= t_s < t_pk + UI/2

    so each decision belongs to the far bit whose pulse is nearest its peak
    there: the main cursor is the one nearest the peak, the bits before it
    give post-cursors and the next one a precursor. A centred instant lies
    near the peak, in the middle of this window, for any delay of the clock
    path (booked after the pulse's 1 % onset instead, it sat on the window's
    edge: the peak comes about one UI after the onset)."""
    t_pk = peak_ps(pulse(figs))
    t = clock_instant_ps(figs, dly)
    return t - UI_PS * np.floor((t - t_pk + UI_PS / 2) / UI_PS)


def cursors(p: Wave, t_s, j_from=0):
    """p(t_s + j UI) for j = j_from .. the last j inside the pulse's window (mV)."""
    j_to = int(np.floor((p.t_end - t_s) / UI_PS))
    j = np.arange(j_from, j_to + 1)
    return j, p.at(t_s + j * UI_PS)


def far_levels(p: Wave, t_s, a):
    """v_far (mV) at every bit of a periodic far sequence a (+-1/2 or 0),
    sampled t_s after each bit's launch: every cursor of the pulse's window,
    before and after the main one, wrapped around the period."""
    a = np.asarray(a, dtype=float)
    j_min = int(np.ceil((p.t0 - t_s) / UI_PS))
    j, c = cursors(p, t_s, j_min)
    n = np.arange(len(a))
    return np.array([np.dot(c, a[(k - j) % len(a)]) for k in n])


def far_eye_centre_ps(figs):
    """The centre of the far eye at the slicer input (ps after a far bit's
    launch): the far pulse superposed over one period of PRBS7 (far_levels)
    at instants t on a grid about the pulse's peak t_pk; the eye is open at t
    while every 1 lies above and every 0 below the threshold (zero, the far
    end's idle level),

        lo(t) = max over zeros of v_far(t) < 0 < min over ones of v_far(t) = hi(t),

    and its edges are where min(hi, -lo) crosses zero either side of the
    largest opening hi - lo, linear between grid points; the centre is their
    middle. This is the centre that the lane's eye has, read the same way on
    the far part of its slicer input (bench/lane.py eye()). Taken instead as
    the step's half-swing crossing plus UI/2, the centre lay 3.8 ps late on
    the pulse deck's own step at every corner, and measured at a fixed level
    on a step behind an ideal 50 ohm that followed the corner's rscale, 1.8
    ps early at ss and 1.3 ps late at ff more (the failure note 'Lane: the
    coded sampling instant early at ss and late at ff')."""
    p = pulse(figs)
    a = prbs7(PERIOD) - 0.5
    t_pk = peak_ps(p)
    t = t_pk + CENTRE_STEP_PS * np.arange(-int(UI_PS / CENTRE_STEP_PS), int(UI_PS / CENTRE_STEP_PS) + 1)
    # v[i, n]: bit n sampled t[i] after its launch, every cursor of the pulse's window
    j = np.arange(int(np.floor((p.t0 - t.max()) / UI_PS)), int(np.ceil((p.t_end - t.min()) / UI_PS)) + 1)
    c = p.at(np.add.outer(t, j * UI_PS))
    v = c @ a[(np.arange(PERIOD)[None, :] - j[:, None]) % PERIOD]
    one = a > 0
    hi, lo = v[:, one].min(axis=1), v[:, ~one].max(axis=1)
    m = np.minimum(hi, -lo)
    ib = int(np.argmax(hi - lo))
    if m[ib] <= 0:
        raise FiguresError("the far pulse leaves no open eye over PRBS7: it has no centre")
    a_, z_ = ib, ib
    while a_ > 0 and m[a_ - 1] > 0:
        a_ -= 1
    while z_ < len(t) - 1 and m[z_ + 1] > 0:
        z_ += 1
    if a_ == 0 or z_ == len(t) - 1:
        raise FiguresError("the far eye is open over the whole search about the pulse's peak")

    def edge(i_open, i_closed):
        return t[i_open] + m[i_open] / (m[i_open] - m[i_closed]) * (t[i_closed] - t[i_open])
    return float((edge(a_, a_ - 1) + edge(z_, z_ + 1)) / 2)
