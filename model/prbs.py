"""The project's PRBS7 and the shares of the five-bit templates in it.

PRBS7 is x^7 + x^6 + 1 from a non-zero seed (the architecture, section 4:
kd_prbs7_gen), the same generator as bench/lane.py's. A template is five
bits, four previous ones and the current one ("Bit error rate evaluation in
high speed communication channels", section 3: 32 templates for a pattern of
length 5); its share is its count over one period of 127 sliding windows
divided by 127, which is the weighting factor of equation 10 (P_j = D/N M_j
with M_j counted over the N/D windows that do not overlap).
"""
import numpy as np

PERIOD = 127
N_TEMPLATES = 32


def prbs7(n, seed=0x7F, invert=False):
    """n bits of x^7 + x^6 + 1 from a non-zero seed; role B sends it inverted."""
    if not seed & 0x7F:
        raise ValueError("PRBS7 seed must be non-zero")
    s, out = seed & 0x7F, np.empty(n, dtype=int)
    for i in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out[i] = b ^ int(invert)
    return out


def template_index(bits, n):
    """Template of bit n of a periodic sequence: bits n-4..n, the oldest as the
    most significant, so index = 16 b[n-4] + 8 b[n-3] + 4 b[n-2] + 2 b[n-1] + b[n]."""
    p = len(bits)
    return sum(int(bits[(n - 4 + i) % p]) << (4 - i) for i in range(5))


def template_bits(j):
    """The five bits of template j, oldest first."""
    return [(j >> (4 - i)) & 1 for i in range(5)]


def template_shares(bits):
    """Share of each of the 32 templates over one period of a periodic sequence
    (equation 10), an array of 32 floats summing to 1."""
    counts = np.zeros(N_TEMPLATES)
    for n in range(len(bits)):
        counts[template_index(bits, n)] += 1
    return counts / len(bits)
