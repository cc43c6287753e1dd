#!/usr/bin/env python3
"""The crossed corners: run by hand (make crossed), never by CI or signoff.

The locked corners pair slow devices with the hot, low-supply end of the
specification's ranges and fast devices with the cold, high-supply end, and
move the ideal resistors and capacitors with the devices. The specification's
ranges (0.7 V +-5 %, 0 to 105 C, the stated spread of R and C) allow other
pairings; this script runs each block's shortest bench
once at four of them (the rest of each taken from the locked corner of its
devices):

    slow_cold         ss devices, 0.665 V,   0 C, rscale 1.15, cscale 1.10
    fast_hot_low      ff devices, 0.665 V, 105 C, rscale 0.85, cscale 0.90
    ss_passives_fast  ss devices, 0.665 V, 105 C, rscale 0.85, cscale 0.90
    ff_passives_slow  ff devices, 0.735 V,   0 C, rscale 1.15, cscale 1.10

For each crossing, one after another, it runs the blocks bench (bench/lane.py
blocks: every block deck, then the model) and the offset bench
(bench/offset.py), each in its own folder under --work, with the crossing in
KD_CROSS (read by bench/kd.py corner() by hand only) and KD_WORKERS=2. It then
writes crossed.md and crossed.json in --work: every figure that a locked or
project row (signoff/lane.limits.toml, signoff/lane.toml) judges at ss or ff
on these two benches, with the row's bar and met or not per crossing; below
them the architecture's block targets that no row judges yet (section 3,
Blocks, and the reviews' findings), marked as such; and each bench's CPU
seconds.

A bench that fails is a finding: its table cells say so, the decks of the
blocks bench are read one by one from their logs (which deck failed, and the
figures of those that finished), and the script exits 2. A missed row or
target exits 1; all met exits 0.

Usage: python3 bench/crossed.py --work DIR [--only NAME,...] [--benches blocks,offset]
       python3 bench/crossed.py --work DIR --table-only   (crossed.md again from crossed.json)
"""
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import kd  # noqa: E402
import lane  # noqa: E402

ROOT = kd.ROOT
WORKERS = "2"              # other runs share the machine's cores
BENCH_TIMEOUT_S = 3 * 3600

# name, devices, vdd (V), temperature (C), rscale, cscale
CROSSINGS = [
    ("slow_cold", "ss", 0.665, 0, 1.15, 1.10),
    ("fast_hot_low", "ff", 0.665, 105, 0.85, 0.90),
    ("ss_passives_fast", "ss", 0.665, 105, 0.85, 0.90),
    ("ff_passives_slow", "ff", 0.735, 0, 1.15, 1.10),
]

BENCHES = {
    "blocks": lambda w: [sys.executable, str(HERE / "lane.py"), "blocks", "--work", str(w)],
    "offset": lambda w: [sys.executable, str(HERE / "offset.py"), "--work", str(w)],
}

# The architecture's block targets that no row judges yet (its section 3,
# Blocks, and the findings named): figure, kind, bar, source. A target whose
# figure a row judges is left out, the row stands for it.
TARGETS = [
    ("blocks.drv_zout_hi_ohm", "range", (45, 55), "drv 50 ohm +-10 % at every corner (R-6)"),
    ("blocks.drv_zout_lo_ohm", "range", (45, 55), "drv 50 ohm +-10 % at every corner (R-6)"),
    ("blocks.drv_edge_rise_ps", "range", (20, 30), "own edges 20 to 30 ps (predrv)"),
    ("blocks.drv_edge_fall_ps", "range", (20, 30), "own edges 20 to 30 ps (predrv)"),
    ("blocks.clk_tx_skew_ps", "absmax", 3, "clock and data within 3 ps at every corner (DR-9)"),
    ("blocks.dly_range_ps", "min", 66, "delay line >= 66 ps at ff (DR-3)"),
    ("blocks.dly_step_max_ps", "max", 2, "delay step <= 2 ps at ss (DR-3)"),
    ("blocks.dly_monotonic", "eq", 1, "delay line monotonic (DR-3)"),
    ("blocks.clkbuf_skew_ps", "absmax", 1, "clk_buf skew <= 1 ps"),
    ("blocks.clkbuf_duty_pct", "range", (48, 52), "clk_buf duty 50 +- 2 %"),
    ("blocks.clkrx_still_ok", "eq", 1, "a still wire gives a still clock (DR-6)"),
    ("blocks.clkpath_meas_ok", "eq", 1, "every delay code measured"),
    ("blocks.slicer_ok_lo", "eq", 1, "5 mV decided within a UI at VDD/4 (DR-1)"),
    ("blocks.slicer_ok_mid", "eq", 1, "5 mV decided within a UI at VDD/2 (DR-1)"),
    ("blocks.slicer_ok_hi", "eq", 1, "5 mV decided within a UI at 3VDD/4 (DR-1)"),
    ("blocks.ser8_start_states_ok", "eq", 4, "ser8 from all four start states (DR-8)"),
    ("blocks.des8_ok", "eq", 1, "des8 keeps both slicers' bits (R-2)"),
    ("blocks.echo_lag1_ok", "eq", 1, "efir tap 1 is own data 1 UI late (R-10)"),
    ("blocks.echo_lag2_ok", "eq", 1, "efir tap 2 is own data 2 UI late (R-10)"),
    ("blocks.echo_lag3_ok", "eq", 1, "efir tap 3 is own data 3 UI late (R-10)"),
    ("blocks.echo_lag4_ok", "eq", 1, "efir tap 4 is own data 4 UI late (R-10)"),
]


def cross_env(name, proc, vdd, temp, rs, cs):
    """The environment of one crossing's benches: by hand, KD_CROSS, two workers."""
    env = {k: v for k, v in os.environ.items()
           if k not in kd.SIGNOFF_VARS and k not in ("KD_CORNER", "KD_CROSS")}
    env["KD_CROSS"] = (f"name={name},process={proc},vdd={vdd:g},temp={temp:g},"
                       f"rscale={rs:g},cscale={cs:g}")
    env["KD_WORKERS"] = WORKERS
    env["OPENBLAS_NUM_THREADS"] = "1"
    return env


def run_bench(cmd, env, folder):
    """One bench as a child; returns (figures, error or None, CPU s, wall s)."""
    folder.mkdir(parents=True, exist_ok=True)
    r0, w0 = resource.getrusage(resource.RUSAGE_CHILDREN), time.time()
    with open(folder / "bench.out", "w") as fo, open(folder / "bench.err", "w") as fe:
        p = subprocess.Popen(cmd, cwd=ROOT, env=env, stdout=fo, stderr=fe,
                             start_new_session=True)
        try:
            rc = p.wait(timeout=BENCH_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, 9)       # this bench's own process group only
            p.wait()
            rc = None
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime + r1.ru_stime) - (r0.ru_utime + r0.ru_stime)
    out = (folder / "bench.out").read_text(errors="replace")
    err = (folder / "bench.err").read_text(errors="replace")
    figs = {}
    for line in out.splitlines():
        m = kd.FIG.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    if rc is None:
        error = f"ran past {BENCH_TIMEOUT_S} s and was stopped"
    elif rc != 0:
        last = [l for l in err.strip().splitlines() if l.strip()]
        error = f"exit {rc}: " + (last[-1] if last else "no message")
    else:
        error = None
    return figs, error, cpu, time.time() - w0


def deck_states(work):
    """Each block deck of a blocks run, read from its log as kd.run judges a
    run: {deck: (state, figures)}; state 'ok', 'failed: ...' or 'no log'."""
    res = {}
    for name in lane.BLOCK_DECKS:
        log = Path(work) / f"blk_{name}" / f"{name}.log"
        if not log.exists():
            res[name] = ("no log (not run, or stopped)", {})
            continue
        text = log.read_text(errors="replace")
        out = text.split("\n--- stderr ---\n")[0]
        bad = kd.bad_lines(text)
        figs = {}
        for line in out.splitlines():
            m = kd.FIG.match(line)
            if m and m.group(1).startswith(lane.BLOCK_PREFIX[name]):
                figs[m.group(1)] = float(m.group(2))
        if bad or "KD_DONE" not in out:
            why = "; ".join(bad[:2]) if bad else "did not reach KD_DONE"
            res[name] = (f"failed: {why}", figs)
        else:
            res[name] = ("ok", figs)
    return res


def rows():
    """The locked and project rows on blocks.* and offset.* that bind at ss or ff."""
    lim = tomllib.loads((ROOT / "signoff/lane.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff/lane.toml").read_text())
    out = []
    for src, cfg in (("locked", lim), ("project", own)):
        for r in cfg.get("spec", []):
            if not r["figure"].startswith(("blocks.", "offset.")):
                continue
            corners = r.get("corners")
            if corners is not None and not set(corners) & {"ss", "ff"}:
                continue
            out.append({"name": r["name"], "source": src, "figure": r["figure"],
                        "min": r.get("min"), "max": r.get("max"),
                        "stretch": bool(r.get("stretch")), "corners": corners,
                        "unit": r.get("unit", "")})
    return out


def judge_row(r, x):
    """'met', 'MISSED', 'printed' (a stretch row with no bar)."""
    if r["min"] is None and r["max"] is None:
        return "printed"
    ok = (r["min"] is None or x >= r["min"]) and (r["max"] is None or x <= r["max"])
    return "met" if ok else ("missed (stretch)" if r["stretch"] else "MISSED")


def judge_target(kind, bar, x):
    ok = {"min": lambda: x >= bar, "max": lambda: x <= bar, "eq": lambda: x == bar,
          "absmax": lambda: abs(x) <= bar, "range": lambda: bar[0] <= x <= bar[1]}[kind]()
    return "met" if ok else "MISSED"


def bar_text(r):
    if r["min"] is not None and r["max"] is not None:
        return f"{r['min']:g} to {r['max']:g} {r['unit']}"
    if r["min"] is not None:
        return f">= {r['min']:g} {r['unit']}"
    if r["max"] is not None:
        return f"<= {r['max']:g} {r['unit']}"
    return "printed"


def target_text(kind, bar):
    if kind == "range":
        return f"{bar[0]} to {bar[1]}"
    return {"min": f">= {bar}", "max": f"<= {bar}", "eq": f"= {bar}", "absmax": f"abs <= {bar}"}[kind]


def value_of(res, figure):
    """(value or None, why not) of BENCH.FIGURE in one crossing's results."""
    bench, fig = figure.split(".", 1)
    b = res.get(bench)
    if b is None:
        return None, "not run"
    if fig in b["figs"]:
        return b["figs"][fig], None
    if bench == "blocks" and b.get("decks"):
        for deck, (state, figs) in b["decks"].items():
            if fig in figs:
                return figs[fig], None if state == "ok" else f"CRASH: deck {deck} failed"
        for deck, (state, figs) in b["decks"].items():
            if state != "ok" and fig.startswith(lane.BLOCK_PREFIX[deck]):
                return None, f"CRASH (deck {deck}: {state[:70]})"
    return None, "CRASH" if b["error"] else "not printed"


def cell(res, figure, judge):
    x, why = value_of(res, figure)
    if x is None:
        return why, "MISSED" if why != "not run" else "not run"
    if why:                      # printed by a deck whose run failed elsewhere
        return f"{x:.4g} ({why})", why
    verdict = judge(x)
    return f"{x:.4g} {verdict}", verdict


def table(results, names):
    """The table's lines (markdown) and whether anything was missed."""
    missed = False
    L = ["| row | figure | bar | " + " | ".join(names) + " |",
         "|---|---|---|" + "---|" * len(names)]
    judged = set()
    for r in rows():
        judged.add(r["figure"])
        cells = []
        for n, proc in names.items():
            if r["corners"] is not None and proc not in r["corners"]:
                cells.append("(not at this corner's devices)")
                continue
            text, verdict = cell(results[n], r["figure"], lambda x: judge_row(r, x))
            missed |= verdict.startswith(("MISSED", "CRASH"))
            cells.append(text)
        tag = f"{r['name']} ({r['source']}{', stretch' if r['stretch'] else ''})"
        L.append(f"| {tag} | {r['figure']} | {bar_text(r)} | " + " | ".join(cells) + " |")
    L += ["", "Block targets that no row judges yet (the architecture, section 3, and the reviews):",
          "", "| target | figure | bar | " + " | ".join(names) + " |",
          "|---|---|---|" + "---|" * len(names)]
    for fig, kind, bar, src in TARGETS:
        if fig in judged:
            continue
        cells = []
        for n in names:
            text, verdict = cell(results[n], fig, lambda x: judge_target(kind, bar, x))
            missed |= verdict.startswith(("MISSED", "CRASH"))
            cells.append(text)
        L.append(f"| {src} | {fig} | {target_text(kind, bar)} | " + " | ".join(cells) + " |")
    return L, missed


def report(work, data):
    """crossed.md from a run's record (crossed.json); returns (text, crashes, missed)."""
    chosen = [tuple(c[k] for k in ("name", "process", "vdd", "temp", "rscale", "cscale"))
              for c in data["crossings"]]
    results = data["results"]
    names = {c[0]: c[1] for c in chosen}
    benches = list(next(iter(results.values()))) if results else []
    L = [f"# Crossed corners: {data['started']}, commit {data['commit']}"
         + (" (with uncommitted changes)" if data["dirty"] else ""), ""]
    L += ["| crossing | devices | VDD | T | rscale | cscale |", "|---|---|---|---|---|---|"]
    L += [f"| {n} | {p} | {v:g} V | {t:g} C | {rs:g} | {cs:g} |" for n, p, v, t, rs, cs in chosen]
    L += [""]
    tl, missed = table(results, names)
    L += tl
    L += ["", "Benches: state and CPU seconds (ngspice and Python, children included)", "",
          "| crossing | bench | state | CPU s | wall s |", "|---|---|---|---|---|"]
    crashes = []
    for n in names:
        for b in benches:
            e = results[n][b]
            if e["error"]:
                crashes.append(f"{n} {b}: {e['error']}")
            L.append(f"| {n} | {b} | {'CRASH: ' + e['error'] if e['error'] else 'finished'} | "
                     f"{e['cpu_s']:.0f} | {e['wall_s']:.0f} |")
        L.append(f"| {n} | both | | {sum(results[n][b]['cpu_s'] for b in benches):.0f} | "
                 f"{sum(results[n][b]['wall_s'] for b in benches):.0f} |")
    decks = [(n, d, s) for n in names if "blocks" in results[n]
             for d, (s, _) in results[n]["blocks"].get("decks", {}).items() if s != "ok"]
    if decks:
        L += ["", "Block decks that failed (from their logs):", ""]
        L += [f"- {n}: {d}: {s}" for n, d, s in decks]
    text = "\n".join(L) + "\n"
    (work / "crossed.md").write_text(text)
    return text, crashes, missed


def main():
    ap = argparse.ArgumentParser(description="the crossed corners, by hand (not CI)")
    ap.add_argument("--work", required=True, help="folder of this run (one folder a crossing)")
    ap.add_argument("--only", default=None, help="comma-separated crossings (default: all four)")
    ap.add_argument("--benches", default="blocks,offset")
    ap.add_argument("--table-only", action="store_true",
                    help="run nothing: write crossed.md again from --work's crossed.json")
    a = ap.parse_args()
    if any(os.environ.get(v) for v in kd.SIGNOFF_VARS):
        raise SystemExit("crossed.py is run by hand, never under signoff")
    work = Path(a.work).resolve()
    if a.table_only:
        data = json.loads((work / "crossed.json").read_text())
    else:
        data = run_all(work, a.only, a.benches)
    text, crashes, missed = report(work, data)
    print(text)
    if crashes:
        print("crossed: BENCHES FAILED: " + "; ".join(crashes), file=sys.stderr)
        raise SystemExit(2)
    if missed:
        print("crossed: rows or targets missed (see the table)", file=sys.stderr)
        raise SystemExit(1)


def run_all(work, only, bench_list):
    """Every chosen crossing's benches, one after another; writes and returns the record."""
    chosen = [c for c in CROSSINGS if only is None or c[0] in only.split(",")]
    if only and len(chosen) != len(only.split(",")):
        raise SystemExit(f"unknown crossing in {only!r}; known: {[c[0] for c in CROSSINGS]}")
    benches = bench_list.split(",")
    if not benches or set(benches) - set(BENCHES):
        raise SystemExit(f"--benches: choose from {sorted(BENCHES)}")
    if re.search(r"[A-Z]", str(work)):
        # the echo deck's .include paths are lowercased by ngspice (signoff/pending)
        raise SystemExit(f"--work {work}: the echo deck needs a path without capitals")
    work.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    results = {}
    for cr in chosen:
        name = cr[0]
        env = cross_env(*cr)
        results[name] = {}
        for b in benches:
            folder = work / name / b
            print(f"crossed: {name} {b} ...", file=sys.stderr, flush=True)
            figs, error, cpu, wall = run_bench(BENCHES[b](folder), env, folder)
            entry = {"figs": figs, "error": error, "cpu_s": cpu, "wall_s": wall}
            if b == "blocks":
                entry["decks"] = deck_states(folder)
            results[name][b] = entry
            print(f"crossed: {name} {b}: {'CRASH ' + error if error else 'done'}, "
                  f"{cpu:.0f} CPU s, {wall:.0f} s", file=sys.stderr, flush=True)
    data = {"commit": commit, "dirty": bool(dirty), "started": started,
            "crossings": [dict(zip(("name", "process", "vdd", "temp", "rscale", "cscale"), c))
                          for c in chosen],
            "results": results}
    (work / "crossed.json").write_text(json.dumps(data, indent=1))
    return data


if __name__ == "__main__":
    main()
