"""bench/trigger.py: the ideal trigger's closed form and its counted Monte Carlo."""
import importlib.util
import unittest
from pathlib import Path

import numpy as np

from model.ber import q
from model.prbs import prbs7

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("bench_model", ROOT / "bench/trigger.py")
bm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bm)


class ClosedForm(unittest.TestCase):
    def test_prbs7_edges_weigh_the_setup_of_the_new_bit_and_the_hold_of_the_old(self):
        s = 60.0
        # 32 rising and 32 falling transitions in 127 bits
        rise = q((160 + 22) / s) + q((320 + 56 - 160) / s)    # setup of a one, hold of a zero
        fall = q((160 + 12) / s) + q((320 + 31 - 160) / s)    # setup of a zero, hold of a one
        self.assertAlmostEqual(bm.closed_form(s, prbs7(127)), 32 / 127 * (rise + fall))

    def test_a_narrow_sigma_makes_no_errors(self):
        self.assertLess(bm.closed_form(5.0, prbs7(127)), 1e-100)


class MonteCarlo(unittest.TestCase):
    def test_it_counts_until_its_error_target(self):
        saved = (bm.MC_ERRORS, bm.BLOCK_PERIODS)
        bm.MC_ERRORS, bm.BLOCK_PERIODS = 200, 64
        try:
            e, n = bm.monte_carlo(70.0, prbs7(127), np.random.default_rng(1))
        finally:
            bm.MC_ERRORS, bm.BLOCK_PERIODS = saved
        self.assertGreaterEqual(e, 200)
        self.assertEqual(n % (127 * 64), 0)                    # whole blocks of whole periods
        self.assertAlmostEqual(e / n / bm.closed_form(70.0, prbs7(127)), 1.0, delta=0.3)


if __name__ == "__main__":
    unittest.main()
