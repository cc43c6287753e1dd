#!/usr/bin/env python3
"""The project's test command (make test, called by .ci/run).

Runs `signoff run signoff/lane.toml`, the project's sign-off, and passes only
when its verdict is SIGNOFF PASS or SIGNOFF OPEN (everything that failed is on
signoff/pending). Then prints signoff/pending, the one list of what is unmet or
not built, and the lane's simulated bits and CPU seconds from the run's report.
A missing report, figure or verdict line fails: nothing here reads as a pass
that did not run.
"""
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    p = subprocess.run(["signoff", "run", "signoff/lane.toml"], cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    sys.stdout.write(p.stdout)
    lines = [l for l in p.stdout.strip().splitlines() if l.strip()]
    verdict = lines[-1].strip() if lines else ""
    print("\n==== signoff/pending (unmet or not built yet) ====")
    print((ROOT / "signoff/pending").read_text())
    rep = ROOT / "build/signoff/lane/report.json"
    print("==== lane: simulated bits and CPU seconds, by corner ====")
    ok_fig = True
    try:
        figs = json.loads(rep.read_text())
        flat = json.dumps(figs)
        found = False
        for key in ("lane.sim_bits", "lane.cpu_s", "blocks.cpu_s"):
            vals = find(figs, key)
            for where, v in vals:
                print(f"{key} {where} = {v}")
                found = True
        if not found:
            print("no lane.sim_bits or lane.cpu_s in the report")
            ok_fig = False
    except (OSError, ValueError) as e:
        print(f"report {rep} unreadable: {e}")
        ok_fig = False
    good = verdict.startswith("SIGNOFF PASS") or verdict.startswith("SIGNOFF OPEN")
    print(f"verdict: {verdict or '(none)'}")
    if not good or not ok_fig:
        print("FAIL: the sign-off verdict is not PASS or OPEN, or the report lacks the lane's figures")
        return 1
    return 0


def find(obj, key, path=""):
    """Every value stored under a figure name in the report, with where it sits."""
    out = []
    if isinstance(obj, dict):
        for k, v in obj.items():
            if k == key and not isinstance(v, (dict, list)):
                out.append((path, v))
            else:
                out += find(v, key, f"{path}/{k}")
    elif isinstance(obj, list):
        for i, v in enumerate(obj):
            out += find(v, key, f"{path}[{i}]")
    return out


if __name__ == "__main__":
    sys.exit(main())
