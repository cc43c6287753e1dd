"""model.echo: the own residual echo as a superposition of measured responses."""
import unittest

import numpy as np

import itertools

from model.echo import (Echo, residual_at, residual_mv, check_codes, chain_extremes,
                        phase_of, after_half_ps)
from tests.model import synth

ONES, ZEROS = np.ones(20, int), np.zeros(20, int)


def c(**kw):
    return {k: v for k, v in synth.codes(**kw).items()}


class DecisionInstant(unittest.TestCase):
    def test_phase_0_is_the_onset_of_the_own_edge(self):
        self.assertEqual(Echo(synth.figures()).tau(0), 20.0)    # line ramp starts at 20 ps

    def test_each_phase_step_is_a_sixteenth_of_a_ui(self):
        e = Echo(synth.figures())
        self.assertAlmostEqual(e.tau(8) - e.tau(0), 31.25)       # 8 x 62.5/16


class Replica(unittest.TestCase):
    def test_a_vref_that_copies_the_line_leaves_nothing(self):
        r = residual_at(Echo(synth.figures()), c(), 5, [0, 1, 1, 0, 1, 0, 0, 0, 1, 1])
        self.assertTrue(np.allclose(r, 0.0))                     # vref == line at ec_ref

    def test_ten_codes_above_the_reference_overshoot_ones_by_17_5_mv(self):
        e = Echo(synth.figures())
        # swing 350 x 1.10 = 385 mV about 350: vref 542.5 against the line's 525
        self.assertTrue(np.allclose(residual_at(e, c(ec=42), 8, ONES), -17.5))
        self.assertTrue(np.allclose(residual_at(e, c(ec=42), 8, ZEROS), +17.5))

    def test_a_fractional_ec_interpolates_the_table(self):
        e = Echo(synth.figures())
        r = residual_at(e, c(ec=42.5), 8, ONES)
        self.assertTrue(np.allclose(r, -17.5 - 0.875))          # half a code: 350 x 0.005 / 2 more


class DataTaps(unittest.TestCase):
    def test_a_positive_tap_raises_vref_while_the_lagged_bit_is_one(self):
        e = Echo(synth.figures())
        # h2 = +5: vref + 5 (2 d[n-2] - 1); at phase 8 the tap's step (20 + 2 UI) has passed
        bits = np.array([0, 0, 1, 0, 0, 0, 0, 0])
        r = residual_at(e, c(h2=5), 8, bits)
        self.assertAlmostEqual(r[4], -5.0)                     # d[2] = 1 two UI before bit 4
        self.assertAlmostEqual(r[3], +5.0)                     # d[1] = 0 before bit 3

    def test_a_negative_code_takes_the_other_sign(self):
        e = Echo(synth.figures())
        self.assertTrue(np.allclose(residual_at(e, c(h1=-3), 8, ONES), +3.0))   # dv = -3 mV


class EdgeTaps(unittest.TestCase):
    def test_a_rising_edge_kicks_vref_up_k_ui_later(self):
        e = Echo(synth.figures())
        bits = np.array([0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0])
        r = residual_at(e, c(g2=3), 1, bits)     # phase 1: 23.9 ps, inside the 20..30 ps kick
        self.assertAlmostEqual(r[5], -3.0)       # rising edge into bit 3, two UI before bit 5
        self.assertAlmostEqual(r[12], +3.0)      # falling edge into bit 10: the kick reversed
        self.assertAlmostEqual(r[7], 0.0)        # no edge two UI before bit 7

    def test_outside_its_kick_an_edge_tap_does_nothing(self):
        e = Echo(synth.figures())
        bits = np.array([0, 0, 0, 1, 1, 1, 1, 0])
        self.assertTrue(np.allclose(residual_at(e, c(g2=7, g3=-7), 8, bits), 0.0))   # 51 ps: past it


class ResidualMv(unittest.TestCase):
    def test_the_split_adds_up_to_the_peak(self):
        out = residual_mv(synth.figures(), c(ec=40, h1=2, g2=1), 3)
        parts = sum(out[k] for k in ("line_mv", "h1_mv", "h2_mv", "h3_mv", "h4_mv",
                                     "g2_mv", "g3_mv", "rail_cm_mv", "rest_mv"))
        self.assertAlmostEqual(abs(parts), out["peak_mv"])

    def test_the_peak_takes_the_larger_of_the_two_signs(self):
        # ec = 42 and h1 = +2: ones -17.5 - 2 = -19.5, zeros +17.5 + 2 = +19.5 except
        # where d[n-1] differs; the peak is 19.5 whichever sign carries it
        self.assertAlmostEqual(residual_mv(synth.figures(), c(ec=42, h1=2), 8)["peak_mv"], 19.5)
        self.assertAlmostEqual(residual_mv(synth.figures(), c(ec=22, h1=-2), 8)["peak_mv"], 19.5)

    def test_a_code_out_of_range_is_refused(self):
        with self.assertRaises(ValueError):
            check_codes(c(h3=16))

    def test_a_missing_code_is_refused(self):
        k = c()
        del k["g3"]
        with self.assertRaises(ValueError):
            residual_mv(synth.figures(), k, 0)


class PeakDistortion(unittest.TestCase):
    def test_the_chain_extremes_match_every_sequence_tried(self):
        rng = np.random.default_rng(0)
        b0, b1, r, f = 1.0, -2.0, rng.normal(size=5), rng.normal(size=5)
        vals = []
        for x in itertools.product([0, 1], repeat=6):          # x[n-5] .. x[n]
            v = b0 + (b1 - b0) * x[0]
            for lag in range(5):
                t = x[5 - lag] - x[4 - lag]
                v += max(t, 0) * r[lag] + max(-t, 0) * f[lag]
            vals.append(v)
        lo, hi = chain_extremes((b0, b1, r, f))
        self.assertAlmostEqual(float(lo), min(vals))           # brute force over 64 sequences
        self.assertAlmostEqual(float(hi), max(vals))

    def test_a_lone_rise_response_reaches_its_sum(self):
        lo, hi = chain_extremes((0.0, 0.0, np.array([1.0, 2.0]), np.array([-1.0, -2.0])))
        self.assertEqual((float(lo), float(hi)), (-2.0, 2.0))  # one edge at lag 1; two edges cancel


class PhaseOfABenchInstant(unittest.TestCase):
    def test_an_instant_6_25_ps_after_half_swing_is_phase_8(self):
        e = Echo(synth.figures())
        self.assertAlmostEqual(phase_of(e, 26.25), 8.0)        # onset 20, half swing 25 ps

    def test_after_half_is_its_inverse(self):
        e = Echo(synth.figures())
        for p in (0, 3.5, 15):
            self.assertAlmostEqual(phase_of(e, after_half_ps(e, p)), p)


if __name__ == "__main__":
    unittest.main()
