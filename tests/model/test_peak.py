"""model.peak: the codes of least peak residual echo at one phase."""
import unittest

import numpy as np

from model.echo import Echo, residual_mv
from model.peak import best_peak, minimax, peak
from tests.model import synth
from tests.model.test_fit import line_of_swing
from tests.model.test_rail_cm import with_cm


class Peak(unittest.TestCase):
    def test_the_peak_is_the_largest_magnitude_of_the_sum(self):
        line = np.array([1.0, -3.0, 2.0])
        parts = [np.array([[0.0, 0.0, 0.0], [1.0, 1.0, 1.0]])]
        self.assertEqual(peak(line, parts, [1]), 3.0)              # |2|, |-2|, |3|


class Minimax(unittest.TestCase):
    def test_a_code_that_cancels_the_line_is_found(self):
        line = np.array([2.0, -2.0, 2.0, -2.0])
        parts = [np.array([k * np.array([1.0, -1.0, 1.0, -1.0]) for k in range(-3, 4)])]
        idx, pk = minimax(line, parts, [3])                      # row 3 is k = 0
        self.assertEqual(idx, [1])                               # k = -2 cancels +-2
        self.assertEqual(pk, 0.0)

    def test_least_squares_and_the_peak_disagree(self):
        line = np.array([3.0, -1.0, -1.0, -1.0])
        parts = [np.array([v * np.ones(4) for v in (-2.0, -1.0, 0.0, 1.0, 2.0)])]
        sums = [float(np.sum((line + p) ** 2)) for p in parts[0]]
        self.assertEqual(int(np.argmin(sums)), 2)                # least squares: v = 0 (mean 0), peak 3
        idx, pk = minimax(line, parts, [2])
        self.assertEqual(idx, [1])                               # the peak: v = -1 leaves 2, -2, -2, -2
        self.assertEqual(pk, 2.0)

    def test_two_codes_that_only_help_together_are_moved_together(self):
        line = np.array([1.0, 1.0])                              # peak 1 at rows 0, 0
        a = np.array([[0.0, 0.0], [2.0, -2.0]])                  # alone: 3, -1
        b = np.array([[0.0, 0.0], [-3.0, 1.0]])                  # alone: -2, 2
        idx, pk = minimax(line, [a, b], [0, 0])
        self.assertEqual(idx, [1, 1])                            # together: 1 + 2 - 3, 1 - 2 + 1
        self.assertEqual(pk, 0.0)


class BestPeak(unittest.TestCase):
    def test_a_line_that_the_reference_code_copies_needs_no_taps(self):
        codes, pk = best_peak(synth.figures(), 8)
        self.assertEqual(codes["ec"], 32)                        # vref == line at ec_ref
        self.assertLess(pk, 1e-9)

    def test_a_line_ten_percent_larger_is_met_ten_codes_up(self):
        codes, pk = best_peak(line_of_swing(synth.figures(), 385.0), 8)
        self.assertEqual(codes["ec"], 42)                        # the table's swing at ec 42
        self.assertLess(pk, 1e-6)

    def test_its_peak_is_the_models_residual_at_its_codes(self):
        f = line_of_swing(synth.figures(), 383.0)                # between ec 41 (381.5) and 42 (385)
        codes, pk = best_peak(f, 5)
        full = dict(synth.codes(), **codes)
        self.assertAlmostEqual(pk, residual_mv(Echo(f), full, 5)["peak_mv"], places=9)
        self.assertAlmostEqual(pk, 0.75)                         # ec 41: ones 190.75 short of 191.5

    def test_its_peak_carries_the_rails_common_mode_as_the_residual_does(self):
        f = line_of_swing(with_cm(8.0, 1.5), 383.0)              # 0.5 x 8/2 = 2 mV at the input
        codes, pk = best_peak(f, 5)
        full = dict(synth.codes(), **codes)
        self.assertAlmostEqual(pk, residual_mv(Echo(f), full, 5)["peak_mv"], places=9)
        self.assertAlmostEqual(pk, 2.75)                         # 0.75 left by ec 41, and 2 no code moves


if __name__ == "__main__":
    unittest.main()
