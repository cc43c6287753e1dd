"""The Gaussian terms of the model: sigma_A about each level and sigma_T about
each edge (the architecture, section 5; "Bit error rate evaluation in high
speed communication channels", equations 1, 4, 5 and 8).

sigma_A (mV): the slicer's input-referred noise, the supply noise and the
rails' common mode as they reach the slicer input, root-sum-square. The line
and the replica both carry own data at VDD/2 per bit, which the local supply
moves alike; the replica's mid-level VMID = VDD/2 of the local rail does not
cancel: v_ref = VDD d_n/2 + VDD/4 (the architecture, section 2), so the slicer
input moves by -1/4 of the local supply (the rails' difference).
The rails' common mode (the local rails' mean less VDD/2, against the package
plane, where the traces and the far end return; the design review R-15): vref
is made of parts on the local rails and follows it whole, the line only in
part (its driver on the rails, its trace to the far end on the plane), so the
slicer input line - vref moves by the supply deck's measured share
(cm_share_input: |vref - line| per volt of common mode, the largest over 0.1
to 16 GHz). Its rms enters sigma_A; half its peak to peak, at the worse sign,
is added to the residual echo's peak (rail_cm_peak_mv, model.echo).
sigma_T (ps): 0.8 ps rms of random jitter on each edge, data and clock,
combined by equation 8, and the supply-induced jitter of the clock path: its
measured sensitivity (ps/mV) times the supply noise (design review R-8).
The supply noise is given peak to peak; its rms is taken as a sixth of that
(the measured peak to peak read as +-3 sigma) unless the section also gives
noise_mv_rms.
"""
import math

from .figures import number, get

RJ_PS = 0.8                 # random jitter per edge, rms (the specification)
SUPPLY_TO_INPUT = 0.25      # slicer input per volt of local supply (section 2: VDD/4)
PP_PER_RMS = 6.0            # peak to peak taken as +-3 sigma
Q_1E12 = 7.03               # Gaussian tail of 1e-12


def supply_rms_mv(figs):
    """Local supply noise, rms (mV)."""
    sup = get(figs, "supply")
    if isinstance(sup, dict) and "noise_mv_rms" in sup:
        return number(figs, "supply.noise_mv_rms")
    return number(figs, "supply.noise_mv_pp") / PP_PER_RMS


def rail_cm_peak_mv(figs):
    """The rails' common mode at the slicer input, its peak (mV): the share
    times half the common mode's peak to peak."""
    return number(figs, "supply.cm_share_input") * number(figs, "supply.cm_mv_pp") / 2


def rail_cm_rms_mv(figs):
    """The rails' common mode at the slicer input, rms (mV)."""
    return number(figs, "supply.cm_share_input") * number(figs, "supply.cm_mv_rms")


def sigma_a_mv(figs):
    """sigma_A (mV): slicer noise, supply noise and the rails' common mode at
    the slicer input, rss."""
    sn = number(figs, "slicer.noise_mv_rms")
    return math.sqrt(sn ** 2 + (SUPPLY_TO_INPUT * supply_rms_mv(figs)) ** 2
                     + rail_cm_rms_mv(figs) ** 2)


def sigma_t_ps(figs):
    """sigma_T (ps): data and clock random jitter (equation 8) and the clock
    path's supply-induced jitter, rss."""
    sj = number(figs, "clock.supply_ps_per_mv") * supply_rms_mv(figs)
    return math.sqrt(RJ_PS ** 2 + RJ_PS ** 2 + sj ** 2)


def describe(figs):
    """One line naming the noise and jitter an estimate assumes."""
    return (f"sigma_A = {sigma_a_mv(figs):.2f} mV (slicer {number(figs, 'slicer.noise_mv_rms'):.2f} "
            f"mV rms, supply {supply_rms_mv(figs):.2f} mV rms x {SUPPLY_TO_INPUT}, rails' common "
            f"mode {number(figs, 'supply.cm_mv_rms'):.2f} mV rms x "
            f"{number(figs, 'supply.cm_share_input'):.3f}); "
            f"sigma_T = {sigma_t_ps(figs):.2f} ps ({RJ_PS} ps rms per edge, data and clock, "
            f"supply {number(figs, 'clock.supply_ps_per_mv'):.3f} ps/mV)")
