#!/usr/bin/env python3
"""The project's test command (make test, called by .ci/run).

Runs the model's unit tests (tests/model/), then `signoff run signoff/lane.toml`,
the project's sign-off, and passes only if the tests pass and its verdict is SIGNOFF PASS or SIGNOFF OPEN (everything that failed is on
signoff/pending). Then prints signoff/pending, the one list of what is unmet or
not built, and each bench's simulated bits and CPU seconds from its log of
this run. A missing log, figure or verdict line fails: nothing here reads as a pass
that did not run.
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    # the model's unit tests first (tests/model/, stdlib unittest)
    print("==== the model's unit tests (python3 -m unittest discover -s tests/model) ====", flush=True)
    u = subprocess.run([sys.executable, "-m", "unittest", "discover", "-s", "tests/model", "-t", "."],
                       cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       env={**os.environ, "OPENBLAS_NUM_THREADS": "1"})
    print("\n".join(u.stdout.strip().splitlines()[-3:]))
    if u.returncode != 0:
        sys.stdout.write(u.stdout)
    p = subprocess.run(["signoff", "run", "signoff/lane.toml"], cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    sys.stdout.write(p.stdout)
    lines = [l for l in p.stdout.strip().splitlines() if l.strip()]
    verdict = lines[-1].strip() if lines else ""
    print("\n==== signoff/pending (unmet or not built yet) ====")
    print((ROOT / "signoff/pending").read_text())
    # each bench's cost, from its logs of this run (report.json keeps the
    # rows' figures only): simulated bits and CPU seconds, by corner
    print("==== each bench's simulated bits and CPU seconds, by corner (from its log) ====")
    ok_fig = True
    spec = ROOT / "build/signoff/lane/spec"
    keys = ("sim_bits", "cpu_s_per_bit", "lane_cpu_s", "blocks_cpu_s", "cpu_s")
    logs = sorted(spec.glob("*/*/command.log"))
    if not logs:
        print(f"no command log in {spec}")
        ok_fig = False
    total = 0.0
    for log in logs:
        found = {}
        for line in log.read_text(errors="replace").splitlines():
            k, _, v = line.partition(" = ")
            if k.strip() in keys:
                found[k.strip()] = v.strip()
        bench, corner = log.parent.parent.name, log.parent.name
        if "cpu_s" in found:
            total += float(found["cpu_s"])
            print(f"{bench} {corner}: " + ", ".join(f"{k} = {found[k]}" for k in keys if k in found))
        else:
            print(f"{bench} {corner}: prints no cpu_s (see {log.relative_to(ROOT)})")
    lane_logs = [l for l in logs if l.parent.parent.name == "lane"]
    if not any("cpu_s = " in l.read_text(errors="replace") for l in lane_logs):
        print("no lane log printed its cost")
        ok_fig = False
    print(f"benches' own CPU seconds, summed over the logs above: {total:.0f} "
          "(the planted faults' reruns are not in these logs)")
    good = verdict.startswith("SIGNOFF PASS") or verdict.startswith("SIGNOFF OPEN")
    print(f"the model's unit tests: {'pass' if u.returncode == 0 else 'FAIL'}")
    print(f"verdict: {verdict or '(none)'}")
    if not good or not ok_fig or u.returncode != 0:
        print("FAIL: the model's unit tests failed, the sign-off verdict is not PASS or OPEN, "
              "or no lane log printed its cost")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
