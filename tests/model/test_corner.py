"""bench/kd.py corner(): the locked corners, and a crossed corner by hand only."""
import contextlib
import importlib.util
import io
import os
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("bench_kd", ROOT / "bench/kd.py")
kd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kd)

SLOW_COLD = "name=slow_cold,process=ss,vdd=0.665,temp=0,rscale=1.15,cscale=1.10"
CLEAN = {k: v for k, v in os.environ.items()
         if k not in kd.SIGNOFF_VARS + ("KD_CORNER", "KD_CROSS")}


def corner_with(**env):
    # kd says on stderr that it ignores KD_CROSS under signoff: kept out of the test's output
    with mock.patch.dict(os.environ, {**CLEAN, **env}, clear=True), \
            contextlib.redirect_stderr(io.StringIO()):
        return kd.corner()


class Corner(unittest.TestCase):
    def test_by_hand_with_nothing_set_it_is_tt(self):
        self.assertEqual(corner_with()["name"], "tt")

    def test_a_crossing_by_hand_carries_its_own_values(self):
        c = corner_with(KD_CROSS=SLOW_COLD)
        self.assertEqual((c["name"], c["process"], c["vdd"], c["temp"], c["rscale"], c["cscale"]),
                         ("slow_cold", "ss", 0.665, 0.0, 1.15, 1.10))

    def test_signoff_never_takes_a_crossing(self):
        # SIGNOFF_CORNER wins, whatever KD_CROSS says
        self.assertEqual(corner_with(SIGNOFF_CORNER="ff", KD_CROSS=SLOW_COLD)["name"], "ff")
        # any of signoff's variables is enough to leave KD_CROSS out
        self.assertEqual(corner_with(SIGNOFF_DIR="/x", KD_CROSS="nonsense")["name"], "tt")

    def test_a_malformed_crossing_fails_loudly(self):
        for bad in ("", "name=x", SLOW_COLD + ",vdd=0.7", SLOW_COLD.replace("0.665", "0.6"),
                    SLOW_COLD.replace("slow_cold", "ss"), SLOW_COLD.replace("=ss", "=sf"),
                    SLOW_COLD.replace("temp=0", "temp=cold")):
            with self.subTest(bad=bad), self.assertRaises(kd.CornerError):
                corner_with(KD_CROSS=bad)

    def test_two_corners_by_hand_fail(self):
        with self.assertRaises(kd.CornerError):
            corner_with(KD_CORNER="ss", KD_CROSS=SLOW_COLD)
