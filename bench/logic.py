"""Bench `logic`: the RTL against the model (cocotb on Icarus Verilog).

    python3 bench/logic.py [--work DIR] [--jobs N] [--cases NAME ...]

1. synthesis: yosys -p "read_slang rtl/*.sv; synth -top kd_top" with no error and no latch;
2. the reset test (tests/logic/tb_reset.sv): no X or Z on any kd_top output after reset;
3. every case listed in tests/cases/logic/ (tests/logic/run_case.py), in parallel up to
   --jobs (default: the machine's cores), on tests/cases/model/figures_tt.json.gz with the
   model's starting codes.

Prints the locked figures as 'name = number' and a line per case (pass, or MISS with the
reason). A check that cannot run (missing tool, crash, time-out) counts as a failure.
"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
FIGURES = ROOT / "tests" / "cases" / "model" / "figures_tt.json.gz"
CASE_TIMEOUT_S = 900
sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT))


def synthesis(work):
    """Yosys synthesis of kd_top: (ok, cells, detail)."""
    if not shutil.which("yosys"):
        return False, 0, "yosys is missing"
    srcs = " ".join(sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")))
    log = work / "synth.log"
    try:
        p = subprocess.run(["yosys", "-p", f"read_slang {srcs}; synth -top kd_top; stat"],
                           capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        return False, 0, "yosys timed out"
    log.write_text(p.stdout + p.stderr)
    text = p.stdout + p.stderr
    cells = re.findall(r"^\s+(\d+) cells$", text, re.M)
    latches = re.findall(r"\$_DLATCH\w*|\$dlatch|Latch inferred", text)
    errors = [ln for ln in text.splitlines() if re.search(r"\bERROR\b|error:", ln)]
    n = int(cells[-1]) if cells else 0
    ok = p.returncode == 0 and not latches and not errors and n > 0
    detail = (f"{n} cells, no latch" if ok else
              f"exit {p.returncode}, {len(latches)} latch lines, {len(errors)} error lines, {n} cells")
    return ok, n, detail


def reset_test(work):
    """Icarus reset test: (ok, detail)."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        return False, "iverilog or vvp is missing"
    vvp = work / "reset.vvp"
    srcs = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tests/logic/tb_reset.sv")]
    try:
        c = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(vvp)] + srcs,
                           capture_output=True, text=True, timeout=300)
        if c.returncode != 0:
            return False, "iverilog failed: " + c.stderr.strip().splitlines()[-1]
        r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        return False, "timed out"
    m = re.search(r"^reset_xz = (\d+)", r.stdout, re.M)
    k = re.search(r"^reset_checks = (\d+)", r.stdout, re.M)
    if not m or not k:
        return False, "no result line"
    bad, checks = int(m.group(1)), int(k.group(1))
    return bad == 0 and checks > 0, f"{bad} checks with X or Z of {checks}"


def read_cpu(out):
    """CPU seconds a case's processes used, as run_case.py wrote them beside its result."""
    p = out.with_suffix(".cpu")
    return float(p.read_text()) if p.exists() else None


def run_cases(names, work, jobs, env):
    """Each case in its own process; a crash or a time-out is a miss."""
    def one(name):
        out = work / f"{name}.json"
        cmd = [sys.executable, str(ROOT / "tests/logic/run_case.py"), str(CASES / f"{name}.toml"),
               "--out", str(out), "--build", str(work / "build"), "--no-build"]
        t0 = time.time()
        log = open(work / f"{name}.log", "w")
        p = subprocess.Popen(cmd, stdout=log, stderr=subprocess.STDOUT, text=True, env=env)
        try:
            p.wait(timeout=CASE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            p.kill()
            return name, {"case": name, "pass": False, "misses": [f"timed out after {CASE_TIMEOUT_S} s"]}
        finally:
            log.close()
        if not out.exists():
            tail = (work / f"{name}.log").read_text().strip().splitlines()[-1:] or ["no output"]
            return name, {"case": name, "pass": False, "misses": [f"no result ({tail[0]})"]}
        res = json.loads(out.read_text())
        res["wall_s"] = round(time.time() - t0, 1)
        res["cpu_s"] = read_cpu(out)
        return name, res
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return dict(ex.map(one, names))


def figures_of(cases, results):
    """The locked figures from the case results, by the roles each case file declares."""
    def roles(n):
        return set(cases[n].get("figures", {}).get("roles", []))

    def with_role(r):
        return [n for n in cases if r in roles(n)]

    def checks(n, prefix):
        return [c for c in results[n].get("checks", []) if c["name"].startswith(prefix)]

    f = {}
    off = [c["ok"] for n in with_role("offset_loop") for c in checks(n, "offset_loop")]
    echo = [c["ok"] for n in with_role("echo_loop") for c in checks(n, "echo_loop")]
    f["loops_closed"] = int(bool(off) and all(off)) + int(bool(echo) and all(echo))
    f["beyond_trim_reported"] = sum(1 for n in with_role("beyond_trim")
                                    for c in checks(n, "cal_fail_") if c["ok"] and "(expected 1)" in c["detail"])
    modes = set()
    for role, mode in (("bidirectional", "bidirectional"), ("one_way", "one-way"), ("idle", "idle")):
        for n in with_role(role):
            r = results[n]
            if r.get("pass") and r.get("mode_checked") and any(m.startswith(mode) for m in r["mode_checked"]):
                modes.add(mode)
    f["modes_passed"] = len(modes)
    f["timeouts_reported"] = sum(1 for n in with_role("timeout")
                                 if checks(n, "timeout_") and all(c["ok"] for c in checks(n, "timeout_"))
                                 and any("(expected 1)" in c["detail"] for c in checks(n, "timeout_")))
    f["two_end_cases_agreed"] = sum(1 for n in with_role("two_end")
                                    if results[n].get("agreed") and all(c["ok"] for c in checks(n, "done")))
    f["prbs_errors"] = sum(int(results[n].get("prbs_errors", 0)) for n in with_role("good"))
    f["injected_detected"] = sum(int(results[n].get("injected_detected", 0)) for n in with_role("injected"))
    # the echo search's gap to the model's own best peak, worst over the echo-phases case's phases
    # a case that ran no phase prints none and counts among the failures
    gaps = [results[n]["echo_gap_mv"] for n in with_role("echo_phases") if "echo_gap_mv" in results[n]]
    if gaps:
        f["echo_gap_mv"] = max(gaps)
    return f


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default=None)
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("KD_JOBS", len(os.sched_getaffinity(0)))))
    ap.add_argument("--cases", nargs="*", default=None)
    a = ap.parse_args()
    work = Path(a.work or os.environ.get("SIGNOFF_DIR") or f"/tmp/kd_logic_bench_{os.getpid()}").resolve()
    work.mkdir(parents=True, exist_ok=True)
    t_cpu0 = time.process_time()
    lines = []

    # synthesis and the reset test run beside the cases (one process more than --jobs)
    checks = ThreadPoolExecutor(max_workers=1)
    f_checks = checks.submit(lambda: (synthesis(work), reset_test(work)))

    names = a.cases or sorted(p.stem for p in CASES.glob("*.toml"))
    cases = {n: tomllib.loads((CASES / f"{n}.toml").read_text()) for n in names}
    env = dict(os.environ, KD_FIGURES=str(FIGURES), OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    setup_err = None
    try:
        import run_case
        import kd_common as kc
        from model.link import load_figures
        codes = kc.model_codes(load_figures(str(FIGURES)))
        (work / "codes.json").write_text(json.dumps(codes, indent=1))
        env["KD_CODES"] = str(work / "codes.json")
        for kind in sorted({c.get("kind", "lane") for c in cases.values()}):
            run_case.build(work / "build", kind)
    except Exception as e:  # no model, no cocotb, no simulator: every case is a miss
        setup_err = f"{type(e).__name__}: {e}"
    if setup_err:
        results = {n: {"case": n, "pass": False, "misses": [f"could not run: {setup_err}"]} for n in names}
    else:
        results = run_cases(names, work, max(1, a.jobs), env)

    (ok_synth, cells, d_synth), (ok_reset, d_reset) = f_checks.result()
    checks.shutdown()
    lines.append(f"check synthesis: {'pass' if ok_synth else 'MISS'} ({d_synth})")
    lines.append(f"check reset: {'pass' if ok_reset else 'MISS'} ({d_reset})")
    failed = [n for n in names if not results[n].get("pass")]
    f = {"failures": len(failed) + int(not ok_synth) + int(not ok_reset)}
    f.update(figures_of(cases, results))
    f["cases"] = len(names)
    f["synth_cells"] = cells
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    f["cpu_s"] = round(time.process_time() - t_cpu0 + ch.ru_utime + ch.ru_stime, 1)

    for n in names:
        r = results[n]
        cpu = f" [{r['cpu_s']:.1f} CPU s]" if r.get("cpu_s") is not None else ""
        if r.get("pass"):
            lines.append(f"case {n}: pass" + (f" ({r['detail']})" if r.get("detail") else "") + cpu)
        else:
            lines.append(f"case {n}: MISS {'; '.join(r.get('misses', ['no reason given']))}{cpu}")
    for ln in lines:
        print(ln)
    for k, v in f.items():
        print(f"{k} = {v}")
    (work / "figures.json").write_text(json.dumps(f, indent=1))


if __name__ == "__main__":
    main()
