"""model.slicer: offsets, trims and the contract's offset calibration."""
import unittest

from model.slicer import Slicers, calibrate, sar, trimmed_offsets, worst_trimmed_offset_mv
from tests.model import synth


class NetOffset(unittest.TestCase):
    def test_trims_at_32_leave_the_untrimmed_offset(self):
        s = Slicers(synth.figures())
        self.assertEqual(s.net_offset_mv("sa0", "lo", 32, 32), 6.0)   # sa0's offset at VDD/4

    def test_a_higher_tl_code_moves_toward_more_ones(self):
        s = Slicers(synth.figures())
        # tl 36 at lo: threshold -4 mV (1 mV a code), th 32: 6 + 4 = 10
        self.assertEqual(s.net_offset_mv("sa0", "lo", 36, 32), 10.0)

    def test_th_acts_a_quarter_as_much_at_lo(self):
        s = Slicers(synth.figures())
        self.assertEqual(s.net_offset_mv("sa0", "lo", 32, 28), 5.0)   # -4 codes x -0.25 mV: 6 - 1

    def test_an_override_replaces_the_measured_offsets(self):
        o = {"sa0": {"lo": 90.0, "mid": 0.0, "hi": 0.0}, "sa1": {"lo": 0.0, "mid": 0.0, "hi": 0.0}}
        self.assertEqual(Slicers(synth.figures(), o).net_offset_mv("sa0", "lo", 32, 32), 90.0)


class Calibration(unittest.TestCase):
    def test_the_sar_finds_the_code_where_the_decision_flips(self):
        # decision 1 from code 21 up: the SAR ends on the last code still deciding 0
        self.assertEqual(sar(lambda code: int(code >= 21)), 20)

    def test_two_passes_bring_both_levels_within_a_code(self):
        s = Slicers(synth.figures())
        tl, th, fail = calibrate(s, "sa0")
        self.assertFalse(fail)
        self.assertLessEqual(abs(s.net_offset_mv("sa0", "lo", tl, th)), 1.0)   # 1 mV a code at lo
        self.assertLessEqual(abs(s.net_offset_mv("sa0", "hi", tl, th)), 1.0)   # and at hi

    def test_an_offset_beyond_the_trim_range_fails(self):
        o = {"sa0": {"lo": -80.0, "mid": 0.0, "hi": 0.0}, "sa1": {"lo": 0.0, "mid": 0.0, "hi": 0.0}}
        s = Slicers(synth.figures(), o)
        tl, th, fail = calibrate(s, "sa0")   # -80 mV needs 80 codes above 32 at 1 mV
        self.assertEqual(tl, 63)
        self.assertTrue(fail)

    def test_the_worst_trimmed_offset_takes_the_larger_in_either_order(self):
        s = Slicers(synth.figures())
        # sa0 untrimmed: |6| at lo, |-4| at hi; sa1 at tl 37, th 28: -1 at lo, 0.25 at hi
        a = {"sa0_tl": 32, "sa0_th": 32, "sa1_tl": 37, "sa1_th": 28}
        self.assertAlmostEqual(worst_trimmed_offset_mv(s, a), 6.0)
        # the other way round: sa0 at 37, 28 is 6 + 5 - 1 = 10 at lo; sa1 untrimmed |-5|, |3|
        b = {"sa0_tl": 37, "sa0_th": 28, "sa1_tl": 32, "sa1_th": 32}
        self.assertAlmostEqual(worst_trimmed_offset_mv(s, b), 10.0)
        self.assertAlmostEqual(trimmed_offsets(s, b)["sa1"]["lo"], 5.0)


if __name__ == "__main__":
    unittest.main()
