"""The training trace: end A's codes through the two-end bring-up of the real RTL on the model,
and the model's peak residual echo at each moment's codes (doc/img/training.png).

    python3 bench/training_plot.py [--figures F] [--work DIR] [--out PNG] [--jobs N]

By hand only (make plots), never in CI. It trains both ends (tests/logic/train.py, the lane's
training) at all 16 phases on the model of F (default: the committed tt figures,
tests/cases/model/figures_tt.json.gz), each with end A's codes sampled every 100 ns, picks the
phase where the RTL's final codes leave the most residual echo on the model (the phase the lane
bench runs at), and draws that phase's trace: the replica's codes, the echo FIR's taps, the
slicers' trims and the model's peak residual at each sample's codes, with the model's own least
peak there (model.peak) for reference. Prints the phase, the final peak and the least peak.
"""
import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench" / "blocks"))
N_PHASES = 16


def train(work, figures, phase, seed):
    out, trace = work / f"train_p{phase}.json", work / f"trace_p{phase}.json"
    cmd = [sys.executable, str(ROOT / "tests/logic/train.py"), "--figures", figures,
           "--phase", str(phase), "--seed", str(seed), "--out", str(out),
           "--work", str(work / f"p{phase}"), "--trace", str(trace)]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    (work / f"train_p{phase}.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0 or not out.exists() or not trace.exists():
        sys.exit(f"training at phase {phase} failed (rc {p.returncode}); see {work}/train_p{phase}.log")
    return json.loads(out.read_text()), json.loads(trace.read_text())


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--figures", default=str(ROOT / "tests/cases/model/figures_tt.json.gz"))
    ap.add_argument("--work", default=str(ROOT / "build/hand/training"))
    ap.add_argument("--out", default=str(ROOT / "doc/img/training.png"))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("KD_WORKERS", "2")))
    a = ap.parse_args()
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    from model.link import load_figures
    from model.run import Model
    from slicer import LANE_SEED
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    work = Path(a.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures = str(Path(a.figures).resolve())
    mdl = Model(load_figures(figures))
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        runs = list(ex.map(lambda p: train(work, figures, p, LANE_SEED), range(N_PHASES)))
    final = [mdl.residual_mv(r["a"]["codes"], p) for p, (r, _) in enumerate(runs)]
    phase = max(range(N_PHASES), key=lambda p: final[p])
    res, trace = runs[phase]
    if not trace:
        sys.exit("the trace is empty")
    _, least = mdl.best_peak(phase)
    t = [s["us"] for s in trace]
    peak = [mdl.residual_mv(s, phase) for s in trace]
    print(f"phase = {phase}")
    print(f"final_peak_mv = {final[phase]:.3f}")
    print(f"least_peak_mv = {least:.3f}")
    print(f"mode_a = {res['a']['mode_code']}")
    print(f"mode_b = {res['b']['mode_code']}")

    fig, ax = plt.subplots(4, 1, figsize=(7.0, 7.2), sharex=True, dpi=90)
    cal = [s["cal"] for s in trace]
    for axi in ax:          # the calibration slots (cal = 1) shaded
        on = None
        for ti, ci in zip(t + [t[-1]], cal + [0]):
            if ci and on is None:
                on = ti
            elif not ci and on is not None:
                axi.axvspan(on, ti, color="0.9", lw=0)
                on = None
    for k in ("ec", "ee"):
        ax[0].step(t, [s[k] for s in trace], where="post", label=k)
    ax[0].set_ylabel("replica code")
    for k in ("h1", "h2", "h3", "h4", "g2", "g3"):
        ax[1].step(t, [s[k] for s in trace], where="post", label=k)
    ax[1].set_ylabel("echo FIR tap")
    for k in ("sa0_tl", "sa0_th", "sa1_tl", "sa1_th"):
        ax[2].step(t, [s[k] for s in trace], where="post", label=k)
    ax[2].set_ylabel("slicer trim")
    ax[3].plot(t, peak, color="k", lw=1, label="model's peak at end A's codes")
    ax[3].axhline(least, color="r", ls="--", lw=0.8, label="model's least peak (model.peak)")
    ax[3].set_ylabel("residual echo, mV")
    ax[3].set_xlabel("time from reset, us (core clock 1 GHz; shaded: offset calibration)")
    top = max(p for p, ti in zip(peak, t) if ti > t[0]) if peak else 1
    ax[3].set_ylim(0, min(top * 1.1, 4 * final[phase] + 10))
    for axi in ax:
        axi.legend(fontsize=6, ncol=6, loc="upper right")
        axi.tick_params(labelsize=7)
        axi.yaxis.label.set_size(7)
    ax[3].xaxis.label.set_size(7)
    keys = ("ec", "ee", "h1", "h2", "h3", "h4", "g2", "g3", "sa0_tl", "sa0_th", "sa1_tl", "sa1_th")
    last = max((t[i] for i in range(1, len(trace)) if any(trace[i][k] != trace[i - 1][k] for k in keys)),
               default=t[-1])
    ax[3].set_xlim(0, min(t[-1], last + 1.0))
    ax[0].set_title(f"End A's training on the model ({Path(figures).name}), phase {phase}: "
                    f"final peak {final[phase]:.1f} mV, least {least:.1f} mV", fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out)
    print(f"# wrote {a.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
