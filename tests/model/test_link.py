"""model.link: the EndModel the logic bench and the lane run against."""
import time
import unittest

import numpy as np

from model.link import EndModel
from model.echo import Echo, residual_at
from model.far import pulse, far_levels, sampling_instant_ps
from model.prbs import prbs7
from tests.model import synth

LO_HI = {"sa0": {"lo": 20.0, "mid": 0.0, "hi": -20.0}, "sa1": {"lo": -20.0, "mid": 0.0, "hi": 20.0}}


def words(seq, w):
    return [int(b) for b in seq[8 * w:8 * w + 8]]


class Decisions(unittest.TestCase):
    def test_far_idle_decides_by_the_offset_at_own_level(self):
        m = EndModel(synth.figures(), phase=8)
        q = m.word([0] * 8, None, synth.codes())
        self.assertEqual(q, [1, 0] * 4)                    # sa0 +6 mV, sa1 -5 mV at VDD/4

    def test_cal_shorts_the_inputs_whatever_the_far_end_sends(self):
        m = EndModel(synth.figures(), phase=8, offset_mv=LO_HI)
        q0 = m.word([0] * 8, [0, 1, 0, 1, 1, 0, 1, 0], synth.codes(cal=1))
        q1 = m.word([1] * 8, [0, 1, 0, 1, 1, 0, 1, 0], synth.codes(cal=1))
        self.assertEqual(q0, [1, 0] * 4)                   # lo: sa0 +20, sa1 -20 mV
        self.assertEqual(q1, [0, 1] * 4)                   # hi: sa0 -20, sa1 +20 mV

    def test_prbs_from_the_far_end_arrives_without_error(self):
        m = EndModel(synth.figures(), phase=5)
        own, far = prbs7(127 * 8), prbs7(127 * 8, invert=True)
        got = sum((m.word(words(own, w), words(far, w), synth.codes(ec=40)) for w in range(127)), [])
        self.assertEqual(got, list(far))                   # decision k is far bit k: +-80 mV

    def test_a_large_echo_scale_closes_the_eye(self):
        f = synth.figures()
        zero = {"sa0": {"lo": 0.0, "mid": 0.0, "hi": 0.0}, "sa1": {"lo": 0.0, "mid": 0.0, "hi": 0.0}}
        m = EndModel(f, phase=8, offset_mv=zero, echo_scale=10.0)
        # own held at 1 with ec 42: -17.5 mV x 10 against far ones of +80..120 mV
        q = m.word([1] * 8, [1] * 8, synth.codes(ec=42))
        self.assertEqual(q, [0] * 8)
        m1 = EndModel(f, phase=8, offset_mv=zero, echo_scale=1.0)
        self.assertEqual(m1.word([1] * 8, [1] * 8, synth.codes(ec=42)), [1] * 8)

    def test_own_idle_decides_at_mid_level(self):
        o = {"sa0": {"lo": -20.0, "mid": 20.0, "hi": -20.0}, "sa1": {"lo": 20.0, "mid": -20.0, "hi": 20.0}}
        m = EndModel(synth.figures(), phase=8, offset_mv=o)
        self.assertEqual(m.word([0] * 8, None, synth.codes(), own_idle=True), [1, 0] * 4)


class Superposition(unittest.TestCase):
    def test_word_by_word_echo_equals_the_periodic_superposition(self):
        f = synth.figures()
        c = synth.codes(ec=42, h1=3, h2=-2, g2=4)
        m = EndModel(f, phase=1)
        own = prbs7(127 * 8)
        r = []
        for w in range(40):
            m.word(words(own, w), None, c)
            r += list(m.last["r_own"])
        ref = residual_at(Echo(f), c, 1, prbs7(127))
        n = np.arange(160, 320)                        # after the history has filled
        self.assertTrue(np.allclose(np.array(r)[n], ref[n % 127]))

    def test_word_by_word_far_part_equals_the_periodic_superposition(self):
        f = synth.figures()
        m = EndModel(f, phase=1)
        far = prbs7(127 * 8)
        v = []
        for w in range(40):
            m.word([0] * 8, words(far, w), synth.codes())
            v += list(m.last["v_far"])
        ref = far_levels(pulse(f), sampling_instant_ps(f, 10), prbs7(127) - 0.5)
        n = np.arange(160, 320)
        self.assertTrue(np.allclose(np.array(v)[n], ref[n % 127]))


class Seeds(unittest.TestCase):
    def noisy(self, seed):
        zero = {"sa0": {"lo": 0.0, "mid": 0.0, "hi": 0.0}, "sa1": {"lo": 0.0, "mid": 0.0, "hi": 0.0}}
        m = EndModel(synth.figures(), phase=8, seed=seed, offset_mv=zero)
        return sum((m.word([0] * 8, None, synth.codes()) for _ in range(16)), [])

    def test_one_seed_gives_one_answer(self):
        self.assertEqual(self.noisy(3), self.noisy(3))      # zero offset: noise decides

    def test_another_seed_gives_another(self):
        self.assertNotEqual(self.noisy(3), self.noisy(4))   # 128 coin flips


class BadInput(unittest.TestCase):
    def test_seven_own_bits_are_refused(self):
        with self.assertRaises(ValueError):
            EndModel(synth.figures()).word([0] * 7, None, synth.codes())

    def test_codes_without_dly_are_refused(self):
        c = synth.codes()
        del c["dly"]
        with self.assertRaisesRegex(ValueError, "dly"):
            EndModel(synth.figures()).word([0] * 8, None, c)

    def test_a_phase_of_16_is_refused(self):
        with self.assertRaises(ValueError):
            EndModel(synth.figures(), phase=16)

    def test_a_bit_of_2_is_refused(self):
        with self.assertRaises(ValueError):
            EndModel(synth.figures()).word([0] * 7 + [2], None, synth.codes())


class Speed(unittest.TestCase):
    def test_a_word_takes_well_under_a_millisecond(self):
        m = EndModel(synth.figures(), phase=3)
        own, far = prbs7(127 * 8), prbs7(127 * 8, invert=True)
        c = synth.codes()
        t = time.perf_counter()
        for w in range(300):
            m.word(words(own, w % 127), words(far, w % 127), c)
        self.assertLess((time.perf_counter() - t) / 300, 1e-3)


if __name__ == "__main__":
    unittest.main()
