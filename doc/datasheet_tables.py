"""Writes the datasheet's result tables (doc/datasheet_results.rst) from one signoff run.

    python3 doc/datasheet_tables.py --run DIR --name "the clean-clone CI of abc1234, 2026-..." \
        [--out doc/datasheet_results.rst]

DIR is a finished `signoff run signoff/lane.toml` folder (build/signoff/lane of a clone): every
figure is read from its benches' command logs (spec/BENCH/CORNER/command.log, 'name = number'
lines), one column a corner. A figure that a table names and the log lacks stops the script
with its name: it never writes a blank or a zero for it. Run by hand after a CI; never in CI.
"""
import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")

# (label, bench, keys, format, limit, source); keys joined by "; " in one cell, each at
# every corner of the bench, written tt / ss / ff (a one-corner bench: its corner alone)
LANE = [
    ("PRBS7 errors, both ways, 127 bits each, 15 neighbours switching", "lane", ["errors"], "{:.0f}", "0", "schematic"),
    ("bits compared (the direction with fewer)", "lane", ["bits_checked"], "{:.0f}", ">= 127", "schematic"),
    ("eye height at the slicer input (line - vref), mV", "lane", ["eye_height_mv"], "{:.1f}", ">= 60", "schematic"),
    ("eye width at each slicer's calibrated threshold, UI", "lane", ["eye_width_ui"], "{:.3f}", ">= 0.45", "schematic"),
    ("coded sampling instant from the eye centre, worse slicer, ps", "lane", ["sampling_offset_ps"], "{:.2f}", "<= 3", "schematic"),
    ("forwarded clock to data skew at the far pad, ps", "lane", ["tx_skew_ps"], "{:.2f}", "<= 3", "schematic"),
    ("forwarded clock paused by its enable: odd intervals at the far clock receiver", "lane", ["fwd_odd_edges"], "{:.0f}", "0 (project)", "schematic"),
    ("  ck8 cycles missing there; beyond whole word clocks", "lane", ["fwd_pause_cycles", "fwd_pause_off_word"], "{:.0f}", ">= 4; 0 (project)", "schematic"),
    ("  restart after the enable's rise; stop after its fall, word clocks", "lane", ["fwd_restart_words", "fwd_stop_words"], "{:.2f}", "<= 2.5 (project); (printed)", "schematic"),
    ("  the far receiver's input in the pause, nearest its way back, mV", "lane", ["fwd_pause_input_mv"], "{:.1f}", "(printed)", "schematic"),
    ("local supply noise, peak to peak, mV", "lane", ["supply_noise_mv"], "{:.1f}", "<= 60", "schematic"),
    ("energy: one end's TX, RX and clock path / 16 Gb/s, pJ/bit", "lane", ["energy_pj_bit"], "{:.3f}", "<= 0.8 at tt", "schematic"),
    ("residual echo, far end idle, at the model's worst phase, mV", "lane", ["residual_echo_mv"], "{:.1f}", "<= 25", "schematic"),
    ("the RTL's echo codes above the model's least peak (echo_gap), mV", "lane", ["echo_gap_mv"], "{:.2f}", "<= 2 (project)", "logic, model"),
    ("the lane's amplitude residual on steady own bits; the model's, mV", "lane", ["residual_amp_mv", "residual_amp_model_mv"], "{:.2f}", "within one ec step (R-12)", "schematic; model"),
    ("the same on decisions whose next own edge has begun; the model's, mV", "lane", ["residual_amp_edge_mv", "residual_amp_edge_model_mv"], "{:.2f}", "(printed)", "schematic; model"),
    ("model's eye error against the lane, %", "lane", ["model_eye_err_pct"], "{:.1f}", "<= 20", "model"),
    ("model's margin error against the lane, %", "lane", ["model_margin_err_pct"], "{:.1f}", "<= 20", "model"),
    ("training's outcome, end A; end B (1 = bidirectional)", "lane", ["rtl_mode_a", "rtl_mode_b"], "{:.0f}", "1 (project)", "logic on the model"),
    ("model's timing margin at an estimated BER of 1e-12, UI", "blocks", ["model_tmargin_ui"], "{:.3f}", ">= 0.2", "model"),
    ("model's worst-case eye height (PRBS7 templates), mV", "blocks", ["model_eye_height_mv"], "{:.1f}", ">= 60", "model"),
    ("slicer offset after calibration, worst of 30 seeds and three levels, mV", "offset", ["offset_trimmed_mv"], "{:.2f}", "<= 12", "schematic"),
    ("drv: worst distance from 50 ohm (high, low, idle), %", "drv", ["drv_z_err_pct"], "{:.1f}", "<= 10 (project)", "schematic"),
    ("drv: own edge 10-90 %, rise; fall, ps", "drv", ["drv_edge_rise_ps", "drv_edge_fall_ps"], "{:.1f}", "20-30", "schematic"),
    ("delay line: range; largest step, ps", "blocks", ["dly_range_ps", "dly_step_max_ps"], "{:.2f}", "1 UI + 2 steps or more (project); <= 2", "schematic"),
    ("clk_buf: skew, ps; duty, %", "blocks", ["clkbuf_skew_ps", "clkbuf_duty_pct"], "{:.2f}", "<= 1; 48-52", "schematic"),
    ("ck8_buf: skew, ps; duty, %", "blocks", ["ck8buf_skew_ps", "ck8buf_duty_pct"], "{:.2f}", "<= 1; 48-52", "schematic"),
    ("clk_rx's still wire: output edges, far clock held", "blocks", ["clkrx_still_toggles"], "{:.0f}", "0 (project)", "schematic"),
    ("des8: least setup or hold margin, ps", "blocks", ["des8_margin_ps"], "{:.2f}", ">= 10 (project)", "schematic"),
    ("far pad's raw reflection at the sampling instants, mV", "reflection", ["refl_at_centre_mv"], "{:.1f}", "stretch 4", "schematic"),
]

ENERGY = [  # each block on its own deck (the blocks bench), microwatts
    ("drv (with its predriver)", "drv_power_uw"), ("predriver alone", "drv_power_predrv_uw"),
    ("clk_tx (the forwarded clock's driver)", "clk_tx_power_uw"),
    ("replica", "replica_power_uw"), ("efir (the echo FIR)", "echo_efir_power_uw"),
    ("ser8", "ser8_power_uw"), ("des8", "des8_power_uw"), ("one slicer", "slicer_power_uw"),
    ("clock path (clk_rx, dly, clk_buf)", "clkpath_power_uw"), ("ck8_buf", "ck8buf_power_uw"),
]

MODEL = [
    ("estimated BER at the coded phase (the worst of 16 phases)", "blocks", ["model_ber_estimate"], "{:.1e}"),
    ("amplitude noise sigma_A (slicer noise and supply), mV rms", "blocks", ["model_sigma_a_mv"], "{:.2f}"),
    ("timing noise sigma_T (0.8 ps RJ an edge, data and clock, and supply), ps rms", "blocks", ["model_sigma_t_ps"], "{:.2f}"),
    ("the lane's transistor bits simulated", "lane", ["sim_bits"], "{:.0f}"),
]

WIRE = [
    ("eye height; width, the loads doubled", ["eye_height_mv", "eye_width_ui"], "{:.3g}"),
    ("vertical margin: doubled; as drawn, mV", ["vmargin_mv", "x1_vmargin_mv"], "{:.1f}"),
    ("timing margin: doubled; as drawn, ps", ["tmargin_ps", "x1_tmargin_ps"], "{:.2f}"),
    ("residual echo, the loads doubled, mV; the model's peak there", ["residual_echo_mv", "residual_model_peak_mv"], "{:.1f}"),
    ("training's outcome, end A; end B", ["rtl_mode_a", "rtl_mode_b"], "{:.0f}"),
]

LOGIC = [
    ("cocotb cases; failures", "logic", ["cases", "failures"], "{:.0f}"),
    ("cells after synthesis (yosys, generic)", "logic", ["synth_cells"], "{:.0f}"),
    ("echo-phases case's gap, worst of 16 phases, mV", "logic", ["echo_gap_mv"], "{:.2f}"),
    ("the flow's synthesis (asap7, mapped to the slow library): cells", "flow", ["synth_cells"], "{:.0f}"),
    ("the flow: register clock pins with no clock; endpoints with no constraint (synthesised and routed)", "flow",
     ["unclocked_register_pins", "unconstrained_endpoints"], "{:.0f}"),
    ("the routed layout, 5 % derate: setup slack at ss; at ff, ps", "flow", ["slow_setup_slack_ps", "fast_setup_slack_ps"], "{:.1f}"),
    ("the routed layout: hold slack at ss; at ff, ps", "flow", ["slow_hold_slack_ps", "fast_hold_slack_ps"], "{:.1f}"),
    ("the router's DRC violations; slew, capacitance and fanout violations at ss and ff", "flow",
     ["drc_violations", "drv_violations"], "{:.0f}"),
    ("the routed layout's cells (no fill, decap or tap)", "flow", ["cells"], "{:.0f}"),
    ("the routed layout's use of the core, %", "flow", ["utilisation_pct"], "{:.1f}"),
]

NUM = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_logs(run):
    figs = {}
    for log in sorted(Path(run, "spec").glob("*/*/command.log")):
        d = {}
        for line in log.read_text(errors="replace").splitlines():
            m = NUM.match(line)
            if m:
                try:
                    d[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
        figs[(log.parent.parent.name, log.parent.name)] = d
    return figs


def cell(figs, bench, keys, fmt, corners=CORNERS):
    parts = []
    for k in keys:
        vals = []
        for c in corners:
            if (bench, c) not in figs:
                continue
            if k not in figs[(bench, c)]:
                sys.exit(f"datasheet_tables: {bench} at {c} printed no {k}")
            vals.append(fmt.format(figs[(bench, c)][k]))
        if not vals:
            sys.exit(f"datasheet_tables: no log of bench {bench}")
        parts.append(" / ".join(vals))
    return "; ".join(parts)


def table(title, header, rows):
    w = [max(len(r[i]) for r in [header] + rows) for i in range(len(header))]
    line = " ".join("=" * x for x in w)
    out = [title, "", line, " ".join(h.ljust(x) for h, x in zip(header, w)).rstrip(), line]
    out += [" ".join(v.ljust(x) for v, x in zip(r, w)).rstrip() for r in rows]
    return out + [line, ""]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True)
    ap.add_argument("--name", required=True)
    ap.add_argument("--out", default=str(Path(__file__).with_name("datasheet_results.rst")))
    a = ap.parse_args()
    figs = read_logs(a.run)
    o = [".. Generated by doc/datasheet_tables.py from " + a.name + "; do not edit by hand.", ""]
    o += [f"Every figure below comes from {a.name}, read from its benches' logs; values are "
          "written tt / ss / ff where the bench runs at three corners.", ""]
    o += table("**Results at the three corners**",
               ["figure", "tt / ss / ff", "limit", "source", "bench"],
               [[l, cell(figs, b, k, f), lim, s, b] for l, b, k, f, lim, s in LANE])
    rows = [[l, cell(figs, "blocks", [k], "{:.0f}")] for l, k in ENERGY]
    rows.append(["the lane, one end in all (bidirectional PRBS7, the lane bench), mW",
                 cell(figs, "lane", ["power_mw"], "{:.2f}")])
    o += table("**Power by block, uW** (each block on its own deck of the blocks bench, under that "
               "deck's stimulus; the lane's total is the lane bench's)",
               ["block", "tt / ss / ff"], rows)
    o += table("**The model's estimates** (every error rate is an estimate of the "
               "peak-distortion model, never a count)",
               ["figure", "tt / ss / ff"], [[l, cell(figs, b, k, f)] for l, b, k, f in MODEL])
    o += table("**Doubled wire loads at ss** (the summing node's and slicer inputs' loads x2)",
               ["figure", "ss"], [[l, cell(figs, "wireload", k, f, ("ss",))] for l, k, f in WIRE])
    rows = []
    for l, b, k, f in LOGIC:
        if not any(bb == b for bb, _ in figs):
            sys.exit(f"datasheet_tables: no log of bench {b}")
        rows.append([l, cell(figs, b, k, f, ("tt",))])
    o += table("**Logic** (the cocotb bench and the whole flow, bench flow, with its routed "
               "figures; the section on the logic's layout gives the runs by hand beside them)",
               ["figure", "value"], rows)
    Path(a.out).write_text("\n".join(o))
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
