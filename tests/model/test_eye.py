"""model.eye and model.margin: the worst eye, its error-rate estimate, the margins
and the lane's agreement figures."""
import math
import unittest

import numpy as np

from model.ber import q
from model.eye import Eye, open_run, pd_height_mv
from model.margin import margins, terms, bathtub_margin_ps, lane_eye, agreement
from model.prbs import prbs7
from tests.model import synth


def bisect_q(target):
    """x with q(x) = target."""
    lo, hi = 0.0, 40.0
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if q(mid) > target else (lo, mid)
    return lo


class WorstEye(unittest.TestCase):
    def test_height_is_the_main_cursor_less_the_post_cursor(self):
        e = Eye(synth.figures(), synth.codes(), 8)
        self.assertAlmostEqual(e.height_mv()[e.i0], 160.0)       # (100 - 20) - (-100 + 20)

    def test_the_worst_own_template_comes_off_both_sides(self):
        e = Eye(synth.figures(), synth.codes(ec=42), 8)
        self.assertAlmostEqual(e.height_mv()[e.i0], 160.0 - 35.0)   # own echo +-17.5 mV

    def test_width_spans_one_ui_between_ramp_centres(self):
        e = Eye(synth.figures(rect=True), synth.codes(), 8)
        w = e.width_ps(around=e.i0)
        self.assertGreaterEqual(w, 62.5 - 0.5)                   # crossings at 50 and 112.5 ps,
        self.assertLessEqual(w, 62.5)                            # on a 0.25 ps grid

    def test_edges_sit_where_the_ramps_cross(self):
        e = Eye(synth.figures(rect=True), synth.codes(dly=35), 8)   # t_s = 81.5 ps
        late, early = e.edges()
        self.assertAlmostEqual(np.nanmax(late), 50.0 - 81.5, delta=0.25)   # crossing at 50 ps
        self.assertAlmostEqual(np.nanmin(early), 50.0 - 81.5, delta=0.25)

    def test_peak_distortion_takes_every_cursor_and_every_own_sequence(self):
        h = pd_height_mv(synth.figures(), synth.codes(ec=42), 8)
        self.assertAlmostEqual(h, 200.0 - 40.0 - 35.0)          # main - post-cursor - own span

    def test_the_template_table_holds_32_rows_with_prbs7_shares(self):
        rows = Eye(synth.figures(), synth.codes(), 8).template_table()
        self.assertEqual(len(rows), 32)
        self.assertAlmostEqual(sum(r["far_share"] for r in rows), 1.0)
        self.assertAlmostEqual(rows[1]["far_level_mv"], 100.0 - 20.0)   # 00001: a one after a zero

    def test_the_open_run_is_the_one_holding_the_index(self):
        m = np.array([1, 1, 0, 1, 1, 1, 0], bool)
        self.assertEqual(open_run(m, 4), (3, 5))
        self.assertIsNone(open_run(m, 2))


class Margins(unittest.TestCase):
    def test_the_formulas_of_the_architecture(self):
        t = {"offset_mv": 2.0, "sigma_a_mv": 1.0, "sigma_t_ps": 1.0, "setup_ps": 2.0, "hold_ps": 3.0}
        vm, tm = margins(100.0, 40.0, t)
        self.assertAlmostEqual(vm, 100.0 - 2 * (2.0 + 7.03))      # 81.94 mV
        self.assertAlmostEqual(tm, 40.0 - 5.0 - 2 * 7.03)         # 20.94 ps

    def test_terms_take_the_trimmed_offset_of_given_trims(self):
        t = terms(synth.figures(), codes=synth.codes())           # trims at 32: sa0 |6| at lo
        self.assertEqual(t["offset_mv"], 6.0)
        self.assertEqual((t["setup_ps"], t["hold_ps"]), (2.5, 2.5))   # the 5 ps window, halved about its centre

    def test_the_bathtub_margin_at_1e_12(self):
        f = synth.figures(rect=True)
        e = Eye(f, synth.codes(dly=35), 8)                        # edges at -31 and +31.5 ps
        t = terms(f, offset_mv=0.0)
        m, ber0 = bathtub_margin_ps(e, t)
        # 64 of 127 bits begin with a transition: 0.504 q(x) = 1e-12 on each side
        xs = bisect_q(1e-12 * 127 / 64) * t["sigma_t_ps"]
        left = -31.0 + 2.0 + xs                                   # setup 2 ps
        right = -31.0 + 62.5 - 3.0 - xs                           # hold 3 ps
        self.assertAlmostEqual(m, 2 * min(right, -left), delta=0.5)
        self.assertLess(ber0, 1e-12)


class LaneAgreement(unittest.TestCase):
    def test_aligned_sequences_carry_the_own_echo_with_each_decision(self):
        f = synth.figures()
        own, far = prbs7(127), prbs7(127, invert=True)
        h, w, *_ = lane_eye(f, own, far, synth.codes(ec=42), 8)
        # far 1 meets own 0 (+17.5 mV) and far 0 own 1 (-17.5): 2 x (80 + 17.5)
        self.assertAlmostEqual(h, 195.0)

    def test_the_same_eye_on_both_sides_agrees_exactly(self):
        f = synth.figures()
        own, far = prbs7(127), prbs7(127, invert=True)
        h, w, *_ = lane_eye(f, own, far, synth.codes(), 8)
        a = agreement(f, own, far, synth.codes(), 8, 2.0, h, w)
        self.assertAlmostEqual(a["model_eye_err_pct"], 0.0)
        self.assertAlmostEqual(a["model_margin_err_pct"], 0.0)

    def test_a_lane_eye_ten_percent_lower_shows_ten_percent(self):
        f = synth.figures()
        own, far = prbs7(127), prbs7(127, invert=True)
        h, w, *_ = lane_eye(f, own, far, synth.codes(), 8)
        a = agreement(f, own, far, synth.codes(), 8, 2.0, h / 1.1, w)
        self.assertAlmostEqual(a["model_eye_err_pct"], 10.0)      # (h - h/1.1)/(h/1.1)

    def test_zero_thresholds_read_the_eye_as_before(self):
        f = synth.figures()
        own, far = prbs7(127), prbs7(127, invert=True)
        h, w, *_ = lane_eye(f, own, far, synth.codes(), 8)
        h0, w0, *_ = lane_eye(f, own, far, synth.codes(), 8, thr_mv=np.zeros(127))
        self.assertEqual((h, w), (h0, w0))

    def test_a_threshold_off_centre_narrows_the_width_not_the_height(self):
        f = synth.figures()
        own, far = prbs7(127), prbs7(127, invert=True)
        h, w, *_ = lane_eye(f, own, far, synth.codes(), 8)
        h1, w1, *_ = lane_eye(f, own, far, synth.codes(), 8, thr_mv=np.full(127, 40.0))
        self.assertEqual(h, h1)
        self.assertLess(w1, w)

    def test_one_threshold_a_decision(self):
        with self.assertRaises(ValueError):
            lane_eye(synth.figures(), prbs7(127), prbs7(127), synth.codes(), 8, thr_mv=np.zeros(126))

    def test_sequences_of_unequal_length_are_refused(self):
        with self.assertRaises(ValueError):
            lane_eye(synth.figures(), prbs7(127), prbs7(126), synth.codes(), 8)


if __name__ == "__main__":
    unittest.main()
