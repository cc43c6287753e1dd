"""model.noise and model.echo: the rails' common mode against the package plane
(the design review R-15), at the slicer input by the supply deck's share."""
import math
import unittest

from model.echo import Echo, residual_mv
from model.figures import FiguresError, check_figures
from model.noise import rail_cm_peak_mv, rail_cm_rms_mv, sigma_a_mv
from tests.model import synth


def with_cm(pp, rms, share=0.5):
    f = synth.variant(synth.figures(), "supply.cm_mv_pp", pp)
    f = synth.variant(f, "supply.cm_mv_rms", rms)
    return synth.variant(f, "supply.cm_share_input", share)


class RailCommonMode(unittest.TestCase):
    def test_its_peak_is_the_share_of_half_the_peak_to_peak(self):
        self.assertAlmostEqual(rail_cm_peak_mv(with_cm(8.0, 1.5)), 2.0)     # 0.5 x 8/2

    def test_its_rms_is_the_share_of_the_rms(self):
        self.assertAlmostEqual(rail_cm_rms_mv(with_cm(8.0, 2.0)), 1.0)      # 0.5 x 2

    def test_sigma_a_adds_it_to_the_slicer_and_supply_noise(self):
        # slicer 1 mV, a quarter of the 2 mV rms supply 0.5 mV, the common mode 0.5 x 2 = 1 mV
        self.assertAlmostEqual(sigma_a_mv(with_cm(8.0, 2.0)), math.sqrt(1.0 + 0.25 + 1.0))

    def test_the_residual_peak_grows_by_it_at_the_worse_sign(self):
        # ec = 42, h1 = +2 leave 19.5 mV at either sign (tests/model/test_echo.py); + 0.5 x 8/2
        out = residual_mv(Echo(with_cm(8.0, 1.5)), synth.codes(ec=42, h1=2), 8)
        self.assertAlmostEqual(out["peak_mv"], 21.5)

    def test_its_part_takes_the_sign_of_the_own_parts(self):
        out = residual_mv(Echo(with_cm(8.0, 1.5)), synth.codes(ec=40, h1=2, g2=1), 3)
        own = sum(out[k] for k in ("line_mv", "h1_mv", "h2_mv", "h3_mv", "h4_mv",
                                   "g2_mv", "g3_mv", "rest_mv"))
        self.assertAlmostEqual(out["rail_cm_mv"], math.copysign(2.0, own))  # 0.5 x 8/2
        self.assertAlmostEqual(abs(own + out["rail_cm_mv"]), out["peak_mv"])

    def test_none_adds_nothing(self):
        # the synthetic figures' common mode is 0 mV
        out = residual_mv(Echo(synth.figures()), synth.codes(ec=42, h1=2), 8)
        self.assertAlmostEqual(out["peak_mv"], 19.5)
        self.assertEqual(out["rail_cm_mv"], 0.0)

    def test_figures_without_it_are_refused(self):
        for key in ("cm_mv_pp", "cm_mv_rms", "cm_share_input"):
            with self.assertRaises(FiguresError):
                check_figures(synth.variant(synth.figures(), f"supply.{key}", None))

    def test_a_negative_share_is_refused(self):
        with self.assertRaises(FiguresError):
            check_figures(with_cm(8.0, 1.5, share=-0.5))


if __name__ == "__main__":
    unittest.main()
