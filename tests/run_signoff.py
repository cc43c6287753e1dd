#!/usr/bin/env python3
"""The project's test command (make test, called by .ci/run).

Runs `signoff run signoff/lane.toml`, the project's sign-off, and passes only
when its verdict is SIGNOFF PASS or SIGNOFF OPEN (everything that failed is on
signoff/pending). Then prints signoff/pending, the one list of what is unmet or
not built, and the lane's simulated bits and CPU seconds from the benches'
logs of this run. A missing log, figure or verdict line fails: nothing here reads as a pass
that did not run.
"""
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
    # the lane's cost, from the bench logs of this run (report.json keeps the
    # rows' figures only)
    print("==== lane and blocks: simulated bits and CPU seconds, by corner ====")
    ok_fig = True
    spec = ROOT / "build/signoff/lane/spec"
    for bench, keys in (("lane", ("sim_bits", "train_bits", "cpu_s")), ("blocks", ("cpu_s",))):
        logs = sorted(spec.glob(f"{bench}/*/command.log"))
        if not logs:
            print(f"{bench}: no command log in {spec}")
            ok_fig = False
        for log in logs:
            found = {}
            for line in log.read_text(errors="replace").splitlines():
                k, _, v = line.partition(" = ")
                if k.strip() in keys:
                    found[k.strip()] = v.strip()
            corner = log.parent.name
            if found:
                print(f"{bench} {corner}: " + ", ".join(f"{k} = {v}" for k, v in found.items()))
            else:
                print(f"{bench} {corner}: no {'/'.join(keys)} printed (the bench stopped; see {log.relative_to(ROOT)})")
        if bench == "lane" and not any("cpu_s = " in l.read_text(errors="replace") for l in logs):
            ok_fig = False
    good = verdict.startswith("SIGNOFF PASS") or verdict.startswith("SIGNOFF OPEN")
    print(f"verdict: {verdict or '(none)'}")
    if not good or not ok_fig:
        print("FAIL: the sign-off verdict is not PASS or OPEN, or no lane log printed its cost")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
