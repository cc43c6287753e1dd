"""model.ber and model.noise: the reference's equations 1 to 14 and the sigmas."""
import math
import unittest

import numpy as np

from model.ber import (q, sigma_rms, sigma_total, ber_amplitude, ber_timing_window,
                       ber_timing, ber_total)
from model.noise import sigma_a_mv, sigma_t_ps, supply_rms_mv, describe
from tests.model import synth


class GaussianTail(unittest.TestCase):
    def test_half_the_density_lies_above_the_mean(self):
        self.assertEqual(q(0.0), 0.5)

    def test_7_03_sigma_is_1e_12(self):
        self.assertAlmostEqual(q(7.03) / 1e-12, 1.03, places=2)   # the margin formula's 7.03

    def test_one_sigma_leaves_15_9_percent(self):
        self.assertAlmostEqual(q(1.0), 0.158655, places=5)


class Sigmas(unittest.TestCase):
    def test_rms_about_a_known_mean(self):
        self.assertEqual(sigma_rms([1.0, -1.0, 3.0, -3.0], 0.0), math.sqrt(5.0))   # equation 1

    def test_data_and_clock_add_in_quadrature(self):
        self.assertEqual(sigma_total(3.0, 4.0), 5.0)                               # equation 8

    def test_sigma_a_adds_a_quarter_of_the_supply_to_the_slicer_noise(self):
        # 12 mV p-p is 2 mV rms, a quarter of it 0.5 mV, with 1 mV of slicer noise
        self.assertAlmostEqual(sigma_a_mv(synth.figures()), math.sqrt(1.0 + 0.25))

    def test_sigma_t_adds_both_edges_jitter_and_the_supply_jitter(self):
        # 0.8 ps on data and clock, 0.5 ps/mV x 2 mV rms = 1 ps
        self.assertAlmostEqual(sigma_t_ps(synth.figures()), math.sqrt(0.64 + 0.64 + 1.0))

    def test_a_stated_supply_rms_is_used_as_given(self):
        f = synth.figures()
        f["supply"]["noise_mv_rms"] = 3.0
        self.assertEqual(supply_rms_mv(f), 3.0)

    def test_every_estimate_names_its_noise(self):
        self.assertIn("0.8 ps rms per edge", describe(synth.figures()))


class AmplitudeBer(unittest.TestCase):
    def test_a_one_one_sigma_above_threshold_errs_15_9_percent_of_its_share(self):
        self.assertAlmostEqual(ber_amplitude([11.0], [1], [0.5], 10.0, 1.0), 0.5 * q(1.0))

    def test_a_zero_errs_above_the_threshold_not_below(self):
        hi = ber_amplitude([-8.0], [0], [1.0], -10.0, 1.0)    # zero 2 sigma above: past it
        lo = ber_amplitude([-12.0], [0], [1.0], -10.0, 1.0)   # zero 2 sigma below: safe side
        self.assertAlmostEqual(hi, q(-2.0))
        self.assertAlmostEqual(lo, q(2.0))

    def test_a_zero_sigma_is_refused(self):
        with self.assertRaises(ValueError):
            ber_amplitude([1.0], [1], [1.0], 0.0, 0.0)


class TimingBer(unittest.TestCase):
    def test_a_centred_clock_errs_equally_on_both_sides(self):
        b = ber_timing_window(160.0, 55.0, 0.0, 0.0, 320.0)
        self.assertAlmostEqual(b, 2 * q(160.0 / 55.0))                  # equation 9

    def test_setup_narrows_the_window_on_the_early_side_only(self):
        b = ber_timing_window(160.0, 50.0, 60.0, 0.0, 320.0)
        self.assertAlmostEqual(b, q(100.0 / 50.0) + q(160.0 / 50.0))   # 2 sigma early, 3.2 late

    def test_a_template_without_a_transition_cannot_err_in_time(self):
        b = ber_timing([np.nan], [np.nan], [1.0], 0.0, 1.0, 0.0, 0.0, 62.5)
        self.assertEqual(b, 0.0)

    def test_each_template_moves_the_window_with_its_edge(self):
        # one template, share 1/2, its edge 10 ps late: setup tail at (30 - 10 - 5)/5 = 3,
        # hold tail of the bit before at (10 + 62.5 - 5 - 30)/5 = 7.5
        b = ber_timing([10.0], [10.0], [0.5], 30.0, 5.0, 5.0, 5.0, 62.5)
        self.assertAlmostEqual(b, 0.5 * (q(3.0) + q(7.5)))

    def test_the_total_is_the_sum(self):
        self.assertEqual(ber_total(0.25, 0.5), 0.75)                 # equation 14


if __name__ == "__main__":
    unittest.main()
