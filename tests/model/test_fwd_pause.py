"""bench/lane.py fwd_pause_figs: the forwarded clock's pause at the far end's clock receiver."""
import importlib.util
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
spec = importlib.util.spec_from_file_location("bench_lane", ROOT / "bench/lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

VDD = 0.7
TCK = 125e-12
WORD = 4 * TCK


def clock(n, held=(), runts=(), t0=100e-12, dt=0.25e-12):
    """A receiver's output: n periods of 8 GHz from t0 (a rise at t0 + k TCK, a fall half a
    period later), with the periods in held left out (the output low through them), and a
    20 ps pulse of the other level at each time in runts; 4 ps ramps."""
    t = np.arange(0.0, t0 + (n + 1) * TCK, dt)
    level = np.zeros_like(t)
    for k in range(n):
        if k not in held:
            level[(t >= t0 + k * TCK) & (t < t0 + (k + 0.5) * TCK)] = 1.0
    for tr in runts:
        sel = (t >= tr) & (t < tr + 20e-12)
        level[sel] = 1.0 - level[sel]
    ramp = int(4e-12 / dt) - 1     # odd: no sample lies on the half level
    return t, np.convolve(level, np.ones(ramp) / ramp, mode="same") * VDD


class Pause(unittest.TestCase):
    def test_eight_missing_cycles_are_two_words(self):
        t, v = clock(40, held=range(12, 20))
        f = lane.fwd_pause_figs(t, v, VDD, 0.0, 1.0e-9, 2.2e-9)
        self.assertEqual(f["fwd_pause_cycles"], 8)
        self.assertEqual(f["fwd_pause_off_word"], 0)
        self.assertEqual(f["fwd_odd_edges"], 0)

    def test_five_missing_cycles_leave_the_word_by_one(self):
        t, v = clock(40, held=range(12, 17))
        f = lane.fwd_pause_figs(t, v, VDD, 0.0, 1.0e-9, 1.9e-9)
        self.assertEqual(f["fwd_pause_cycles"], 5)
        self.assertEqual(f["fwd_pause_off_word"], 1)

    def test_restart_counts_to_the_first_rising_edge_in_words(self):
        # the pause held low: the last edge is the fall of period 11 (100 + 1437.5 ps), the
        # first rise after it period 20's (2600 ps)
        t, v = clock(40, held=range(12, 20))
        f = lane.fwd_pause_figs(t, v, VDD, 0.0, 1.0e-9, 2.1e-9)
        self.assertAlmostEqual(f["fwd_restart_words"], (2.6e-9 - 2.1e-9) / WORD, delta=0.01)
        self.assertAlmostEqual(f["fwd_stop_words"], (1.5375e-9 - 1.0e-9) / WORD, delta=0.01)
        self.assertEqual(f["fwd_pause_level"], 0)

    def test_a_pulse_inside_the_pause_is_two_odd_intervals(self):
        t, v = clock(40, held=range(12, 20), runts=[2.0e-9])
        f = lane.fwd_pause_figs(t, v, VDD, 0.0, 1.0e-9, 2.2e-9)
        self.assertEqual(f["fwd_odd_edges"], 2)

    def test_the_longer_of_two_pauses_is_taken_in_either_order(self):
        t, v = clock(60, held=list(range(10, 14)) + list(range(30, 38)))
        f = lane.fwd_pause_figs(t, v, VDD, 0.0, 3.0e-9, 4.4e-9)
        self.assertEqual(f["fwd_pause_cycles"], 8)
        self.assertEqual(f["fwd_odd_edges"], 1)
        t, v = clock(60, held=list(range(10, 18)) + list(range(30, 34)))
        f = lane.fwd_pause_figs(t, v, VDD, 0.0, 0.9e-9, 2.0e-9)
        self.assertEqual(f["fwd_pause_cycles"], 8)
        self.assertEqual(f["fwd_odd_edges"], 1)

    def test_the_input_is_read_inside_the_pause_on_the_side_of_the_output(self):
        t, v = clock(40, held=range(12, 20))
        inp = np.where((t > 2.0e-9) & (t < 2.01e-9), 0.012, -0.3)       # low output: its greatest
        inp = np.where((t > 1.6e-9) & (t < 1.61e-9), 0.050, inp)        # before the window: not read
        f = lane.fwd_pause_figs(t, v, VDD, 0.0, 1.0e-9, 2.2e-9, inp)
        self.assertAlmostEqual(f["fwd_pause_input_mv"], 12.0)
        self.assertAlmostEqual(lane.fwd_pause_figs(t, VDD - v, VDD, 0.0, 1.0e-9, 2.2e-9, -inp)
                               ["fwd_pause_input_mv"], -12.0)           # high output: its least

    def test_steps_out_of_order_fail(self):
        t, v = clock(40, held=range(12, 20))
        with self.assertRaises(lane.kd.SimError):
            lane.fwd_pause_figs(t, v, VDD, 0.0, 2.2e-9, 1.0e-9)

    def test_a_still_output_fails(self):
        t = np.arange(0.0, 5e-9, 1e-12)
        with self.assertRaises(lane.kd.SimError):
            lane.fwd_pause_figs(t, np.full_like(t, VDD), VDD, 0.0, 1e-9, 2e-9)


if __name__ == "__main__":
    unittest.main()
