"""model.prbs: the PRBS7 and its five-bit template shares (equation 10)."""
import unittest

import numpy as np

from model.prbs import prbs7, template_index, template_bits, template_shares


class Prbs7(unittest.TestCase):
    def test_one_period_holds_64_ones(self):
        self.assertEqual(int(prbs7(127).sum()), 64)         # 2^6 ones in an m-sequence of degree 7

    def test_it_repeats_after_127_bits(self):
        b = prbs7(254)
        self.assertTrue(np.array_equal(b[:127], b[127:]))   # period 2^7 - 1

    def test_role_b_sends_it_inverted(self):
        self.assertTrue(np.array_equal(prbs7(20, invert=True), 1 - prbs7(20)))

    def test_a_zero_seed_is_refused(self):
        with self.assertRaises(ValueError):
            prbs7(10, seed=0)


class Templates(unittest.TestCase):
    def test_the_oldest_bit_is_the_most_significant(self):
        self.assertEqual(template_index([1, 0, 0, 0, 0], 4), 16)   # b[n-4] = 1
        self.assertEqual(template_index([0, 0, 0, 0, 1], 4), 1)    # b[n] = 1

    def test_template_bits_invert_template_index(self):
        for j in (0, 5, 19, 31):
            self.assertEqual(template_index(template_bits(j), 4), j)

    def test_prbs7_shares_are_four_in_127_except_all_zeros(self):
        s = template_shares(prbs7(127))
        self.assertAlmostEqual(s[0], 3 / 127)               # 00000: one zero run of 6 holds 2, of 7 none
        self.assertTrue(np.allclose(s[1:], 4 / 127))        # every other pattern 2^(7-5) times
        self.assertAlmostEqual(s.sum(), 1.0)


if __name__ == "__main__":
    unittest.main()
