"""model.far and model.clock: the far data at the sampling instant, the delay code."""
import unittest

import numpy as np

from model.far import (aperture_centre_ps, pulse, sampling_instant_ps, cursors, far_levels, onset_ps,
                       peak_ps, clock_instant_ps, far_eye_centre_ps)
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

    def test_the_peak_is_the_largest_sample(self):
        self.assertEqual(peak_ps(pulse(self.f)), 60.0)           # the plateau's first sample

    def test_a_code_outside_0_to_63_is_refused(self):
        with self.assertRaises(FiguresError):
            clock_instant_ps(self.f, 64)


def late_peak_figures(clock_instant):
    """A pulse like the lane's: 1 % onset at 48 ps, peak 250 mV at 110 ps (62 ps
    after the onset), back to 0 at 172 ps; the clock instant at code 10 set."""
    f = synth.figures()
    t = -400.0 + np.arange(0, 2701)
    v = 250 * (synth.ramp(t, 48, 110) - synth.ramp(t, 110, 172))
    f = synth.variant(f, "pulse.v_mv", [float(x) for x in v])
    return synth.variant(f, "clock.arrival_clock_ps", clock_instant - 66.5)   # 60 + 6 + 0.5 at code 10


class FarBitBooking(unittest.TestCase):
    """The centred instant lies near the pulse's peak, about a UI after its
    onset: it must be booked to the bit whose peak it is at, on either side of
    onset + UI (the failure note 'Model: the centred sampling instant booked
    to the next far bit')."""

    def test_an_instant_just_past_onset_plus_a_ui_stays_at_the_peak(self):
        f = late_peak_figures(111.0)                   # 48 + 62.5 = 110.5 < 111: the old edge
        self.assertAlmostEqual(sampling_instant_ps(f, 10), 111.0)
        j, c = cursors(pulse(f), sampling_instant_ps(f, 10), -1)
        self.assertEqual(int(j[np.argmax(c)]), 0)      # the main cursor is the largest
        self.assertGreater(c[j == 0][0], 240.0)         # 250 (1 - 1/62), not the next bit's 2 mV

    def test_an_instant_just_before_onset_plus_a_ui_is_not_moved(self):
        f = late_peak_figures(109.0)
        self.assertAlmostEqual(sampling_instant_ps(f, 10), 109.0)

    def test_the_window_is_half_a_ui_either_side_of_the_peak(self):
        for t, want in ((78.75, 78.75), (141.0, 141.0), (141.25, 78.75), (78.5, 141.0),
                        (111.0 + 3 * 62.5, 111.0), (111.0 - 2 * 62.5, 111.0)):
            with self.subTest(clock=t):
                self.assertAlmostEqual(sampling_instant_ps(late_peak_figures(t), 10), want)


    def test_at_tt_the_coded_instant_is_where_the_onset_booked_it(self):
        from pathlib import Path
        from model.figures import load_figures, UI_PS
        f = load_figures(Path(__file__).resolve().parents[2] / "tests/cases/model/figures_tt.json.gz")
        dly = delay_code(f)[0]
        t_s, t_on = sampling_instant_ps(f, dly), onset_ps(pulse(f))
        t = clock_instant_ps(f, dly)
        self.assertAlmostEqual(t_s, t - UI_PS * np.floor((t - t_on) / UI_PS))   # the onset's booking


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


class FarEyeCentre(unittest.TestCase):
    """The delay code centres the far eye of the pulse over PRBS7 (the failure
    note 'Lane: the coded sampling instant early at ss and late at ff')."""

    def test_the_centre_is_the_middle_of_the_open_span(self):
        self.assertAlmostEqual(far_eye_centre_ps(synth.figures()), 82.25)   # open 52 .. 112.5 ps

    def test_the_centre_does_not_move_with_the_swing(self):
        # a larger swing (a termination further from 50 ohm) moves a fixed-level crossing,
        # not the eye's centre
        f = synth.figures()
        g = synth.variant(f, "pulse.v_mv", [1.15 * x for x in f["pulse"]["v_mv"]])
        self.assertAlmostEqual(far_eye_centre_ps(g), 82.25)

    def test_the_centre_follows_the_pulse(self):
        f = synth.figures()
        g = synth.variant(f, "pulse.t0_ps", f["pulse"]["t0_ps"] + 5.0)
        self.assertAlmostEqual(far_eye_centre_ps(g), 87.25)

    def test_a_pulse_with_no_open_eye_has_no_centre(self):
        # a pulse three UI long: a 1 after two 0s lies 100 mV below the threshold
        f = synth.figures()
        t = f["pulse"]["t0_ps"] + np.arange(len(f["pulse"]["v_mv"]))
        v = 200 * (synth.ramp(t, 40, 60) - synth.ramp(t, 227.5, 247.5))
        with self.assertRaises(FiguresError):
            far_eye_centre_ps(synth.variant(f, "pulse.v_mv", [float(x) for x in v]))


class DelayCode(unittest.TestCase):
    def test_the_code_puts_the_edge_at_the_far_eye_centre(self):
        code, err = delay_code(synth.figures())
        # the far eye's centre 82.25 ps; with the 0.5 ps aperture code 36 samples at
        # 82.1 ps (0.15 off), code 37 at 82.7 ps (0.45 off): 36 is nearer the centre,
        # and 35, its neighbour, is not taken for being nearer mid code
        self.assertEqual(code, 36)
        self.assertAlmostEqual(err, 0.15)

    def test_of_two_codes_a_ui_apart_the_one_nearer_mid_code_is_taken(self):
        # a 75.6 ps line (1.2 ps steps) from 75.75 ps: code 5 samples at the centre
        # 82.25 ps, code 57 0.1 ps before the next one (144.75 ps); both within half
        # a step of the best, and 57 is nearer mid code
        f = synth.variant(synth.figures(), "clock.dly_ps", [60.0 + 1.2 * k for k in range(64)])
        f = synth.variant(f, "clock.arrival_clock_ps", 15.75)
        code, err = delay_code(f)
        self.assertEqual(code, 57)
        self.assertAlmostEqual(err, 0.1)

    def test_a_code_within_half_the_largest_step_is_not_taken_for_being_mid_code(self):
        # the synthetic line with one 2.75 ps step at its top (as at ss): half of it
        # admits codes 34 (1.35 ps early) to 37 (0.45 late) against the best, 36
        # (0.15 early); only 36 is nearest the centre in its neighbourhood
        d = [60.0 + 0.6 * k for k in range(63)]
        f = synth.variant(synth.figures(), "clock.dly_ps", d + [d[-1] + 2.75])
        code, err = delay_code(f)
        self.assertEqual(code, 36)
        self.assertAlmostEqual(err, 0.15)

    def test_the_error_wraps_around_one_ui(self):
        f = synth.figures()
        g = synth.variant(f, "clock.arrival_clock_ps", 62.5)    # the clock one UI later
        self.assertTrue(np.allclose(code_errors_ps(g), code_errors_ps(f)))   # same distances mod UI


if __name__ == "__main__":
    unittest.main()
