"""model.fit: starting echo codes by least squares over the 16 phases."""
import unittest

import numpy as np

from model.fit import starting_codes, Basis
from model.echo import Echo, residual_at, TAPS_H, TAPS_G
from model.prbs import prbs7
from tests.model import synth


def line_of_swing(f, swing):
    """f with the line's own step swinging `swing` mV about 350 mV."""
    lo = 350.0 - swing / 2
    up = np.array(f["echo"]["line_rise_mv"])
    frac = (up - 175.0) / 350.0
    f["echo"]["line_rise_mv"] = list(lo + swing * frac)
    f["echo"]["line_fall_mv"] = list(lo + swing * (1 - frac))
    return f


class StartingCodes(unittest.TestCase):
    def test_a_line_that_the_reference_code_copies_needs_no_taps(self):
        codes, rms = starting_codes(synth.figures())
        self.assertEqual(codes["ec"], 32)                          # vref == line at ec_ref
        self.assertTrue(all(codes[t] == 0 for t in TAPS_H + TAPS_G))
        self.assertLess(rms, 1e-6)

    def test_a_line_ten_percent_larger_is_met_ten_codes_up(self):
        f = line_of_swing(synth.figures(), 385.0)                  # the table's swing at ec 42
        codes, rms = starting_codes(f)
        self.assertEqual(codes["ec"], 42)
        self.assertLess(rms, 1e-6)

    def test_the_basis_adds_up_to_the_superposition(self):
        e = Echo(synth.figures())
        b = Basis(e)
        c = synth.codes(ec=40, ee=3, h1=2, h3=-4, g2=5, g3=-1)
        direct = np.concatenate([residual_at(e, c, p, prbs7(127)) for p in range(16)])
        self.assertTrue(np.allclose(b.residual(c), direct))


if __name__ == "__main__":
    unittest.main()
