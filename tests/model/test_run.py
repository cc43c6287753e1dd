"""model.run and model.link.phase_ps: what the blocks and lane benches call."""
import io
import json
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np

from model import run
from model.link import phase_ps
from model.prbs import prbs7
from tests.model import synth


class Command(unittest.TestCase):
    def test_it_prints_the_row_figures_as_name_equals_number(self):
        p = Path(tempfile.mkdtemp(prefix="kd_model_test_")) / "figures.json"
        p.write_text(json.dumps(synth.figures()))
        buf = io.StringIO()
        with redirect_stdout(buf):
            rc = run.main(["--figures", str(p)])
        self.assertEqual(rc, 0)
        lines = dict(l.split(" = ") for l in buf.getvalue().splitlines() if " = " in l and l[0] != "#")
        self.assertEqual(int(lines["model_dly_code"]), 36)          # 82.1 ps, 0.15 from the centre 82.25 (37: 0.45)
        self.assertEqual(int(lines["model_ec"]), 32)                # vref copies the line
        self.assertIn("model_tmargin_ui", lines)
        self.assertIn("estimate", buf.getvalue())                   # every BER says it is one

    def test_a_file_missing_a_section_fails_with_its_name(self):
        p = Path(tempfile.mkdtemp(prefix="kd_model_test_")) / "figures.json"
        p.write_text(json.dumps(synth.variant(synth.figures(), "slicer", None)))
        err = io.StringIO()
        from contextlib import redirect_stderr
        with redirect_stderr(err):
            self.assertEqual(run.main(["--figures", str(p)]), 2)
        self.assertIn("slicer", err.getvalue())


class LaneModel(unittest.TestCase):
    def test_the_bench_convention_of_own_bits_is_moved_before_the_half_swing(self):
        m = run.Model(synth.figures())
        own = prbs7(127)
        # phase 1: 23.9 ps, before the half swing at 25 ps: the bench still sees the bit before
        self.assertTrue(np.array_equal(m.own_at_decisions(1, own), np.roll(own, -1)))
        self.assertTrue(np.array_equal(m.own_at_decisions(8, own), own))   # 51 ps: after it

    def test_phase_ps_is_the_instant_after_the_half_swing(self):
        self.assertAlmostEqual(phase_ps(8, synth.figures()), 26.25)   # 20 + 31.25 - 25


if __name__ == "__main__":
    unittest.main()
