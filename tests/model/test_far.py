"""model.far and model.clock: the far data at the sampling instant, the delay code."""
import unittest

import numpy as np

from model.far import aperture_centre_ps, pulse, sampling_instant_ps, cursors, far_levels, onset_ps, clock_instant_ps
from model.clock import delay_code, code_errors_ps
from model.figures import FiguresError
from tests.model import synth


class SamplingInstant(unittest.TestCase):
    def setUp(self):
        self.f = synth.figures()

    def test_the_clock_instant_is_the_arrival_plus_the_code_delay(self):
        self.assertAlmostEqual(clock_instant_ps(self.f, 10), 66.5)   # 0 + 60 + 0.6 x 10, + 0.5 aperture

    def test_the_slicer_samples_in_the_middle_of_its_window(self):
        self.assertAlmostEqual(aperture_centre_ps(self.f), 0.5)      # window -2 .. +3 ps about the edge

    def test_the_pulse_begins_where_it_passes_one_percent(self):
        self.assertEqual(onset_ps(pulse(self.f)), 40.0)          # ramp from 40 ps, one sample back

    def test_a_late_instant_moves_back_by_whole_ui(self):
        f = synth.variant(self.f, "clock.arrival_clock_ps", 100.0)
        self.assertAlmostEqual(sampling_instant_ps(f, 10), 166.5 - 125.0)  # 166.5 ps is just past 40 + 2 UI

    def test_a_code_outside_0_to_63_is_refused(self):
        with self.assertRaises(FiguresError):
            clock_instant_ps(self.f, 64)


class Cursors(unittest.TestCase):
    def test_a_plateau_instant_reads_the_main_and_first_post_cursor(self):
        j, c = cursors(pulse(synth.figures()), 66.0, -1)
        self.assertEqual(list(c[:4]), [0.0, 200.0, 40.0, 0.0])  # precursor, main, post-cursor, none

    def test_far_levels_superpose_half_a_bit_each(self):
        v = far_levels(pulse(synth.figures()), 66.0, [0.5, 0.5, -0.5, -0.5])
        # bit 0 follows bit 3 (-1/2) in the period: 100 - 20; then 100 + 20; -100 + 20; -100 - 20
        self.assertTrue(np.allclose(v, [80.0, 120.0, -80.0, -120.0]))

    def test_a_far_end_at_idle_gives_zero(self):
        v = far_levels(pulse(synth.figures()), 66.0, np.zeros(10))
        self.assertTrue(np.all(v == 0.0))                       # a = 0: mid-level, threshold


class DelayCode(unittest.TestCase):
    def test_the_code_puts_the_edge_half_a_ui_after_the_data_transition(self):
        code, err = delay_code(synth.figures())
        # data at 50 ps: centre 81.25 ps; with the 0.5 ps aperture code 34 samples at
        # 80.9 ps (0.35 off), code 35 at 81.5 ps (0.25 off), both within half a 0.6 ps
        # step of the best: the one nearer mid code is taken
        self.assertEqual(code, 34)
        self.assertAlmostEqual(err, 0.35)

    def test_the_error_wraps_around_one_ui(self):
        f = synth.figures()
        g = synth.variant(f, "clock.arrival_clock_ps", 62.5)    # the clock one UI later
        self.assertTrue(np.allclose(code_errors_ps(g), code_errors_ps(f)))   # same distances mod UI


if __name__ == "__main__":
    unittest.main()
