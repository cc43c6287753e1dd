"""Error-rate estimates of "Bit error rate evaluation in high speed
communication channels" (Garmash, Domozhakov and Rannev, 2019), section 3,
equations 1 to 14. Every number these functions return is an estimate from
Gaussian tails, never a count.
"""
import math

import numpy as np


def q(x):
    """Upper Gaussian tail: the integral of the unit normal density (equation 2)
    from x to infinity, 0.5 erfc(x / sqrt 2)."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


q_vec = np.vectorize(q, otypes=[float])


def sigma_rms(samples, mean):
    """RMS deviation of samples about a known mean (equations 1, 4 and 5)."""
    s = np.asarray(samples, dtype=float)
    return float(np.sqrt(np.mean((s - mean) ** 2)))


def sigma_total(sigma_data, sigma_clk):
    """Total edge sigma of data and clock (equation 8)."""
    return math.hypot(sigma_data, sigma_clk)


def ber_amplitude(level, bit, share, threshold, sigma):
    """BER_A (equations 2a, 2b and 3): for each level (mV) of a transmitted bit
    with its share, the Gaussian tail past the threshold on the wrong side:
    a one below it (2b), a zero above it (2a), weighted and summed."""
    level, bit, share = (np.asarray(a, dtype=float) for a in (level, bit, share))
    if sigma <= 0:
        raise ValueError("sigma_A must be positive")
    x = np.where(bit > 0.5, level - threshold, threshold - level) / sigma
    return float(np.sum(share * q_vec(x)))


def ber_timing_window(m_clk, sigma, t_setup, t_hold, period):
    """BER_T of one bit with edges at 0 and the period (equation 9): the clock
    (mean m_clk, total sigma) outside [t_setup, period - t_hold]."""
    return q((m_clk - t_setup) / sigma) + q((period - t_hold - m_clk) / sigma)


def ber_timing(edge_in, edge_out, share, m_clk, sigma, t_setup, t_hold, period):
    """BER_T over templates (equations 11 to 13): template j has a share and,
    where its bit begins or ends with a transition, that edge's position
    (edge_in before the bit, edge_out after it, relative to the bit's nominal
    start; NaN where there is no transition, which cannot be violated). The
    setup and hold limits are moved with each template's edge (equation 12:
    t_s,min j and t_h,min j), and the templates' tails are summed with their
    shares (equation 13)."""
    edge_in, edge_out, share = (np.asarray(a, dtype=float) for a in (edge_in, edge_out, share))
    if sigma <= 0:
        raise ValueError("sigma_T must be positive")
    s_in = np.where(np.isnan(edge_in), 0.0,
                    q_vec((m_clk - np.nan_to_num(edge_in) - t_setup) / sigma))
    s_out = np.where(np.isnan(edge_out), 0.0,
                     q_vec((np.nan_to_num(edge_out) + period - t_hold - m_clk) / sigma))
    return float(np.sum(share * (s_in + s_out)))


def ber_total(ber_a, ber_t):
    """Total BER as the sum of its amplitude and timing parts (equation 14)."""
    return ber_a + ber_t
