"""Bench `offset`: the slicer's offset after calibration over 30 fixed mismatch seeds.

For each seed s in bench/blocks/slicer.py OFFSET_SEEDS (1..30), every transistor of
cells/rx/slicer.sp gets delvtrand = 27 mV/sqrt(nfin) * z (mismatch(s), numpy's default_rng(s)).
On that slicer, at this corner, with an ideal 8 GHz clock and ideal inputs:
  1. the offset calibration of the project's interface contract, on transistors: cal = 1, inputs at VDD/4,
     SAR on tl (MSB first from code 0, keep a bit when the decision is 0); inputs at 3VDD/4, SAR
     on th the same way; both once more from code 0 with the other trim at its found value.
     Every SAR step is one decision of the simulated slicer (it is noiseless, so the contract's
     majority of N equal decisions is that decision); cal_fail as the contract's step 4;
  2. with cal = 0 and the codes found, the offset at VDD/4, VDD/2 and 3VDD/4 by bisection of
     the input difference (0.5 mV bins, 0.25 mV at the reported bin centre; a bin at the edge
     of its window is searched again, wider);
  3. the untrimmed offset (codes 32/32) at the three levels the same way, an informative
     figure: 4 mV bins (+-2 mV at the reported bin centre) in +-16 mV, +-64 mV at an edge.
The seeds run in groups, one ngspice process a group, each seed one continuous transient
stopped at every decision (codes and inputs altered while it is stopped); its first rising
edge of ck is the first SAR decision, and it keeps q only. The 2 ps step and the decisions up
to the trimmed offsets stay as they are: a threshold moves by 0.04 to 0.21 mV from 2 to 3 ps
steps and by up to 0.05 mV with the decision before it (seed 1, tt), either of which moves
0.5 mV bins (the failure note "Offset bench: 436 CPU s at tt against 5 minutes").
Prints offset_trimmed_mv (worst |offset| over seeds and levels), samples, untrimmed_worst_mv,
trimmed_worst_{lo,mid,hi}_mv, untrimmed_worst_{lo,mid,hi}_mv, cal_fail, cpu_s.
Usage: python3 bench/offset.py [--groups N] [--seeds a,b,...]
"""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "blocks"))
import kd                      # noqa: E402
import slicer as sl            # noqa: E402

SIGMA = sl.SIGMA_MV_SQRT_FIN
LV = sl.LEVELS
RAW_HALF_MV, RAW_STEPS = 16, 3      # untrimmed search: +-16 mV in 4 mV bins (+-64 mV at an edge)


def seed_block(seed):
    """Control lines for one seed: mismatch, one continuous run, calibration, offsets."""
    L = [f"* ---- seed {seed}", "setplot const"] + sl.ctl_mismatch(sl.mismatch(seed, SIGMA))
    # the run stops 15 ps in, 35 ps before the first edge (where every later stop falls in
    # its period), so the first rising edge of ck (55 ps) is the first SAR decision
    # save (after the reset, which clears it): the run keeps q only, all that a decision reads
    L += ["alter vcal dc = 0", "reset", "save v(q)", "let kdec = 0", "stop when time > 15p",
          f"tran 2p {140 + 125 * 140}p 0 2p", "let zero = 0", "let c32 = 32"]
    L += sl.ctl_code("tl", "c32") + sl.ctl_code("th", "c32")
    # 1. calibration, two passes, cal = 1
    L += ["alter vcal dc = $&vddv"]
    for p in (1, 2):
        L += sl.ctl_sar("tl", LV["lo"], "ctl") + sl.ctl_sar("th", LV["hi"], "cth")
        L += [f'echo "s{seed}_pass{p}_tl = $&ctl"', f'echo "s{seed}_pass{p}_th = $&cth"']
    # cal_fail (contract, step 4): a final code at a range end whose decision still points past it
    L += ["let cfail = 0"]
    for trim, var, lvl in (("tl", "ctl", "lo"), ("th", "cth", "hi")):
        L += [f"let vdv = 0"] + sl.ctl_inputs(LV[lvl]) + sl.ctl_code(trim, var)
        L += [f"if {var} gt 62.5", "  let cfail = cfail + 1", "end",
              f"if {var} lt 0.5"] + ["  " + l for l in sl.ctl_decide()] + [
              "  if qq gt 0.5", "    let cfail = cfail + 1", "  end", "end"]
    L += sl.ctl_code("tl", "ctl") + sl.ctl_code("th", "cth")
    L += ["alter vcal dc = 0", f'echo "s{seed}_tl = $&ctl"', f'echo "s{seed}_th = $&cth"',
          f'echo "s{seed}_calfail = $&cfail"']
    # 2. trimmed offsets, cal = 0 (windows widened when the result sits on an edge)
    for lvl, f in LV.items():
        half = 8 if lvl != "mid" else 16
        steps = 5 if lvl != "mid" else 6
        L += widened(f"s{seed}_trim_{lvl}", f, half, steps)
    # 3. untrimmed
    L += sl.ctl_code("tl", "c32") + sl.ctl_code("th", "c32")
    for lvl, f in LV.items():
        L += widened(f"s{seed}_raw_{lvl}", f, RAW_HALF_MV, RAW_STEPS)
    L += ["destroy all"]
    return L


def widened(name, level, half, steps):
    """Bisection in +-half mV; if the result lies in an edge bin, once more in +-4*half."""
    bin_mv = 2 * half / 2 ** steps
    L = sl.ctl_bisect(name + "_a", level, "zero", half, steps)
    L += [f"let edge = abs(offv) gt {half - bin_mv}", "if edge gt 0.5"]
    L += ["  " + l for l in sl.ctl_bisect(name + "_b", level, "zero", 4 * half, steps + 2)]
    L += ["end", f'echo "{name} = $&offv"']
    return L


def deck(seeds):
    """One group's deck (a template for kd.render)."""
    L = [f"offset bench: seeds {seeds[0]}..{seeds[-1]}, delvtrand sigma {SIGMA:g} mV/sqrt(nfin)",
         ".include @HEADER@", ".include @NETLIST@", ".param ckv0=0 acp=0 acn=0"]
    tr = sl.transistors()
    for i in range(0, len(tr), 40):
        L.append(".param " + " ".join(f"p_{p}=0" for p, _ in tr[i:i + 40]))
    L += sl.sources()
    L += ["Vpa inp1 0 0", "Vna inn1 0 0", sl.instance(), ".control",
          "op", "let vdd0 = v(vdd)", 'set vddstr = "$&vdd0"', "destroy all", "setplot const",
          "let vddv = $vddstr"]
    for s in seeds:
        L += seed_block(s)
    L += ["echo KD_DONE", ".endc", ".end"]
    return "\n".join(L) + "\n"


def run_group(work, gi, seeds):
    d = Path(work) / f"offset_g{gi}"
    figs, _ = kd.run(kd.render(deck(seeds), d), d, "offset", timeout=3600)
    return figs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--groups", type=int, default=2, help="ngspice processes (one thread each)")
    ap.add_argument("--seeds", default=None, help="comma-separated seeds (default: the 30 fixed)")
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "/tmp/kd_slicer/offset"))
    a = ap.parse_args()
    seeds = [int(x) for x in a.seeds.split(",")] if a.seeds else list(sl.OFFSET_SEEDS)
    # an absolute folder: the decks' .include lines name files in it (make offset passes a
    # relative one)
    work = (Path(a.work) / f"offset_{kd.corner()['name']}" if not os.environ.get("SIGNOFF_DIR")
            else Path(a.work)).resolve()
    groups = [seeds[i::a.groups] for i in range(a.groups) if seeds[i::a.groups]]
    t0, w0 = os.times(), time.time()
    with ThreadPoolExecutor(len(groups)) as ex:
        res = list(ex.map(lambda g: run_group(work, g[0], g[1]), enumerate(groups)))
    t1 = os.times()
    figs = {k: v for r in res for k, v in r.items()}
    need = [f"s{s}_{k}" for s in seeds for k in
            ["tl", "th", "calfail"] + [f"{w}_{l}" for w in ("trim", "raw") for l in LV]]
    gone = [k for k in need if k not in figs]
    if gone:
        raise kd.SimError(f"offset: figures missing from the runs: {gone[:5]} ...")
    tw = {l: max(abs(figs[f"s{s}_trim_{l}"]) for s in seeds) for l in LV}
    rw = {l: max(abs(figs[f"s{s}_raw_{l}"]) for s in seeds) for l in LV}
    cpu = (t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)
    for s in seeds:
        print(f"seed {s:2d}: codes tl {figs[f's{s}_tl']:.0f} th {figs[f's{s}_th']:.0f}"
              f"{' CAL_FAIL' if figs[f's{s}_calfail'] else ''}; untrimmed "
              + " ".join(f"{figs[f's{s}_raw_{l}']:+6.2f}" for l in LV) + " mV; trimmed "
              + " ".join(f"{figs[f's{s}_trim_{l}']:+6.2f}" for l in LV) + " mV")
    print(f"offset_trimmed_mv = {max(tw.values()):.3f}")
    print(f"samples = {len(seeds)}")
    print(f"untrimmed_worst_mv = {max(rw.values()):.3f}")
    for l in LV:
        print(f"trimmed_worst_{l}_mv = {tw[l]:.3f}")
    for l in LV:
        print(f"untrimmed_worst_{l}_mv = {rw[l]:.3f}")
    print(f"cal_fail = {int(sum(figs[f's{s}_calfail'] > 0 for s in seeds))}")
    print(f"sigma_mv_sqrt_fin = {SIGMA:g}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - w0:.1f}")


if __name__ == "__main__":
    main()
