"""The delay code of one corner (the architecture, section 2 and design review
DR-3): the sampling edge at the eye centre, i.e. the clock's edge UI/2 modulo
UI from the data's transition at the slicer input. The far end launches its
clock edges with its data transitions; the far eye at the slicer input is
centred far_eye_centre_ps after launch (model.far: the far pulse superposed
over PRBS7), its clock reaches this end's clock pad arrival_clock_ps after
launch (on a running clock), ck dly_ps[code] after that (the "clock"
section), and the slicer samples at its aperture's centre after ck's edge
(model.far)."""
import numpy as np

from .far import aperture_centre_ps, far_eye_centre_ps
from .figures import UI_PS, array, number


def wrap(x, period):
    """x moved by whole periods into [-period/2, period/2)."""
    return (np.asarray(x) + period / 2) % period - period / 2


def code_errors_ps(figs):
    """Distance (ps) of each code's sampling edge from the far eye's centre."""
    d = (array(figs, "clock.dly_ps", length=64) + number(figs, "clock.arrival_clock_ps")
         + aperture_centre_ps(figs))
    return np.abs(wrap(d - far_eye_centre_ps(figs), UI_PS))


def delay_code(figs):
    """(code, its distance from the centre in ps). The line spans more than a
    UI (DR-3), so two codes about a UI apart can both centre the clock. With
    e(c) the distance of code c (code_errors_ps) and s the line's largest step,
    the candidates are the codes nearest the centre in their own neighbourhood
    and within half a step of the best,

        C = {c : e(c) <= e(c - 1), e(c) <= e(c + 1), e(c) <= min e + s/2}

    (a code's missing neighbour at 0 or 63 counts as farther), and the one
    nearest mid code is taken, code = argmin over C of |c - 32|, which leaves
    the most room for drift either way. A code whose neighbour is nearer the
    centre is never taken for being nearer mid code: that costs up to half a
    step of centring (1.1 ps at ss on the lane run by hand of 89ab22c, the
    failure note 'Lane: the sampling instant early at ss')."""
    e = code_errors_ps(figs)
    step = float(np.max(np.abs(np.diff(array(figs, "clock.dly_ps", length=64)))))
    pad = np.concatenate([[np.inf], e, [np.inf]])
    local = (e <= pad[:-2]) & (e <= pad[2:])
    near = np.flatnonzero(local & (e <= e.min() + step / 2))
    c = int(near[np.argmin(np.abs(near - 32))])
    return c, float(e[c])
