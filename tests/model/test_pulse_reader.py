"""bench/blocks/pulse.py: the pulse deck's reader."""
import importlib.util
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("pulse_reader", ROOT / "bench/blocks/pulse.py")
pulse = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pulse)


def write_deck_output(folder, t_stop_ps=2700.0):
    """pulse.txt as the deck writes it: lineP and lineN about 350 mV, a 200 mV
    difference for one UI with 25 ps ramps centred on 400 and 462.5 ps."""
    t = np.arange(0.0, t_stop_ps + 0.25, 0.5)
    shape = (np.clip((t - 387.5) / 25, 0, 1) - np.clip((t - 450.0) / 25, 0, 1))
    rows = ["time v(lineP) v(lineN)"]
    rows += [f"{x * 1e-12:.7e} {0.35 + 0.1 * s:.7e} {0.35 - 0.1 * s:.7e}" for x, s in zip(t, shape)]
    (Path(folder) / "pulse.txt").write_text("\n".join(rows) + "\n")


class Read(unittest.TestCase):
    def test_the_difference_of_the_copies_is_the_pulse(self):
        d = tempfile.mkdtemp(prefix="kd_model_test_")
        write_deck_output(d)
        out = pulse.read(d, {})
        self.assertAlmostEqual(out["peak_mv"], 200.0, places=3)     # 2 x 100 mV
        self.assertEqual(out["t0_ps"], -320.0)

    def test_arrival_is_the_half_swing_of_the_step(self):
        d = tempfile.mkdtemp(prefix="kd_model_test_")
        write_deck_output(d)
        self.assertAlmostEqual(pulse.read(d, {})["arrival_ps"], 0.0, places=2)   # ramp centre at launch

    def test_a_folder_without_the_wave_fails(self):
        with self.assertRaises(FileNotFoundError):
            pulse.read(tempfile.mkdtemp(prefix="kd_model_test_"), {})

    def test_a_transient_that_stopped_early_fails(self):
        d = tempfile.mkdtemp(prefix="kd_model_test_")
        write_deck_output(d, t_stop_ps=1500.0)
        with self.assertRaisesRegex(pulse.PulseError, "stopped"):
            pulse.read(d, {})

    def test_a_deck_peak_unlike_the_wave_fails(self):
        d = tempfile.mkdtemp(prefix="kd_model_test_")
        write_deck_output(d)
        with self.assertRaisesRegex(pulse.PulseError, "differ"):
            pulse.read(d, {"pulse_peak_mv": 100.0})


class Step(unittest.TestCase):
    def test_pulses_one_ui_apart_sum_to_a_step(self):
        v = np.zeros(1000)
        v[10:135] = 1.0                                   # one UI of 125 samples at 0.5 ps
        s = pulse.step_from_pulse(v, 0.5)
        self.assertTrue(np.allclose(s[10:], 1.0))         # every later instant covered once

    def test_the_half_swing_crossing_of_a_ramp(self):
        t = np.arange(0.0, 11.0)
        self.assertAlmostEqual(pulse.half_swing_crossing(t, np.minimum(t, 8.0)), 4.0)   # half of 8


if __name__ == "__main__":
    unittest.main()
