"""Build the logic bench's simulations (Icarus through cocotb's runner) and run one case file.

    python3 tests/logic/run_case.py CASE.toml --out RESULT.json [--build DIR] [--figures F]

A case's kind picks the toplevel: "lane" (tb_kd, two kd_top ends on the model,
kd_bench.py) or "module" (tb_mod, single blocks, kd_modules.py).
"""

import argparse
import json
import os
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

TOPS = {"lane": ("tb_kd", "kd_bench"), "module": ("tb_mod", "kd_modules")}


def rtl_sources():
    return sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))


def build(build_root, kind):
    """Compile one toplevel with Icarus into build_root/kind."""
    from cocotb_tools.runner import get_runner
    top, _ = TOPS[kind]
    r = get_runner("icarus")
    r.build(sources=rtl_sources() + [str(HERE / f"{top}.sv")], hdl_toplevel=top,
            build_dir=str(Path(build_root) / kind), timescale=("1ps", "1ps"),
            build_args=["-g2012"], always=True, log_file=str(Path(build_root) / f"{kind}_build.log"))


def plusargs(case):
    s = case.get("setup", {})
    clk = s.get("clocks", {})
    args = [f"+{k}={int(v)}" for k, v in clk.items()]
    if s.get("dead_clock_b"):
        args.append("+dead_clk_b=1")
    if s.get("dead_clock_a"):
        args.append("+dead_clk_a=1")
    return args


def run(case_path, out, build_root, figures=None, log=None):
    """Run one case (each of its runs); returns its result dict. A crash, a missing result or a
    run that did not pass makes the case a miss, never a pass."""
    case_path = Path(case_path).resolve()
    case = tomllib.loads(case_path.read_text())
    runs = case.get("runs") or [{}]
    out = Path(out).resolve()
    results = []
    for i, extra in enumerate(runs):
        o = out if len(runs) == 1 else out.with_name(f"{out.stem}_run{i}{out.suffix}")
        results.append(run_one(case_path, case, extra, o, build_root, figures, log))
    if len(runs) == 1:
        return results[0]
    res = {"case": case["name"], "kind": case.get("kind", "lane"), "runs": results,
           "pass": all(r.get("pass") for r in results),
           "misses": [f"run {i} ({runs[i]}): {m}" for i, r in enumerate(results) for m in r.get("misses", [])]}
    res["detail"] = "; ".join(f"{runs[i]}: {r.get('detail', 'pass' if r.get('pass') else 'MISS')}"
                              for i, r in enumerate(results))
    out.write_text(json.dumps(res, indent=1))
    return res


def run_one(case_path, case, extra, out, build_root, figures, log):
    from cocotb_tools.runner import get_runner
    top, module = TOPS[case.get("kind", "lane")]
    if out.exists():
        out.unlink()
    env = {"KD_CASE": str(case_path), "KD_RESULT": str(out), "PYTHONHASHSEED": "0",
           "COCOTB_RANDOM_SEED": "1"}
    for k in ("KD_FIGURES", "KD_CODES", "KD_MODEL_ROOT"):
        if os.environ.get(k):
            env[k] = str(Path(os.environ[k]).resolve())
    if figures:
        env["KD_FIGURES"] = str(Path(figures).resolve())
    os.environ.update(env)  # the runner lays the process environment over extra_env
    work = out.parent / f"{out.stem}_sim"
    work.mkdir(parents=True, exist_ok=True)
    r = get_runner("icarus")
    try:
        r.test(test_module=module, hdl_toplevel=top, hdl_toplevel_lang="verilog",
               build_dir=str(Path(build_root) / case.get("kind", "lane")),
               test_dir=str(work), plusargs=plusargs(case) + [f"+{k}={int(v)}" for k, v in extra.items()],
               extra_env=env, seed=1, results_xml=str(work / "results.xml"),
               log_file=log or str(work / "sim.log"))
    except Exception as e:  # a crash is a failed case, never a pass
        return {"case": case["name"], "pass": False, "misses": [f"simulation did not finish: {e}"]}
    if not out.exists():
        return {"case": case["name"], "pass": False, "misses": ["no result written (the test crashed)"]}
    return json.loads(out.read_text())


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("case")
    ap.add_argument("--out", required=True)
    ap.add_argument("--build", default="/tmp/kd_logic/build")
    ap.add_argument("--figures")
    ap.add_argument("--no-build", action="store_true")
    a = ap.parse_args()
    kind = tomllib.loads(Path(a.case).read_text()).get("kind", "lane")
    if not a.no_build:
        build(a.build, kind)
    res = run(a.case, a.out, a.build, a.figures)
    import resource
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    Path(a.out).with_suffix(".cpu").write_text(f"{sum(r.ru_utime + r.ru_stime for r in ru):.2f}\n")
    print(f"{res['case']}: {'pass' if res.get('pass') else 'MISS ' + '; '.join(res.get('misses', []))}")
    sys.exit(0 if res.get("pass") else 1)


if __name__ == "__main__":
    main()
