"""Lane training entry: the two-end bring-up of the real RTL (Icarus, through the logic bench's
cocotb harness) on the model made from one figures.json at both ends.

    python3 tests/logic/train.py --figures F --phase P --seed S --out codes.json [--work DIR]
                                 [--trace trace.json]

Writes both ends' final codes (the contract's code names), modes and status as JSON (the lane
reads end A's codes) and prints them. --trace writes end A's codes every 100 ns of the bring-up
(bench/training_plot.py draws them); the lane's training never asks for it.
"""

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

CASE = """# Lane training: both ends on one set of figures, reset together.
name = "train"
kind = "lane"

[setup]
seed = {seed}
phase = {phase}
reset_a_ns = 200
reset_b_ns = 200

[setup.clocks]
ph_clk_a = 0
ph_clk_b = 310
ph_tx_a = 60
ph_tx_b = 185
wire_ab = 137
wire_ba = 151

[expect]
data = false
agree = true
"""


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--figures", required=True)
    ap.add_argument("--phase", type=int, required=True)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--out", required=True)
    ap.add_argument("--work", default=None)
    ap.add_argument("--trace", default=None)
    a = ap.parse_args()
    if a.trace:
        os.environ["KD_TRACE"] = str(Path(a.trace).resolve())
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    import kd_common as kc
    import run_case
    from model.link import load_figures

    work = Path(a.work or tempfile.mkdtemp(prefix="kd_train_")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures = str(Path(a.figures).resolve())
    codes = kc.model_codes(load_figures(figures))
    (work / "start_codes.json").write_text(json.dumps(codes, indent=1))
    os.environ["KD_CODES"] = str(work / "start_codes.json")
    case = work / "train.toml"
    case.write_text(CASE.format(seed=int(a.seed), phase=int(a.phase)))
    run_case.build(work / "build", "lane")
    res = run_case.run(case, work / "train.json", work / "build", figures=figures)
    st = res.get("status", {})
    out = {"figures": figures, "phase": a.phase, "seed": a.seed, "start_codes": codes,
           "done": bool(res.get("status")) and all(st[e]["done"] for e in "ab"),
           "agreed": res.get("agreed", False)}
    for e in "ab":
        if e not in st:
            continue
        s = st[e]
        out[e] = {"codes": s["codes"], "mode": kc.MODES[s["mode"]], "mode_code": s["mode"],
                  "status": {k: s[k] for k in ("done", "cal_fail", "echo_fail", "timeout", "timeout_step",
                                               "ee_kept", "rx_ok", "prbs_ok", "aligned", "far_valid",
                                               "ack_seen", "lag", "echo_blocks", "echo_fail_codes", "echo_frames",
                                               "slot_errors")}}
    Path(a.out).write_text(json.dumps(out, indent=1))
    for e in "ab":
        if e in out:
            c = out[e]["codes"]
            print(f"end {e.upper()}: mode {out[e]['mode']}, " + ", ".join(f"{k} {c[k]}" for k in kc.CODE_NAMES))
        else:
            print(f"end {e.upper()}: no result ({'; '.join(res.get('misses', []))})")
    sys.exit(0 if out["done"] else 1)


if __name__ == "__main__":
    main()
