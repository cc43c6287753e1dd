#!/usr/bin/env python3
"""Writes tests/cases/model/figures_tt.json.gz, the block figures at tt on which
the logic bench runs (the logic gets no corner: its bench runs on this file).

It runs the blocks bench's decks at tt (bench/lane.py, run_blocks: every block
deck on transistors, their figures.json), and adds two keys: "generator"
(this script, the commit and the date) and "model" (the model's starting codes
on these figures, model.run.start_codes, and its offset trims for the lane's
seed, model.slicer.calibrate), which the RTL's reset values follow
(rtl/kd_regs.sv).

    python3 tests/cases/model/write_figures.py [--work DIR]
"""
import argparse
import datetime
import gzip
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default=None)
    a = ap.parse_args()
    os.environ["KD_CORNER"] = "tt"
    import kd
    import lane
    from model.run import start_codes
    from model.slicer import Slicers, calibrate
    work = Path(a.work or tempfile.mkdtemp(prefix="kd_figures_tt_")).resolve()
    _, fj = lane.run_blocks(kd.corner(), work)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    codes = start_codes(fj)
    sl = Slicers(fj)
    for sa in ("sa0", "sa1"):
        codes[f"{sa}_tl"], codes[f"{sa}_th"], _ = calibrate(sl, sa)
    out = {"generator": f"tests/cases/model/write_figures.py (the blocks bench's decks at tt, "
                        f"commit {commit}, {datetime.date.today().isoformat()}); do not edit",
           **fj, "model": {"codes": codes}}
    # compact and gzip-compressed (about 150 kB against 1.9 MB of indented JSON)
    dst = ROOT / "tests/cases/model/figures_tt.json.gz"
    dst.write_bytes(gzip.compress(json.dumps(out, separators=(",", ":")).encode(), 9, mtime=0))
    print(f"wrote {dst.relative_to(ROOT)} from {work}")
    print("model codes: " + json.dumps(codes))


if __name__ == "__main__":
    main()
