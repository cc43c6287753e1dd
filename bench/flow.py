"""Bench `flow`: kd_top through the stock OpenROAD flow on asap7 at 1 GHz (flow/Makefile).

    python3 bench/flow.py [--work DIR] [--cores N] [--through check]

1. synthesis (yosys through the flow, mapped to the slow library), then at once the early
   check (flow/early_check.tcl): the netlist timed with the SDC at the slow corner; a
   register clock pin that sees no clock or an endpoint with no constraint stops the flow
   there, so that a constraint slip costs a synthesis, not a whole flow;
2. floorplan, placement, clock tree, routing and the flow's final report (fill, extraction);
3. the final timing (flow/final_sta.tcl): the routed odb and its extracted SPEF with the SDC
   and its 5 % derate, the slow Liberty alone, then the fast one alone.

Prints 'name = number' lines, each read from a report of this run. A stage that fails, a
missing report or an unparsed line exits non-zero with no figure for what was not read.
The early stop is a finding, not a crash: it prints the counts it found and exits 0, with
no slack, DRC or violation figure, so that every row of the flow fails.

--through check runs step 1 alone (synthesis and the early check, about two minutes), a quick
look by hand; CI's bench `flow` runs the whole flow. --cores (default: the cores this process
may use) sets the threads of every stage.
"""

import argparse
import json
import os
import re
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
STAGE_TIMEOUT_S = {"synth": 900, "check": 300, "floorplan": 600, "place": 1200, "cts": 1200,
                   "route": 6000, "final": 900, "sta": 600}
CORNERS = ("slow", "fast")


class Unread(Exception):
    """A stage, a report or a line that could not be read: the bench fails."""


def stage(name, work, cores):
    """One stage of flow/Makefile into work/orfs; its output goes to work/NAME.log."""
    log = work / f"{name}.log"
    cmd = ["make", "-C", str(FLOW), f"WORK={work / 'orfs'}", f"CORES={cores}", name]
    t0 = time.time()
    with open(log, "w") as out:
        # the stage in a process group of its own, so that a time-out ends its tools too
        p = subprocess.Popen(cmd, stdout=out, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            p.wait(timeout=STAGE_TIMEOUT_S[name])
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            raise Unread(f"stage {name} timed out after {STAGE_TIMEOUT_S[name]} s; see {log}")
    if p.returncode != 0:
        raise Unread(f"stage {name} exited with {p.returncode}; see {log}")
    return round(time.time() - t0, 1)


def text_of(path):
    if not path.is_file():
        raise Unread(f"no report {path}")
    return path.read_text(errors="replace")


def figure(text, name, source):
    """The one 'name = number' line of a report."""
    found = re.findall(rf"^{re.escape(name)} = (-?[\d.]+(?:[eE][-+]?\d+)?)\s*$", text, re.M)
    if len(found) != 1:
        raise Unread(f"{source}: {len(found)} lines '{name} = number'")
    return float(found[0])


def synth_cells(reports):
    """Cells after synthesis, from yosys's statistics."""
    text = text_of(reports / "synth_stat.txt")
    m = re.findall(r"^\s+(\d+)\s+\S+\s+cells$", text, re.M)
    if not m:
        raise Unread("synth_stat.txt: no cell count")
    return int(m[-1])


def early_check(reports):
    """(register clock pins, unclocked ones, unconstrained endpoints) of the synthesised netlist."""
    path = reports / "kd_early_check.log"
    text = text_of(path)
    if figure(text, "early_check_done", path) != 1:
        raise Unread(f"{path}: the check did not end")
    return tuple(int(figure(text, f"early_{k}", path))
                 for k in ("register_clock_pins", "unclocked_register_pins", "unconstrained_endpoints"))


def drc_count(reports, logs):
    """Violations of the detailed router's own DRC, from its report and its log (they must agree)."""
    rpt = text_of(reports / "5_route_drc.rpt")
    in_report = len(re.findall(r"^\s*violation type:", rpt, re.M))
    log = text_of(logs / "5_2_route.log")
    said = re.findall(r"Number of violations = (\d+)", log)
    if not said:
        raise Unread("5_2_route.log: no 'Number of violations' line")
    if int(said[-1]) != in_report:
        raise Unread(f"the router's log ends at {said[-1]} violations, its report lists {in_report}")
    return in_report


def corner_sta(reports, corner):
    """The final timing's figures at one corner (flow/final_sta.tcl's log)."""
    path = reports / f"kd_sta_{corner}.log"
    text = text_of(path)
    if figure(text, f"{corner}_sta_done", path) != 1:
        raise Unread(f"{path}: the timing did not end")
    keys = ("register_clock_pins", "unclocked_register_pins", "unconstrained_endpoints", "setup_slack_ps",
            "hold_slack_ps", "max_slew_violations", "max_cap_violations", "max_fanout_violations",
            "cells", "core_area_um2", "utilisation_pct")
    return {k: figure(text, f"{corner}_{k}", path) for k in keys}


def cpu_s(t_cpu0):
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    return round(time.process_time() - t_cpu0 + ch.ru_utime + ch.ru_stime, 1)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default=None)
    ap.add_argument("--cores", type=int, default=int(os.environ.get("KD_WORKERS", len(os.sched_getaffinity(0)))))
    ap.add_argument("--through", choices=("all", "check"), default="all",
                    help="the whole flow (all) or synthesis and the early check alone (check)")
    a = ap.parse_args()
    work = Path(a.work or os.environ.get("SIGNOFF_DIR") or f"/tmp/kd_flow_bench_{os.getpid()}").resolve()
    work.mkdir(parents=True, exist_ok=True)
    base = ("asap7", "kd_top", "base")
    reports = work.joinpath("orfs", "reports", *base)
    logs = work.joinpath("orfs", "logs", *base)
    t0, t_cpu0 = time.time(), time.process_time()
    f, walls = {}, {}

    def show(lines):
        for ln in lines:
            print(ln)
        for k, v in f.items():
            print(f"{k} = {v}")

    try:
        walls["synth"] = stage("synth", work, a.cores)
        f["synth_cells"] = synth_cells(reports)
        walls["check"] = stage("check", work, a.cores)
        pins, unclocked, unconstrained = early_check(reports)
        if pins == 0:
            raise Unread("the early check found no register clock pin")
        if unclocked or unconstrained:
            f["unclocked_register_pins"] = unclocked
            f["unconstrained_endpoints"] = unconstrained
            f["wall_s"] = round(time.time() - t0, 1)
            f["cpu_s"] = cpu_s(t_cpu0)
            show([f"stage {k}: {v} s" for k, v in walls.items()] +
                 [f"flow stopped after synthesis: {unclocked} of {pins} register clock pins see no clock "
                  f"and {unconstrained} endpoints have no constraint (see {reports / 'kd_early_check.log'}); "
                  "no slack, DRC or violation figure is printed"])
            return 0
        if a.through == "check":
            f["unclocked_register_pins"] = unclocked
            f["unconstrained_endpoints"] = unconstrained
            f["register_clock_pins"] = pins
            f["wall_s"] = round(time.time() - t0, 1)
            f["cpu_s"] = cpu_s(t_cpu0)
            show([f"stage {k}: {v} s" for k, v in walls.items()] +
                 ["flow run through the early check alone (--through check): floorplan, placement, "
                  "clock tree, routing and the final timing were not run, and no slack, DRC or "
                  "violation figure is printed"])
            return 0
        for name in ("floorplan", "place", "cts", "route", "final", "sta"):
            walls[name] = stage(name, work, a.cores)
        sta = {c: corner_sta(reports, c) for c in CORNERS}
        for c in CORNERS:
            if sta[c]["register_clock_pins"] == 0:
                raise Unread(f"the final timing at the {c} corner found no register clock pin")
        drc = drc_count(reports, logs)
    except Unread as e:
        f["wall_s"] = round(time.time() - t0, 1)
        f["cpu_s"] = cpu_s(t_cpu0)
        show([f"stage {k}: {v} s" for k, v in walls.items()] + [f"flow FAIL: {e}"])
        return 1

    f["unclocked_register_pins"] = int(max([unclocked] + [sta[c]["unclocked_register_pins"] for c in CORNERS]))
    f["unconstrained_endpoints"] = int(max([unconstrained] + [sta[c]["unconstrained_endpoints"] for c in CORNERS]))
    for c in CORNERS:
        f[f"{c}_setup_slack_ps"] = sta[c]["setup_slack_ps"]
        f[f"{c}_hold_slack_ps"] = sta[c]["hold_slack_ps"]
    f["setup_slack_ps"] = min(sta[c]["setup_slack_ps"] for c in CORNERS)
    f["hold_slack_ps"] = min(sta[c]["hold_slack_ps"] for c in CORNERS)
    f["drc_violations"] = drc
    for c in CORNERS:
        f[f"{c}_drv_violations"] = int(sum(sta[c][k] for k in ("max_slew_violations", "max_cap_violations",
                                                                "max_fanout_violations")))
    f["drv_violations"] = sum(f[f"{c}_drv_violations"] for c in CORNERS)
    f["cells"] = int(sta["slow"]["cells"])
    f["core_area_um2"] = sta["slow"]["core_area_um2"]
    f["utilisation_pct"] = sta["slow"]["utilisation_pct"]
    f["wall_s"] = round(time.time() - t0, 1)
    f["cpu_s"] = cpu_s(t_cpu0)
    show([f"stage {k}: {v} s" for k, v in walls.items()])
    (work / "figures.json").write_text(json.dumps(f, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
