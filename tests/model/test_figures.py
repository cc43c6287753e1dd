"""model.figures: reading and checking figures.json."""
import json
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model.figures import FiguresError, load_figures, check_figures, Wave
from tests.model import synth


class LoadFigures(unittest.TestCase):
    def write(self, figs):
        d = tempfile.mkdtemp(prefix="kd_model_test_")
        p = Path(d) / "figures.json"
        p.write_text(json.dumps(figs))
        return p

    def test_a_complete_file_loads(self):
        f = load_figures(self.write(synth.figures()))
        self.assertEqual(f["corner"]["name"], "tt")      # the synthetic corner

    def test_a_missing_file_is_refused(self):
        with self.assertRaises(FiguresError):
            load_figures("/nonexistent/figures.json")

    def test_a_file_that_is_not_json_is_refused(self):
        d = Path(tempfile.mkdtemp(prefix="kd_model_test_")) / "f.json"
        d.write_text("{not json")
        with self.assertRaisesRegex(FiguresError, "not JSON"):
            load_figures(d)


class CheckFigures(unittest.TestCase):
    def test_a_missing_section_is_named(self):
        f = synth.variant(synth.figures(), "echo", None)
        with self.assertRaisesRegex(FiguresError, "'echo'"):
            check_figures(f)

    def test_a_missing_key_is_named_with_its_path(self):
        f = synth.variant(synth.figures(), "slicer.setup_ps", None)
        with self.assertRaisesRegex(FiguresError, "slicer.setup_ps"):
            check_figures(f)

    def test_a_nan_in_a_wave_is_refused(self):
        f = synth.figures()
        f["pulse"]["v_mv"][100] = math.nan
        with self.assertRaisesRegex(FiguresError, "NaN"):
            check_figures(f)

    def test_a_table_of_the_wrong_length_is_refused(self):
        f = synth.variant(synth.figures(), "clock.dly_ps", [1.0] * 63)
        with self.assertRaisesRegex(FiguresError, "63 values, not 64"):
            check_figures(f)

    def test_a_vref_wave_off_the_line_grid_is_refused(self):
        f = synth.figures()
        f["echo"]["vref_rise_mv"]["3"] = f["echo"]["vref_rise_mv"]["3"][:-1]
        with self.assertRaisesRegex(FiguresError, "vref_rise_mv.3"):
            check_figures(f)

    def test_a_pulse_shorter_than_35_ui_is_refused(self):
        f = synth.figures()
        f["pulse"]["v_mv"] = f["pulse"]["v_mv"][:2000]       # 2000 ps < 35 UI
        with self.assertRaisesRegex(FiguresError, "fewer than"):
            check_figures(f)

    def test_a_trim_table_rising_with_the_code_is_refused(self):
        f = synth.figures()
        f["slicer"]["trim_mv"]["tl"]["lo"] = [float(c - 32) for c in range(64)]
        with self.assertRaisesRegex(FiguresError, "does not fall"):
            check_figures(f)
        g = synth.figures()
        g["slicer"]["trim_mv"]["th"]["mid"] = [float(c - 32) for c in range(64)]   # 63 mV at mid
        with self.assertRaisesRegex(FiguresError, "th.mid' rises"):
            check_figures(g)

    def test_a_trim_that_does_nothing_away_from_its_own_level_is_accepted(self):
        f = synth.figures()
        f["slicer"]["trim_mv"]["tl"]["hi"] = [0.0] * 64               # tl at 3 VDD/4, by design
        check_figures(f)

    def test_a_one_bin_rise_away_from_its_own_level_is_accepted(self):
        f = synth.figures()
        # slow_cold's tl at 3 VDD/4: -1.0 mV at code 0, +1.5 mV at 63, adjacent 2.5 mV bins
        f["slicer"]["trim_mv"]["tl"]["hi"] = list(np.interp(range(64), [0, 32, 63], [-1.0, 0.0, 1.5]))
        check_figures(f)

    def test_a_rise_of_more_than_a_bin_away_from_its_own_level_is_refused(self):
        f = synth.figures()
        f["slicer"]["trim_mv"]["tl"]["hi"] = list(np.interp(range(64), [0, 32, 63], [-1.25, 0.0, 1.5]))
        with self.assertRaisesRegex(FiguresError, "tl.hi' rises by 2.75 mV"):
            check_figures(f)

    def test_a_one_bin_rise_at_its_own_level_is_refused(self):
        f = synth.figures()
        f["slicer"]["trim_mv"]["tl"]["lo"] = list(np.interp(range(64), [0, 32, 63], [-1.0, 0.0, 1.5]))
        with self.assertRaisesRegex(FiguresError, "tl.lo' does not fall"):
            check_figures(f)

    def test_a_trim_flat_at_its_own_level_is_refused(self):
        f = synth.figures()
        f["slicer"]["trim_mv"]["th"]["hi"] = [0.0] * 64               # th calibrates at 3 VDD/4
        with self.assertRaisesRegex(FiguresError, "does not fall"):
            check_figures(f)

    def test_a_gzip_compressed_file_reads_as_the_plain_one(self):
        import gzip, json, tempfile
        from pathlib import Path
        f = synth.figures()
        d = Path(tempfile.mkdtemp(prefix="kd_model_test_"))
        (d / "f.json").write_text(json.dumps(f))
        (d / "f.json.gz").write_bytes(gzip.compress(json.dumps(f).encode()))
        self.assertEqual(load_figures(d / "f.json.gz"), load_figures(d / "f.json"))   # same dict

    def test_a_text_where_a_number_belongs_is_refused(self):
        f = synth.variant(synth.figures(), "supply.noise_mv_pp", "60")
        with self.assertRaisesRegex(FiguresError, "not a finite number"):
            check_figures(f)


class WaveAt(unittest.TestCase):
    def test_a_held_wave_keeps_its_end_values_outside(self):
        w = Wave(0.0, 1.0, [1.0, 2.0, 3.0])
        self.assertEqual(list(w.at([-5.0, 0.5, 9.0])), [1.0, 1.5, 3.0])   # held, midway, held

    def test_a_zeroed_wave_is_zero_outside(self):
        w = Wave(0.0, 1.0, [1.0, 2.0, 3.0], outside="zero")
        self.assertEqual(list(w.at([-5.0, 2.0, 9.0])), [0.0, 3.0, 0.0])   # before, last, after

    def test_the_grid_starts_at_t0_with_steps_of_dt(self):
        w = Wave(-10.0, 2.5, np.zeros(5))
        self.assertEqual(w.t_end, 0.0)                                    # -10 + 4 x 2.5


if __name__ == "__main__":
    unittest.main()
