"""The delay code of one corner (the architecture, section 2 and design review
DR-3): the sampling edge at the eye centre, i.e. the clock's edge UI/2 modulo
UI from the data's transition at the slicer input. The far end launches its
clock edges with its data transitions; its data reach the slicer input
arrival_data_ps after launch, its clock this end's clock pad arrival_clock_ps
after launch, ck dly_ps[code] after that (the "clock" section), and the
slicer samples at its aperture's centre after ck's edge (model.far)."""
import numpy as np

from .far import aperture_centre_ps
from .figures import UI_PS, array, number


def wrap(x, period):
    """x moved by whole periods into [-period/2, period/2)."""
    return (np.asarray(x) + period / 2) % period - period / 2


def code_errors_ps(figs):
    """Distance (ps) of each code's sampling edge from the eye centre."""
    d = (array(figs, "clock.dly_ps", length=64) + number(figs, "clock.arrival_clock_ps")
         + aperture_centre_ps(figs))
    return np.abs(wrap(d - number(figs, "clock.arrival_data_ps") - UI_PS / 2, UI_PS))


def delay_code(figs):
    """(code, its distance from the centre in ps). The line spans more than a
    UI (DR-3), so two codes about a UI apart can both centre the clock; of the
    codes within half a step of the best, the one nearest mid code is taken,
    which leaves the most room for drift either way."""
    e = code_errors_ps(figs)
    step = float(np.max(np.abs(np.diff(array(figs, "clock.dly_ps", length=64)))))
    near = np.flatnonzero(e <= e.min() + step / 2)
    c = int(near[np.argmin(np.abs(near - 32))])
    return c, float(e[c])
