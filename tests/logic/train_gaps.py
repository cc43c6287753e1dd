"""The echo search's gap at every phase, by hand: the lane's training (train.py, both ends of the
real RTL on the model of one figures.json) at each of the 16 phases, and at each phase end A's
peak residual on the model against the model's own least peak there (model.peak, R-16).

    python3 tests/logic/train_gaps.py --figures F --work DIR [--jobs N] [--phases 0 1 ...]

Prints one line a phase and 'name = number' lines: echo_gap_worst_mv, echo_gap_mean_mv, and the
gap at the phase where the RTL's codes leave the most (echo_gap_mv, as the lane prints it).
A training that fails or writes no codes is a failure, never a skipped phase.
"""

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench" / "blocks"))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--figures", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("KD_WORKERS", "2")))
    ap.add_argument("--phases", type=int, nargs="*", default=list(range(16)))
    a = ap.parse_args()
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    from model.link import load_figures
    from model.run import Model
    from slicer import LANE_SEED
    work = Path(a.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures = str(Path(a.figures).resolve())

    def train(p):
        out = work / f"train_p{p}.json"
        cmd = [sys.executable, str(HERE / "train.py"), "--figures", figures, "--phase", str(p),
               "--seed", str(LANE_SEED), "--out", str(out), "--work", str(work / f"p{p}")]
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        (work / f"train_p{p}.log").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
        if r.returncode != 0 or not out.exists():
            raise SystemExit(f"training at phase {p} failed (rc {r.returncode}); see {work}/train_p{p}.log")
        return json.loads(out.read_text())

    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        trained = dict(zip(a.phases, ex.map(train, a.phases)))
    mdl = Model(load_figures(figures))
    gaps = {}
    res = {}
    for p in a.phases:
        codes = trained[p]["a"]["codes"]
        res[p] = mdl.residual_mv(codes, p)
        best_codes, best = mdl.best_peak(p)
        gaps[p] = res[p] - best
        print(f"phase {p}: RTL {res[p]:.2f} mV, best {best:.2f} mV, gap {gaps[p]:.2f} mV "
              f"(mode {trained[p]['a']['mode']}; RTL " + ", ".join(f"{k} {codes[k]}" for k in
              ("ec", "ee", "h1", "h2", "h3", "h4", "g2", "g3")) + "; best " +
              ", ".join(f"{k} {v}" for k, v in best_codes.items()) + ")")
    worst = max(a.phases, key=lambda p: res[p])
    print(f"echo_gap_worst_mv = {max(gaps.values()):.3f}")
    print(f"echo_gap_mean_mv = {sum(gaps.values()) / len(gaps):.3f}")
    print(f"train_worst_phase = {worst}")
    print(f"echo_gap_mv = {gaps[worst]:.3f}")
    (work / "gaps.json").write_text(json.dumps({"gaps": gaps, "residual": res}, indent=1))


if __name__ == "__main__":
    main()
