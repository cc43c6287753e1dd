#!/usr/bin/env python3
"""kapok-duplex lane bench: the one script of the architecture, section 6 Benches.

    python3 bench/lane.py blocks     every block measured on transistors, then the model
    python3 bench/lane.py lane       the decks the model is made from, the model, the
                                     logic's training on it, and the corner's whole
                                     transistor lane on its codes
    python3 bench/lane.py wireload   the lane's chain twice, with the summing node's and
                                     the slicer inputs' wire loads as drawn (wlx = 1) and
                                     doubled (wlx = 2), and the change in margins
    python3 bench/lane.py drv        drv's impedance code: the code's sweep and drv at the
                                     picked code (the blocks bench's first decks), for
                                     the rows on the code and the fault aimed at them
    python3 bench/lane.py plot --work DIR    the eye of a finished lane run (doc/img)

Under signoff the corner, header and netlist come from its environment; by hand
the corner is tt (or KD_CORNER) and bench/kd.py writes the header. Every figure
printed as 'name = number' comes from a simulation or a model run made in this
run: benches share no results and write no cache.

The chain at one corner (the architecture, sections 5 and 6; the design review
R-3, R-5, R-7, R-12):
  1. blocks: every block deck (lane: the decks the model is made from), a short
     supply deck among them; their figures go into figures.json in this run's
     folder;
  2. the model made from figures.json: the delay code, the starting codes,
     model_tmargin_ui and model_eye_height_mv;
  3. (lane) the real RTL trains on that model (tests/logic/train.py: two
     kd_top instances on Icarus, the model between them) at 16 phases of own
     edges against the sampling instants, with the lane's stated slicer
     mismatch seed; the model evaluates each phase's residual echo at its
     codes and the worst phase goes on;
  4. (lane) the transistor lane on exactly end A's codes at that phase: far
     end idle (residual echo at the decision instants of both slicers, split
     into the line's own response, each tap and the rest), then PRBS7 both
     ways with the fifteen neighbours (errors against the launched sequences,
     eye, sampling offset of the worse slicer, transmit skew, supply noise,
     energy), and the model's eye and margins over the same sequences.

The eye's height is read at the best shift (the locked row eye_height), its
width at each decision's calibrated threshold (R-20, the locked row
eye_width): the threshold of the slicer that decided, at its trims, at the
level its inputs sit at, from the model's slicer figures of the run
(eye_width_zero_ui keeps the width at zero). The far-idle run gives each
slicer's realised decision instant after its clock's crossing beside the
model's, the slicer deck's aperture centre (R-17: decision_realised_sa0_ps,
decision_realised_sa1_ps, decision_model_ps).
"""
import argparse
import importlib.util
import json
import os
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kd  # noqa: E402

ROOT = kd.ROOT
sys.path.insert(0, str(ROOT))
UI, TCK = kd.UI, kd.TCK
# the cores this process may run on (its affinity, which a CI runner may narrow)
WORKERS = int(os.environ.get("KD_WORKERS", str(len(os.sched_getaffinity(0)))))

N_CMP = 127                 # bits compared, and own bits under the residual echo
N_PHASES = 16               # phases of own edges across a UI (the architecture, section 2)
T_SETTLE = 1.3e-9           # start to settled rails and wires: line - vref within 3.1 mV of a run
                            # with 2 ns more history (tt, the failure note 'Lane: an operating point that converges one way and not another')
T_CK8 = 100e-12             # the switch PLL's first rising crossing in the lane deck
# the PLL pair's edges (15 ps 20-80 %, as the far end's: 25 ps 0-100 % on a linear ramp) and
# each phase's stated source resistance (a fixture: not scaled by the corner)
PLL_EDGE, PLL_R = 25e-12, 100.0
# ck8_buf's delay from the PLL's crossing to ck8's, about (the ck8buf deck: 19.7 / 24.0 /
# 17.0 ps at tt / ss / ff, by hand): where ck8's edges fall for the word launch and the
# neighbours' switching, each with tens of ps to spare
CK8_BUF_DLY = 20e-12
T_FAR_MIN = 300e-12         # the far end launches no earlier (its clock's first edge)
# ck2tx's falls, where clk_tx takes the forwarded clock's enable: 250 ps after its rises
# (about 50 ps after ck8's at tt, lane_deck; 30 ps later at ss)
T_CK2_FALL = T_CK8 + CK8_BUF_DLY + 50e-12 + 2 * TCK
# the lane deck's maximum internal step (1 ps output grid). Its sources set no
# breakpoints (bpwl), so nearly every step is this long: at 1.7 ps line - vref,
# the decision instants and the far pad's skew lie as close to a 0.5 ps run as
# the breakpoint-led 2 ps steps did, with 15 % (PRBS) and 8 % (far end idle)
# fewer Newton iterations (the failure note "Lane: three CPU seconds a
# simulated bit, against the plan's one", Third look)
T_MAX = 1.7e-12
# ways to the lane deck's start, tried in this order: "uic" starts the
# transient from stated initial conditions with no operating point (the
# supply network charged, the dividers in their stated state, clk_rx's
# mid-level at VDD/2, every other node at 0 V); a number is an operating point
# with that shunt from every node to ground in ohm and the dividers' state
# held by .ic (the failure note 'Lane: an operating point that converges one way and not another')
OP_WAYS = ["uic", 1e9, 1e12, 1e10]
# the clock-path deck's walk over the 64 delay codes: code 0 from CLK_T0_PS, each
# code's window ends at the first clock period after its edge has reached ck,
# CLK_WIN_PS at most
CLK_T0_PS, CLK_WIN_PS = 250, 500


# ---------------------------------------------------------------- sequences

def prbs7(n, seed=0x7F, invert=False):
    """x^7 + x^6 + 1, n bits from a non-zero seed; role B sends it inverted."""
    assert seed & 0x7F, "PRBS7 seed must be non-zero"
    s, out = seed & 0x7F, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b ^ int(invert))
    return np.array(out, dtype=int)


def best_lag(rx, tx, nbits, lags):
    """(errors, lag) of rx[:nbits] against the launched tx at the best lag."""
    best = None
    for lag in lags:
        if lag < 0 or lag + nbits > len(tx) or nbits > len(rx):
            continue
        e = int(np.sum(rx[:nbits] != tx[lag:lag + nbits]))
        if best is None or e < best[0]:
            best = (e, lag)
    if best is None:
        raise kd.SimError("no lag fits the compared window")
    return best


# ---------------------------------------------------------------- PWL writers

def wrapped(head, body):
    """head, then body's space-separated tokens, on continuation lines of
    about 200 characters, closed by ' )'."""
    lines, cur = [], head
    for tok in body.split(" "):
        if len(cur) > 200:
            lines.append(cur)
            cur = "+"
        cur += " " + tok
    lines.append(cur + " )")
    return "\n".join(lines)


def pwl(name, node, pts, ref="0"):
    body = " ".join(f"{t * 1e12:.4f}p {v:.5g}" for t, v in pts)
    return wrapped(f"{name} {node} {ref} PWL(", body)


def bpwl(name, node, pts, ref="0"):
    """The same waveform as pwl() from a behavioural source, B<name> with
    V = pwl(time, ...) (I = for a name that starts with I). A PWL source
    makes each of its corners a breakpoint, and ngspice cuts the step after
    every breakpoint to a tenth of the last one and to first order; the
    lane's sources have 4 to 7 corners a UI between them, which cost a third
    of its time points (the failure note "Lane: three CPU seconds a simulated
    bit, against the plan's one", Third look). ngspice's pwl() carries its first and last segments
    on as straight lines, where a PWL source holds its end values: the list
    gets a last point 1 s on at the last value, so that it holds too."""
    pts = list(pts) + [(pts[-1][0] + 1.0, pts[-1][1])]
    if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])) or pts[0][0] != 0.0:
        raise kd.SimError(f"{name}: a pwl() list must start at 0 and rise strictly in time")
    body = ", ".join(f"{t * 1e12:.4f}e-12, {v:.5g}" for t, v in pts)
    return wrapped(f"B{name} {node} {ref} {name[0].upper()} = pwl(time,", body)


def nrz_points(bits, t0, ui, edge, lo, hi, v0=None):
    """NRZ waveform: bit k from t0 + k*ui, linear edges of `edge` (0-100 %)."""
    lvl = [hi if b else lo for b in bits]
    pts = [(0.0, lvl[0] if v0 is None else v0)]
    prev = pts[0][1]
    for k, v in enumerate(lvl):
        t = t0 + k * ui
        if v != prev:
            pts += [(t - edge / 2, prev), (t + edge / 2, v)]
            prev = v
    return pts


def pulse_points(v1, v2, td, tr, tf, pw, per, tstop):
    """The points of PULSE(v1 v2 td tr tf pw per) up to tstop."""
    pts, k = [(0.0, v1)], 0
    while td + k * per <= tstop:
        t = td + k * per
        pts += [(t, v1), (t + tr, v2), (t + tr + pw, v2), (t + tr + pw + tf, v1)]
        k += 1
    return pts


def clock_points(t_first, period, n, edge, vdd):
    """Square clock whose first edge (rising) is at t_first; mid-level before."""
    pts = [(0.0, vdd / 2)]
    for k in range(n):
        t = t_first + k * period / 2
        nv = vdd if k % 2 == 0 else 0.0
        pts += [(t - edge / 2, pts[-1][1]), (t + edge / 2, nv)]
    return pts


# ---------------------------------------------------------------- supply

def neighbours(tstop, t_ck8, switching, writer=pwl):
    """The fifteen neighbour lanes of the architecture, section 6: each its own
    0.2 ohm + 2 pH path, 40 pF decap with 0.2 ohm ESR, and 10 mA plus a 6 mA,
    30 ps pulse at each transition of its own seeded PRBS7 on this lane's
    transmit clock edges (switching), or 10 mA alone. writer: pwl (a current
    source) or bpwl (the same current from a behavioural source)."""
    out = []
    nbits = int(tstop / UI) + 2
    for k in range(15):
        path = (f"Rn{k} dv nv{k}a {{0.2*rscale}}\nLn{k} nv{k}a nv{k} 2p\n"
                f"Rn{k}s ds ns{k}a {{0.2*rscale}}\nLn{k}s ns{k}a ns{k} 2p\n"
                f"Cn{k} nv{k} nc{k} {{40p*cscale}}\nRc{k} nc{k} ns{k} {{0.2*rscale}}\n")
        if not switching:
            out.append(path + f"In{k} nv{k} ns{k} DC 10m")
            continue
        seq = prbs7(nbits, seed=(k * 9 + 5) % 127 + 1)
        pts = [(0.0, 10e-3)]
        for i in range(1, nbits):
            if seq[i] != seq[i - 1]:
                t = t_ck8 + i * UI
                pts += [(t, 10e-3), (t + 5e-12, 16e-3), (t + 25e-12, 16e-3), (t + 30e-12, 10e-3)]
        out.append(path + writer(f"In{k}", f"nv{k}", pts, ref=f"ns{k}"))
    return "\n".join(out)


def supply_net(tstop, t_ck8, switching, writer=pwl):
    return (ROOT / "bench/supply.sp").read_text().replace(
        "@NEIGHBOURS@", neighbours(tstop, t_ck8, switching, writer))


# ---------------------------------------------------------------- blocks

BLOCK_DECKS = ["clkpath", "replica", "drv", "clk_tx", "slicer", "ser8", "des8",
               "echo", "pulse", "supply", "ck8buf"]
# the figures each deck owns (a deck's other 'name = number' lines are its own measures)
BLOCK_PREFIX = {"drv": ("drv_",), "replica": ("replica_",), "clk_tx": ("clk_tx_",),
                "slicer": ("slicer_",), "clkpath": ("clkpath_", "dly_", "clkbuf_", "clkrx_"),
                "ser8": ("ser8_",), "des8": ("des8_",), "echo": ("echo_",),
                "pulse": ("pulse_",), "supply": ("supply_", "clkrx_still_", "clkrx_hyst_"),
                "ck8buf": ("ck8buf_",)}
# decks whose figures.json section a reader next to the deck writes
READERS = {"echo": "echo", "pulse": "pulse", "slicer": "slicer"}
# the decks the model is made from: the lane bench runs these alone (the
# blocks bench runs every deck)
MODEL_DECKS = ["clkpath", "slicer", "echo", "pulse", "supply"]


# ---- the impedance code z (the design review R-6): drv's four code bits, a static strap ----
Z_BITS = 4
# decks that hold drv (itself, in clk_tx, or its quarter copy, the replica's legs): they run
# at the corner's code, which the drv deck picks first (block_deck, run_blocks)
Z_DECKS = ("drv", "replica", "clk_tx", "echo", "pulse", "supply")


def z_nets(z, hi="vdd", lo="0"):
    """drv's code ports z0..z3 zb0..zb3 at code z, each tied to the net hi or lo (a strap:
    both polarities are ties, so the cells hold no code inverters)."""
    b = code_bits("z", z, Z_BITS, False)
    return " ".join([hi if x else lo for x in b] + [lo if x else hi for x in b])


def z_pick(figs):
    """The corner's impedance code from the drv_z deck's sweep: the code whose worst
    distance from 50 ohm over the high, low and idle impedances is least; on a tie
    the lower code (the weaker driver). Returns (code, that worst distance in %)."""
    best = None
    for z in range(1 << Z_BITS):
        try:
            zs = [figs[f"drv_z{z}_{s}_ohm"] for s in ("hi", "lo", "idle")]
        except KeyError as e:
            raise kd.SimError(f"drv_z: the sweep printed no {e.args[0]}") from None
        err = max(abs(x - 50.0) for x in zs) / 50.0 * 100.0
        if best is None or err < best[1]:
            best = (z, err)
    return best


def z_sweep():
    """The drv_z deck's control lines: at each code, one small-signal analysis of the
    three static copies (high, low, idle) and their impedances (Zout || 50 ohm read at
    the pad, the 50 ohm taken out)."""
    L = []
    for z in range(1 << Z_BITS):
        for k, b in enumerate(code_bits("z", z, Z_BITS, False)):
            L += [f"alter vz{k} dc = {'$vdv' if b else '0'}",
                  f"alter vzb{k} dc = {'0' if b else '$vdv'}"]
        L.append("ac lin 1 1meg 1meg")
        for s in ("hi", "lo", "idle"):
            L += [f"let zo = 1/(1/abs(v(pad_{s})) - 1/50)",
                  f'echo "drv_z{z}_{s}_ohm = $&zo"']
    return "\n".join(L)


# clk_rx's still wire in the supply deck: its output transitions are counted from here on
# (the mid-level wire's latch starts balanced at the operating point and resolves once)
T_STILL_PS = 500


def supply_fields(c):
    vdd = c["vdd"]
    bits = prbs7(70, seed=0x2B)
    pts = nrz_points(bits, 100e-12, UI, 12e-12, 0.0, vdd)
    pts_b = nrz_points(1 - bits, 100e-12, UI, 12e-12, 0.0, vdd)
    # behavioural sources, as the lane deck's (bpwl): the data's and the neighbours' corners,
    # about six a UI, set no breakpoints
    data = bpwl("Vdin", "din", pts, ref="vssl") + "\n" + bpwl("Vdinb", "dinb", pts_b, ref="vssl")
    return {"SUPPLY": supply_net(4e-9, 100e-12, True, bpwl), "DATA": data}


def deck_fields(name, c, z=None, slicer=None):
    """The fields a block deck's template needs beyond @HEADER@, @NETLIST@, @ROOT@;
    z: the corner's impedance code, for the decks that hold drv (Z_DECKS); des8 takes
    the slicer deck's figures of the same run (slicer)."""
    vdd = c["vdd"]
    if name == "drv_z":
        return {"SWEEP": z_sweep()}
    if name in Z_DECKS and z is None:
        raise kd.SimError(f"block deck {name} needs the impedance code z")
    if name == "des8":
        need = ["slicer_cq_fast_ps", "slicer_clk_to_q_ps"] + [f"slicer_tdec_{l}_ps" for l in ("lo", "mid", "hi")]
        gone = [k for k in need if k not in (slicer or {})]
        if gone:
            raise kd.SimError(f"des8 deck: the slicer deck's {gone} are missing")
        tf = slicer["slicer_cq_fast_ps"]
        ts = max(slicer[k] for k in need[1:])
        try:
            return reader("des8").fields(tf, ts)
        except ValueError as e:
            raise kd.SimError(str(e))
    if name == "supply":
        # Z: the straps on the local rails; ZS: on the shares circuit's moving rails
        return dict(supply_fields(c), Z=z_nets(z, "vddl", "vssl"), ZS=z_nets(z, "sdd", "scm"),
                    VDD=f"{vdd:g}", TSTILL=f"{T_STILL_PS:g}")
    if name in Z_DECKS:
        return {"Z": z_nets(z)}
    if name == "clkpath":
        # each bit ramps over 5 ps (the line's code bits) from its level before
        # the switch (bo) to its level after (bn), centred on v(tsw) in ns; the
        # deck sets bo, bn and tsw while the transient is stopped
        lines = ["Vtsw tsw 0 1e6",
                 "Bramp ramp 0 V = uramp((time - v(tsw)*1e-9)/5e-12 + 0.5)"
                 " - uramp((time - v(tsw)*1e-9)/5e-12 - 0.5)"]
        for i in range(6):
            lines.append(f"Vbo{i} bo{i} 0 0")
            lines.append(f"Vbn{i} bn{i} 0 0")
            lines.append(f"Vf{i} f{i} 0 {vdd * ((32 >> i) & 1):g}")
            lines.append(f"Bc{i} c{i} 0 V = v(ksel)*(v(bo{i}) + (v(bn{i}) - v(bo{i}))*v(ramp))"
                         f" + (1 - v(ksel))*v(f{i})")
        lines.append("Vksel ksel 0 1")
        return {"CODES": "\n".join(lines), "WIN": CLK_WIN_PS, "T0": CLK_T0_PS,
                "TSTOP": CLK_T0_PS + 64 * CLK_WIN_PS + 125}
    return {}


def block_deck(work, name, c, z=None, slicer=None, wlx=1.0):
    """One block's deck at this corner: (name, its figures, its run folder). A deck
    that holds drv runs at impedance code z; with none given, the drv deck of this
    folder picks it first (as run_blocks does). des8 is driven at the slicer's
    clock-to-q: slicer is the slicer deck's figures of the same run, or a future of
    them; without it (a run by hand) the slicer deck runs first. wlx: the factor on
    the summing node's and the slicer inputs' wire loads, for the decks that carry
    them (their .param wlx=@WLX@)."""
    if name == "drv":
        return drv_deck(work, c)
    if name in Z_DECKS and z is None:
        z = int(block_deck(work, "drv", c)[1]["drv_z_code"])
    return one_deck(work, name, c, z, slicer=slicer, wlx=wlx)


def one_deck(work, name, c, z=None, prefix=None, slicer=None, wlx=1.0):
    tpl = ROOT / "bench/blocks" / f"{name}.sp"
    if not tpl.exists():
        raise kd.SimError(f"block deck {tpl} is missing")
    if name == "des8":
        if slicer is None:
            slicer = block_deck(work, "slicer", c)[1]
        elif hasattr(slicer, "result"):
            slicer = slicer.result()[1]
    d = Path(work) / f"blk_{name}"
    f, _ = kd.run(kd.render(tpl, d, WLX=f"{wlx:g}", **deck_fields(name, c, z, slicer)), d, name)
    f = {k: v for k, v in f.items() if k.startswith(prefix or BLOCK_PREFIX[name])}
    if not f:
        raise kd.SimError(f"block deck {name} printed none of its figures")
    return name, f, d


def wlx_decks(decks):
    """The decks of the list that carry the summing node or the slicer inputs
    with their wire loads (a template with .param wlx=@WLX@); the others are
    the same deck at every wlx."""
    return [n for n in decks if "@WLX@" in (ROOT / "bench/blocks" / f"{n}.sp").read_text()]


def drv_deck(work, c):
    """drv at this corner: the drv_z deck sweeps the impedance code (drv_z<k>_hi_ohm,
    _lo_ohm, _idle_ohm), z_pick takes the corner's code, and the drv deck measures drv
    there (impedances, idle level, edges, power). drv_z_code is that code,
    drv_z_err_pct the worst distance from 50 ohm of the drv deck's three impedances,
    and drv_z_step_min_pct the least fall of an impedance from one code to the next
    (in % of it; negative where the code is not monotonic)."""
    _, fz, _ = one_deck(work, "drv_z", c, prefix=("drv_",))
    z, _ = z_pick(fz)
    fz["drv_z_step_min_pct"] = min(
        100.0 * (fz[f"drv_z{k}_{s}_ohm"] - fz[f"drv_z{k + 1}_{s}_ohm"]) / fz[f"drv_z{k}_{s}_ohm"]
        for s in ("hi", "lo", "idle") for k in range((1 << Z_BITS) - 1))
    _, f, d = one_deck(work, "drv", c, z)
    f.update(fz)
    f["drv_z_code"] = z
    zs = [f[f"drv_zout_{s}_ohm"] for s in ("hi", "lo", "idle")]
    f["drv_z_err_pct"] = max(abs(x - 50.0) for x in zs) / 50.0 * 100.0
    return "drv", f, d


def reader(name):
    """bench/blocks/<name>.py, whose read(folder, figs) gives its figures.json section."""
    path = ROOT / "bench/blocks" / f"{name}.py"
    if not path.exists():
        raise kd.SimError(f"reader {path} is missing")
    spec = importlib.util.spec_from_file_location(f"kd_blocks_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# the arrival run's running clock: the far end's 8 GHz clock from its mid-level, as the lane
# deck writes it (clock_points, 25 ps 0-100 % edges); its rising edges from ARR_FIRST on are
# timed, by when the wire's response to the start has died away (ARR_EDGES of them)
ARR_T0, ARR_FIRST, ARR_EDGES = 100e-12, 8, 8


def arrival(c, work):
    """The far end's clock launch to this end's clock pad on the lane's own
    fixtures, on a running clock: the far end's 8 GHz clock from its
    mid-level (the lane deck's source: clock_points, 25 ps edges) through its
    50 ohm and 150 fF pad, the trace and this end's pad, ending open, the
    wire at rest at VDD/2 before the first edge as in the lane; the mean over
    ARR_EDGES rising edges, from the ARR_FIRST-th on, of the pad's rising
    VDD/2 crossing less the source's. (Timed on the clock's first step from
    rest, the pad crossed 3.4 to 4.0 ps later than on the running clock of
    the lane: the failure note 'Lane: the coded sampling instant early at ss
    and late at ff'.) The far data's timing is the pulse deck's, measured
    with this end's idle driver terminating the line (model.far).
    Returns clock_wire_ps."""
    v = c["vdd"]
    n = ARR_FIRST + ARR_EDGES + 1
    src = pwl("Vc", "s", clock_points(ARR_T0, TCK, 2 * n, 25e-12, v))
    tstop = ARR_T0 + n * TCK
    # the source's k-th rising edge is centred on ARR_T0 + k TCK (its VDD/2 crossing); the
    # pad's crossing is the first rising one after it (the wire is shorter than a period).
    # Counted from the start instead (rise=k+1), the pad's wander about VDD/2 before the
    # first edge added crossings at ff
    meas = [f"meas tran tc{k} when v(cc)={v / 2:.5f} rise=1 td={(ARR_T0 + k * TCK) * 1e12:.4f}p"
            for k in range(ARR_FIRST, ARR_FIRST + ARR_EDGES)]
    tot = " + ".join(f"(tc{k} - {(ARR_T0 + k * TCK) * 1e12:.4f}e-12)"
                     for k in range(ARR_FIRST, ARR_FIRST + ARR_EDGES))
    deck = f"""* the far end's running clock from launch to this end's clock pad
.include @HEADER@
.include {ROOT}/bench/channel.sp
.include {ROOT}/cells/common/pad.sp
{src}
Rc s fc 50
Cc fc 0 150f
xcc fc cp 0 channel
xpc cp cc 0 pad
.tran 0.25p {tstop * 1e12:.1f}p
.control
run
{chr(10).join(meas)}
let dck = ({tot})/{ARR_EDGES}*1e12
echo "arrival_clock_ps = $&dck"
echo KD_DONE
.endc
.end
"""
    f, _ = kd.run(kd.render(deck, work / "arrival"), work / "arrival", "arrival")
    return f["arrival_clock_ps"]


def run_blocks(c, work, decks=BLOCK_DECKS):
    """The block decks and the arrival run side by side; returns (figs, figures.json dict)."""
    # the drv deck first: it picks the corner's impedance code z, at which every deck
    # that holds drv runs (and the lane deck: figures.json "drv")
    res = {"drv": block_deck(work, "drv", c)}
    z = int(res["drv"][1]["drv_z_code"])
    rest = [n for n in decks if n != "drv"]
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        # des8 waits for the slicer's figures: submitted after it, it starts after it
        futs = {n: ex.submit(block_deck, work, n, c, z) for n in rest if n != "des8"}
        f_arr = ex.submit(arrival, c, work)
        if "des8" in rest:
            futs["des8"] = ex.submit(block_deck, work, "des8", c, z, futs.get("slicer"))
        res.update({n: futs[n].result() for n in rest})
        arr = f_arr.result()
    return figures_json(c, work, decks, res, arr)


def run_blocks_wlx(c, work1, work2, decks, wlx2):
    """(wireload) The decks at wlx = 1 into work1 and, side by side, those that
    take wlx again at wlx2 into work2; a deck without wire loads of its own
    on those nets is the same deck at both and runs once, as does the arrival
    run. Returns ((figs, figures.json dict) at wlx = 1, the same at wlx2)."""
    # the drv deck first, once: its impedance code z holds at both factors (drv
    # carries neither net's wire load)
    res1 = {"drv": block_deck(work1, "drv", c)}
    z = int(res1["drv"][1]["drv_z_code"])
    rest = [n for n in decks if n != "drv"]
    again = wlx_decks(rest)
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        f1 = {n: ex.submit(block_deck, work1, n, c, z) for n in rest}
        f2 = {n: ex.submit(block_deck, work2, n, c, z, wlx=wlx2) for n in again}
        f_arr = ex.submit(arrival, c, work1)
        res1.update({n: f1[n].result() for n in rest})
        res2 = dict(res1, **{n: f2[n].result() for n in again})
        arr = f_arr.result()
    return figures_json(c, work1, decks, res1, arr), figures_json(c, work2, decks, res2, arr)


def figures_json(c, work, decks, res, arr):
    """figures.json in work from the block decks' results res ({name: (name,
    figures, folder)}) and the arrival run's clock_wire_ps; returns
    (figs, the figures.json dict)."""
    figs = {}
    for n in ["drv"] + [n for n in decks if n != "drv"]:
        figs.update(res[n][1])
    z = int(res["drv"][1]["drv_z_code"])
    figs["arrival_clock_ps"] = arr
    clk = res["clkpath"][1]
    dly = []
    for code in range(64):
        if f"clkpath_d{code}" not in clk:
            raise kd.SimError(f"blocks: clock-path delay of code {code} not printed")
        dly.append(clk[f"clkpath_d{code}"])
    for key in ("clkpath_dvdd_ps_per_mv",):
        if key not in clk:
            raise kd.SimError(f"blocks: {key} not printed")
    sup_keys = ("supply_deck_noise_mv", "supply_cm_pp_mv", "supply_cm_rms_mv", "supply_cm_share_input")
    gone = [k for k in sup_keys + ("supply_meas_ok",) if k not in figs]
    if gone:
        raise kd.SimError(f"blocks: the supply deck printed no {gone}")
    if figs["supply_meas_ok"] != 1:
        raise kd.SimError("blocks: a measure of the supply deck failed (supply_meas_ok = 0)")
    fj = {"corner": {"name": c["name"], "vdd": c["vdd"], "temp": c["temp"]},
          "clock": {"dly_ps": dly, "supply_ps_per_mv": clk["clkpath_dvdd_ps_per_mv"],
                    "arrival_clock_ps": arr},
          "supply": {"noise_mv_pp": figs["supply_deck_noise_mv"],
                     "cm_mv_pp": figs["supply_cm_pp_mv"], "cm_mv_rms": figs["supply_cm_rms_mv"],
                     "cm_share_input": figs["supply_cm_share_input"]},
          "drv": {"z_code": z}}
    for sec, deck in READERS.items():
        fj[sec] = reader(deck).read(res[deck][2], res[deck][1])
    (Path(work) / "figures.json").write_text(json.dumps(fj, indent=1))
    return figs, fj


def run_model(work):
    """The model made from this run's figures.json: its figures (name -> number)."""
    from model import run as model_run
    return model_run.figures(Path(work) / "figures.json")


# ---------------------------------------------------------------- training

def train(work, phases, seed, k=0):
    """The real RTL trains on the model of this run's figures at each of phases, one after
    the other in one call of tests/logic/train.py (one Icarus build, one start); k names
    the call's folder and log. Returns each phase's result, in the order of phases."""
    outs = {p: Path(work) / f"train_p{p}.json" for p in phases}
    for o in outs.values():
        if o.exists():
            o.unlink()
    cmd = [sys.executable, str(ROOT / "tests/logic/train.py"), "--figures",
           str(Path(work) / "figures.json"), "--phase", *map(str, phases), "--seed", str(seed),
           "--out", str(Path(work) / "train_p{phase}.json"), "--work", str(Path(work) / f"train_w{k}")]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=1800 * len(phases))
    log = Path(work) / f"train_w{k}.log"
    log.write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    gone = [ph for ph, o in outs.items() if not o.exists()]
    if p.returncode != 0 or gone:
        raise kd.SimError(f"training at phases {list(phases)} failed (rc {p.returncode}"
                          f"{', no result at phases ' + str(gone) if gone else ''}); see {log}")
    return [json.loads(outs[ph].read_text()) for ph in phases]


# ---------------------------------------------------------------- lane deck

SAVES = ["line", "vref", "q0", "q1", "ck", "ckb", "ck4", "dout"]
TOP_SAVES = ["vddl", "vssl", "pks", "fdpad", "fdref", "fckin", "ckipad", "ckopad", "dpad", "ck2rx",
             "rd0", "rd1", "rd2", "rd3", "rd4", "rd5", "rd6", "rd7", "fwden", "fckr", "xfrx.ref"]
CODE_BITS = [("ec", 6, False), ("ee", 3, False), ("h1", 5, True), ("h2", 5, True),
             ("h3", 5, True), ("h4", 5, True), ("g2", 4, True), ("g3", 4, True),
             ("sa0_tl", 6, False), ("sa0_th", 6, False), ("sa1_tl", 6, False),
             ("sa1_th", 6, False), ("cal", 1, False), ("dly", 6, False), ("z", Z_BITS, False)]


def code_bits(name, value, width, signed):
    """A code's bits, LSB first; signed codes are sign-magnitude (MSB the sign)."""
    if signed:
        mag = abs(int(value))
        if mag >= 1 << (width - 1):
            raise kd.SimError(f"code {name} = {value} is out of range")
        v = mag | ((1 << (width - 1)) if value < 0 else 0)
    else:
        v = int(value)
        if not 0 <= v < 1 << width:
            raise kd.SimError(f"code {name} = {value} is out of range")
    return [(v >> i) & 1 for i in range(width)]


def lane_deck(c, *, tstop, own_bits, far, far_t0, codes, neighbours_on, t_ck8=T_CK8,
              wlx=1.0, op_way=0, fwd=None):
    """The whole lane deck at one corner.

    own_bits: this end's serial bits, sent d0 first in words of 8.
    far: None (far end idle, mid-level) or its serial bits, launched from far_t0.
    fwd: the forwarded clock's enable, [(t, 0 or 1), ...] steps from high (None: high).
    codes: the contract's code dict (ec, ee, h1..h4, g2, g3, trims, cal, dly) and the
    impedance code z (a strap: its bits and their complements, lane.sp's z and zb ports).
    """
    vdd = c["vdd"]
    mm = slicer_mismatch()
    L = [f"* kapok-duplex lane at {c['name']} (written by bench/lane.py)",
         ".include @HEADER@", ".include @NETLIST@",
         f".include {ROOT}/cells/tx/ser8.sp", f".include {ROOT}/cells/rx/des8.sp",
         f".include {ROOT}/cells/tx/clk_tx.sp", f".include {ROOT}/cells/rx/efir.sp",
         f".include {ROOT}/cells/lane.sp",
         f".include {ROOT}/bench/channel.sp", f".include {ROOT}/bench/far_end.sp",
         f".param wlx={wlx:g}", mm["params"],
         ".model kd_bsw sw vt=0 vh=0 ron=50 roff=1e10",
         supply_net(tstop, t_ck8 + CK8_BUF_DLY, neighbours_on, bpwl), "xsup vdds vssl pks supply",
         "Vmeas vdds vddl 0"]
    # the switch PLL's 8 GHz pair (the architecture, section 3, bench fixtures): 0..VDD,
    # 15 ps 20-80 % edges, rising through VDD/2 at t_ck8, each phase behind a stated 100 ohm
    # into the lane's ck8_buf. The PLL is on this die: the pair is referred to the lane's
    # local vss. Written out so that they set no breakpoints (bpwl)
    ck = (t_ck8 - PLL_EDGE / 2, PLL_EDGE, PLL_EDGE, TCK / 2 - PLL_EDGE, TCK, tstop)
    L.append(bpwl("Vpll", "pllsrc", pulse_points(0.0, vdd, *ck), ref="vssl"))
    L.append(bpwl("Vpllb", "pllbsrc", pulse_points(vdd, 0.0, *ck), ref="vssl"))
    L += [f"Rpll pllsrc pll {PLL_R:g}", f"Rpllb pllbsrc pllb {PLL_R:g}"]
    # transmit words: ideal word data, retimed by a bench flop that launches on
    # ck2tx's rising edge (the gearbox's output register; ser8 captures on the
    # falling edge). From the dividers' stated start state (.ic below), ck2tx
    # first rises about 50 ps after the first rising edge of ck8 (CK8_BUF_DLY
    # after the PLL's) and every 500 ps after: word k is put up half a word
    # before the k-th of those edges, so word 0 leaves first and once.
    nw = len(own_bits) // 8
    t_w0 = t_ck8 + CK8_BUF_DLY + 50e-12 - 2 * TCK
    L.append("Vhv hv 0 {vdd/2}")
    L.append(".subckt kd_wflop d ck q hv\nS1 d m hv ck kd_bsw\nCm m 0 1f\nBm mb 0 V = v(m)\n"
             "S2 mb s ck hv kd_bsw\nCs s 0 1f\nBq qn 0 V = v(s)\nRq qn q 100\nCq q 0 40f\n"
             ".ends kd_wflop")
    for i in range(8):
        wb = [own_bits[8 * w + i] for w in range(nw)]
        L.append(bpwl(f"Vw{i}", f"w{i}", nrz_points(wb, t_w0, 4 * TCK, 10e-12, 0.0, vdd)))
        L.append(f"xwf{i} w{i} ck2tx d{i} hv kd_wflop")
    # static controls from the codes: 1 = vddl, 0 = vssl
    ctl = []
    for name, width, signed in CODE_BITS:
        ctl += ["vddl" if b else "vssl" for b in code_bits(name, codes[name], width, signed)]
    ctl += ["vssl" if b else "vddl" for b in code_bits("z", codes["z"], Z_BITS, False)]
    # the forwarded clock's enable (kd_top's fwd_clk_en_o, a core-clock register on the
    # local rails) behind 100 ohm with 10 ps edges, stepped where fwd says
    en = [(0.0, vdd)]
    for t, level in fwd or []:
        en += [(t - 5e-12, en[-1][1]), (t + 5e-12, vdd if level else 0.0)]
    L += [bpwl("Vfen", "fensrc", en, ref="vssl"), "Rfen fensrc fwden 100"]
    ports = (" ".join(f"d{i}" for i in range(8)) + " pll pllb ck2tx vssl fwden " + " ".join(ctl) +
             " " + " ".join(f"rd{i}" for i in range(8)) + " ck2rx dpad ckopad ckipad vddl vssl")
    L.append(f"xlane {ports} lane {mm['instance']}")
    # channels: data, this end's clock out, the far end's clock in; they return in
    # the package plane pks, the far end's ground too (the design review R-15)
    L += ["xchd dpad fdpad pks channel", "xchco ckopad fckin pks channel",
          "xchci fckpad ckipad pks channel"]
    # far end
    edge = 25e-12   # 15 ps 20-80 % is 25 ps 0-100 % on a linear ramp
    if far is None:
        L.append("Vfd fdsrc pks {vdd/2}")
    else:
        L.append(bpwl("Vfd", "fdsrc", nrz_points(far, far_t0, UI, edge, 0.0, vdd, v0=vdd / 2),
                      ref="pks"))
    L.append(bpwl("Vfc", "fcksrc", clock_points(far_t0, TCK, int((tstop - far_t0) / UI) + 2, edge, vdd),
                  ref="pks"))
    L.append("xfar fdsrc fdpad fdref fcksrc fckpad fckin pks far_end")
    # the far end's clock receiver on this end's forwarded clock: a clk_rx on an ideal supply
    # on the far end's ground, into a delay line's input inverter and 1 fF of wire
    L += ["Vfrv frv pks {vdd}", "xfrx fckin fckr frv pks clk_rx", "Cfrx fckr pks {1f*cscale}",
          "Nfrxn fckd fckr pks pks nmos_slvt nfin=3 l=20n", "Nfrxp fckd fckr frv frv pmos_slvt nfin=3 l=20n"]
    # the four dividers (ser8's two, the receive pair) start from one stated
    # state, m = sp = 0 (the blocks bench's ser8 deck runs all four, DR-8)
    ic = []
    for inst in ("xlane.xser.xd4", "xlane.xser.xd2", "xlane.xdr4", "xlane.xdr2"):
        ic += [f"v({inst}.m)=0", f"v({inst}.mi)={vdd:g}", f"v({inst}.sp)=0", f"v({inst}.sn)={vdd:g}"]
    # clk_tx's enable latches in the state of an enable that has been high
    for k in range(1, 8):
        ic += [f"v(xlane.xclktx.xe{k}.x)=0", f"v(xlane.xclktx.e{k})={vdd:g}"]
    ic += [f"v(xlane.xclktx.{n})={v:g}" for n, v in
           (("gb", 0), ("cg", vdd), ("lk", 0), ("lkb", vdd), ("idl", 0), ("d1", 0), ("d2", vdd), ("d3", 0),
            ("d4", vdd), ("d5", 0), ("e7d", vdd))]
    uic = OP_WAYS[op_way] == "uic"
    if uic:
        # no operating point: the supply network's VDD side (its decaps charged)
        # and clk_rx's two-pole mid-level (2.5 ns to settle from 0 V) start
        # where the operating point would put them
        sup = ["brd", "pk1", "pkv", "bu1", "dv", "ln1"]
        sup += [f"nv{k}a" for k in range(15)] + [f"nv{k}" for k in range(15)]
        # (not vdds: the 0 V probe ties it to vddl, and with no element of its
        # own on the matrix's diagonal KLU could not hold it)
        ic += [f"v(xsup.{n})={vdd:g}" for n in sup] + [f"v(vddl)={vdd:g}"]
        ic += [f"v({x}.{n})={vdd / 2:g}" for x in ("xlane.xclkrx", "xfrx") for n in ("m1", "ref")]
        # ck8_buf where the PLL pair's start (pll low, pllb high) puts it, so that no
        # clock edge reaches the dividers before the PLL's first
        ic += [f"v({n})={vdd:g}" for n in ("pllb", "xlane.xck8.a", "xlane.ck8b")]
        # the three traces and their pads at the wires' average, VDD/2: the
        # skin branches' slowest time constant is about 9 ns, so a trace
        # charged from 0 V would still wander after the settling time
        wires = ["dpad", "fdpad", "ckopad", "fckin", "fckpad", "ckipad",
                 "xlane.line", "xlane.ckoline", "xlane.ckiline"]
        wires += [f"{x}.{n}" for x in ("xchd", "xchco", "xchci") for n in channel_nodes()]
        ic += [f"v({n})={vdd / 2:g}" for n in wires]
    L.append(".ic " + " ".join(ic))
    saves = " ".join([f"v(xlane.{n})" for n in SAVES] + [f"v({n})" for n in TOP_SAVES] + ["i(vmeas)"])
    L.append(f".save {saves}")
    if uic:
        # KLU: the same waveforms as the default solver (within 2 uV), its
        # factor and solve in half the time; the operating-point ways keep
        # the default solver their record was made with
        L.append(".option klu")
    else:
        # a shunt from every node to ground: the delay line's switched-off plates float
        L.append(f".option rshunt={OP_WAYS[op_way]:g}")
    L.append(f".tran 1p {tstop:.4e} 0 {T_MAX * 1e12:g}p{' uic' if uic else ''}")
    L.append(".control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
             f"linearize\nwrdata wave.txt {saves}\necho KD_DONE\n.endc\n.end\n")
    return "\n".join(L)


def channel_nodes():
    """The internal nodes of bench/channel.sp's trace (its ports a, b and ref left out)."""
    nodes = []
    for line in (ROOT / "bench/channel.sp").read_text().splitlines():
        tok = line.split()
        if tok and tok[0][0] in "RLCT" and not tok[0].startswith("*"):
            for n in (tok[1:5] if tok[0][0] == "T" else tok[1:3]):
                if n not in ("0", "a", "b", "ref") and n not in nodes:
                    nodes.append(n)
    return nodes


def slicer_mismatch():
    """The lane's stated mismatch seed on both slicers (R-3), from the slicer's
    own generator (bench/blocks/slicer.py): .param lines and the lane
    instance's parameters."""
    sl = reader("slicer")
    return sl.lane_mismatch()


def load_wave(path):
    w = kd.read_wrdata(path)
    out = {"t": w["time"]}
    for k, v in w.items():
        if k == "time":
            continue
        key = k.replace("v(xlane.", "").replace("v(", "").replace(")", "").replace("i(vmeas", "imeas")
        out[key] = v
    return out


def crossings(t, v, level, rising=None):
    s = v - level
    idx = np.where(np.sign(s[:-1]) != np.sign(s[1:]))[0]
    idx = idx[(s[idx] != s[idx + 1])]
    tc = t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])
    up = s[idx + 1] > s[idx]
    if rising is True:
        return tc[up]
    if rising is False:
        return tc[~up]
    return tc


def at(w, name, times):
    return np.interp(times, w["t"], w[name])


def circ_phase(times, period):
    """Mean phase of event times modulo period, on the circle."""
    a = 2 * np.pi * (np.asarray(times) % period) / period
    return (np.angle(np.mean(np.exp(1j * a))) % (2 * np.pi)) * period / (2 * np.pi)


def wrap(x, period):
    return (x + period / 2) % period - period / 2


class Lane:
    """Transistor lane runs at one corner, each in its own folder."""
    lock = threading.Lock()

    def __init__(self, c, work, aperture_s, wlx=1.0):
        self.c, self.work = c, Path(work)
        self.aperture = aperture_s      # the slicer samples this long after its clock's edge
        self.wlx = wlx                  # the factor on the summing node's and slicer inputs' wires
        self.sim_bits = 0.0
        self.runs = 0
        self.op_retries = 0
        self.cpu_s = 0.0

    def sim(self, tag, **kw):
        d = self.work / tag
        for way in range(len(OP_WAYS)):
            deck = lane_deck(self.c, op_way=way, wlx=self.wlx, **kw)
            try:
                kd.run(kd.render(deck, d), d, "lane", timeout=5400)
                break
            except kd.SimError as e:
                # a failed start from initial conditions, or a failed operating
                # point, is tried again the next way; anything else fails the bench
                start = OP_WAYS[way] == "uic" and "ran past" not in str(e)
                if not start and "operating point" not in str(e) and "op failed" not in str(e):
                    raise
                if way == len(OP_WAYS) - 1:
                    raise
                with self.lock:
                    self.op_retries += 1
                (d / f"lane.op{way}.log").write_text((d / "lane.log").read_text())
            finally:
                with self.lock:
                    self.cpu_s += kd.CPU_BY_RUN.get(str(d / "lane"), 0.0)
        with self.lock:
            self.sim_bits += kw["tstop"] / UI
            self.runs += 1
        return load_wave(d / "wave.txt")

    def decisions(self, w, t_from, t_to):
        """Each slicer's sampling instants (its clock's rising crossing plus the
        aperture's centre measured on the slicer) and decisions:
        {'sa0': (t, q), 'sa1': (t, q)}."""
        vdd = self.c["vdd"]
        out = {}
        for sa, ckn, qn in (("sa0", "ck", "q0"), ("sa1", "ckb", "q1")):
            tc = crossings(w["t"], w[ckn], vdd / 2, rising=True)
            tc = tc[(tc > t_from) & (tc < t_to)]
            q = (at(w, qn, tc + 0.9 * TCK) > vdd / 2).astype(int)
            out[sa] = (tc + self.aperture, q)
        return out


def merged(dec):
    """Both slicers' (instants, decisions) in time order."""
    t = np.concatenate([dec["sa0"][0], dec["sa1"][0]])
    q = np.concatenate([dec["sa0"][1], dec["sa1"][1]])
    o = np.argsort(t)
    return t[o], q[o]


# ---------------------------------------------------------------- lane steps

def far_launch(c, fj, phase_ps, dly, own_t0, aperture_s):
    """The far end's launch instant that puts this end's sampling instants
    phase_ps after its own transitions at the line: the far clock's edge
    reaches ck after the clock wire (arrival) and the clock path at code dly,
    and the slicers sample aperture_s after it."""
    t_path = (fj["clock"]["arrival_clock_ps"] + fj["clock"]["dly_ps"][dly]) * 1e-12 + aperture_s
    t = own_t0 + phase_ps * 1e-12 - t_path
    t = T_FAR_MIN + (t - T_FAR_MIN) % UI
    return t


def own_bits_seen(w, own, t_from, t_to, delay=None):
    """Which launched own bit is on the line when. ser8's output dout is read
    at its own bit centres and matched against the launched sequence; the
    line follows dout after the pre-driver and driver's delay, measured on a
    far-idle run as the phase of the line's crossings less dout's (in [0, UI)),
    or given. Returns (the line's own-transition phase, index(t), delay)."""
    vdd = w["vddl"][-1] - w["vssl"][-1]
    td = crossings(w["t"], w["dout"], vdd / 2)
    td = td[(td > t_from) & (td < t_to)]
    if len(td) < 8:
        raise kd.SimError("no own transitions out of ser8: the transmit path is dead")
    ph_d = circ_phase(td, UI)
    if delay is None:
        lmid = (np.max(w["line"][w["t"] > t_from]) + np.min(w["line"][w["t"] > t_from])) / 2
        tl = crossings(w["t"], w["line"], lmid)
        tl = tl[(tl > t_from) & (tl < t_to)]
        if len(tl) < 8:
            raise kd.SimError("no own transitions at the line: the driver is dead")
        delay = (circ_phase(tl, UI) - ph_d) % UI
    t_c0 = ph_d + UI / 2 + UI * np.ceil((t_from - ph_d) / UI)
    cen = np.arange(t_c0, t_to - UI, UI)
    seen = (at(w, "dout", cen) > vdd / 2).astype(int)
    e, lag = best_lag(seen, own, len(seen), range(0, len(own) - len(seen)))
    if e:
        raise kd.SimError(f"own bits out of ser8 differ from the launched ones ({e} of {len(seen)})")

    def index(t):
        return lag + np.floor((np.asarray(t) - delay - (t_c0 - UI / 2)) / UI).astype(int)
    return (ph_d + delay) % UI, index, delay


def thresholds(ln, w, dec, ts, mdl, codes):
    """Each decision's calibrated threshold (V): the threshold on line - vref of
    the slicer that made it, at its trims in codes and at the level its inputs
    sit at (vref above the local rails' middle: own bit 1, 'hi'; else 'lo'),
    from the model's slicer figures of this run (model.slicer.Slicers)."""
    mid = (at(w, "vddl", ts) + at(w, "vssl", ts)) / 2
    level = np.where(at(w, "vref", ts) > mid, "hi", "lo")
    sa = np.where(np.isin(ts, dec["sa0"][0]), "sa0", "sa1")
    return np.array([mdl.threshold_mv(codes, s, lv) for s, lv in zip(sa, level)]) * 1e-3


def decision_instant(w, tc, q, level, shifts):
    """One slicer's realised decision instant (s after its clock's rising
    crossings tc), read from its decisions q and line - vref: at each shift s,
    the decisions of one input level are reproduced by a threshold when every 1
    lies above every 0 at tc + s, and the gap (the lowest 1 less the highest 0,
    the worse of the two levels; one threshold a level, free: the slicer's own
    offset in the lane) says by how much. The instant is the shift of the
    largest gap, the middle of the span of shifts that reproduce every
    decision. (The span's centre itself was tried first: on a synthetic wave
    of the residual's bandwidth with 63 decisions at a known instant it was
    off by up to 5.5 ps where the largest gap was within 1.5 ps.) Where no
    shift reproduces them all, the instant is the middle of the shifts with
    the fewest misses at the best thresholds. Returns (instant, the span's
    width, the gap there in V, misses there)."""
    vd = w["line"] - w["vref"]
    gaps, miss = [], []
    for s in shifts:
        v = np.interp(tc + s, w["t"], vd)
        g, m = np.inf, 0
        for lv in ("lo", "hi"):
            sel = level == lv
            v1, v0 = v[sel & (q == 1)], v[sel & (q == 0)]
            if len(v1) == 0 or len(v0) == 0:
                continue        # one side only: any threshold reproduces them
            g = min(g, float(v1.min() - v0.max()))
            # fewest misses over thresholds between the sorted values
            x = np.sort(np.concatenate([v1, v0]))
            cand = np.concatenate([[x[0] - 1], (x[:-1] + x[1:]) / 2, [x[-1] + 1]])
            m += int(min(np.sum(v1 <= c) + np.sum(v0 > c) for c in cand))
        gaps.append(g)
        miss.append(m)
    gaps, miss = np.array(gaps), np.array(miss)
    if not np.isfinite(gaps).any():
        raise kd.SimError("decision instant: no input level holds both decisions")
    if (gaps > 0).any():
        ib = int(np.argmax(gaps))
        a, z = open_span(gaps > 0, ib)
        return shifts[ib], shifts[z] - shifts[a], float(gaps[ib]), 0
    ib = int(np.argmin(miss))
    a, z = open_span(miss == miss[ib], ib)
    i = (a + z) // 2
    return shifts[i], shifts[z] - shifts[a], float(gaps[i]), int(miss[i])


def open_span(mask, i0):
    """(first, last) index of the run of True in mask that holds i0."""
    a = i0
    while a > 0 and mask[a - 1]:
        a -= 1
    z = i0
    while z < len(mask) - 1 and mask[z + 1]:
        z += 1
    return a, z


# the decision instants searched, after the slicer's clock's crossing: its inputs act between
# its clock's rise (ck's edge starts about 12 ps before its crossing at ss) and its latch's
# firing (the deck's window ends 7 to 11 ps after the crossing). Searched out to 30 ps, the far-
# idle run at ss took sa1's at 28 ps, a second separating shift of the same decisions (the lane
# by hand, 2026-12-20), where -10 to 20 ps gives 7.75 ps
DEC_SHIFTS = np.arange(-10e-12, 20e-12 + 1e-15, 0.25e-12)


def residual_figs(ln, w, own, t_end, mdl, codes, phase):
    """Residual echo at the decision instants of both slicers, far end idle,
    over N_CMP consecutive decisions (one period of the own PRBS7), and its
    split: the model's line own response (less the replica) and each tap at
    the worst decision, and the rest (measured less the model, worst over the
    decisions); the measured amplitude residual beside the model's (R-12), on
    steady own bits, and the same half-difference on the decisions whose next own
    edge lies within a UI (residual_amp_edge_mv: the edges' timing, not the
    amplitude)."""
    figs = {}
    dec = ln.decisions(w, T_SETTLE, t_end - TCK)
    ts, _ = merged(dec)
    if len(ts) < N_CMP:
        raise kd.SimError(f"residual: only {len(ts)} decisions after settling")
    ts = ts[:N_CMP]
    vdec = (at(w, "line", ts) - at(w, "vref", ts)) * 1e3
    figs["residual_echo_mv"] = float(np.max(np.abs(vdec)))
    figs["residual_decisions"] = len(ts)
    ph_own, index, delay = own_bits_seen(w, own, T_SETTLE, t_end)
    figs["own_delay_ps"] = delay * 1e12
    own_now = own[index(ts)]
    after = wrap(ts - ph_own, UI)                 # decision after the own half-swing crossing
    figs["phase_realised_ps"] = float(np.mean(after)) * 1e12
    figs["phase_target_ps"] = mdl.phase_ps(phase)
    # the measured amplitude residual: half the difference of line - vref at
    # the decisions on steady own ones and steady zeros, those with no own edge's
    # half-swing crossing within a UI either side (the bit before, the bit on the
    # line and the next bit alike). The lane runs at the training's worst phase,
    # which lies near own edges (at tt, ss and ff 10 to 17 ps before the next
    # crossing in the clean-clone CI of 2bb9847, that edge begun): there line -
    # vref moves about 10 mV a ps, and a decision with the next bit different
    # measures where the reference's edge lies against the line's, not the
    # amplitude (residual_amp_edge_mv; the failure note 'Lane: the amplitude
    # residual read on the next own edge')
    model_at = np.asarray(mdl.residual_at(codes, phase, own_now))
    prev, nxt = own[index(ts) - 1], own[index(ts) + 1]
    for key, sel in (("amp", (prev == own_now) & (nxt == own_now)),
                     ("amp_edge", (prev == own_now) & (nxt != own_now))):
        one, zero = sel & (own_now == 1), sel & (own_now == 0)
        if not (one.any() and zero.any()):
            raise kd.SimError(f"residual: no own ones or zeros at the decisions of residual_{key}")
        figs[f"residual_{key}_mv"] = float(np.mean(vdec[one]) - np.mean(vdec[zero])) / 2
        figs[f"residual_{key}_model_mv"] = float(np.mean(model_at[one]) - np.mean(model_at[zero])) / 2
        figs[f"residual_{key}_decisions"] = int(np.sum(one | zero))
    figs["residual_amp_ec_step_mv"] = mdl.ec_step_mv(codes["ec"])
    for k, v in mdl.residual_split(codes, phase, own_now).items():
        figs[f"residual_model_{k}_mv"] = v
    figs["residual_rest_mv"] = float(np.max(np.abs(vdec - model_at)))
    # each slicer's mean of measured less model, and the local rails' common mode
    # less VDD/2 against the package plane (the traces' return and the far end's
    # ground) at its decisions: vref follows the rails' common mode whole and the
    # line about half (the failure note 'Lane: the residual echo at ss over the
    # model's'); the model carries it at the supply deck's shares (the design review R-15)
    vdd = ln.c["vdd"]
    for sa in ("sa0", "sa1"):
        mine = np.isin(ts, dec[sa][0])
        cm = (at(w, "vddl", ts[mine]) + at(w, "vssl", ts[mine]) - vdd) / 2 * 1e3 \
            - at(w, "pks", ts[mine]) * 1e3
        figs[f"residual_offset_{sa}_mv"] = float(np.mean(vdec[mine] - model_at[mine]))
        figs[f"residual_rail_cm_{sa}_mv"] = float(np.mean(cm))
    # the decision instants: the model's (its aperture after the clock's
    # crossing) beside each slicer's realised one, read from these decisions,
    # which sit near the threshold (far end idle)
    figs["decision_model_ps"] = ln.aperture * 1e12
    mid = (at(w, "vddl", ts) + at(w, "vssl", ts)) / 2
    level = np.where(at(w, "vref", ts) > mid, "hi", "lo")
    for sa in ("sa0", "sa1"):
        mine = np.isin(ts, dec[sa][0])
        tc = ts[mine] - ln.aperture
        q = dec[sa][1][np.isin(dec[sa][0], ts)]
        cen, span, gap, miss = decision_instant(w, tc, q, level[mine], DEC_SHIFTS)
        figs[f"decision_realised_{sa}_ps"] = cen * 1e12
        figs[f"decision_span_{sa}_ps"] = span * 1e12
        figs[f"decision_gap_{sa}_mv"] = gap * 1e3
        figs[f"decision_misses_{sa}"] = miss
    return figs


def fwd_pause_figs(t, out, vdd, t_from, t_off, t_on, inp=None):
    """The forwarded clock's pause as the far end's clock receiver gives it (out: its
    output; inp: its input, the far pad less its mid-level), the enable low at the lane's
    port from t_off to t_on: fwd_pause_cycles, the ck8 cycles missing between its last
    rising edge before the pause and its first after (from the regular period; a multiple
    of 4 keeps the far end's word clock on its words: fwd_pause_off_word, the
    remainder); fwd_odd_edges, the intervals between its
    edges, other than the pause, that are no clock half-period (under 0.75 or over 1.5 of
    it): a runt, or an edge passed while the wire should be still; fwd_stop_words and
    fwd_restart_words, from the enable's fall to the last edge before the pause and from
    its rise to the first rising edge after it, in word clocks (4 ck8 periods); the
    receiver's output level through the pause; and with inp, fwd_pause_input_mv, the input
    where it comes nearest the way back (its least value over a high output, its greatest
    over a low one) from two periods after the pause's first edge to a period before its
    last."""
    if not t_from < t_off < t_on:
        raise kd.SimError(f"forwarded-clock pause: the enable's steps {t_off:.4g}, {t_on:.4g} s "
                          f"must follow each other after {t_from:.4g} s")
    edges = crossings(t, out, vdd / 2)
    edges = edges[edges > t_from]
    rises = crossings(t, out, vdd / 2, rising=True)
    rises = rises[rises > t_from]
    if len(edges) < 8 or len(rises) < 4:
        raise kd.SimError(f"forwarded-clock pause: the far receiver gave {len(edges)} edges")
    iv = np.diff(edges)
    g = int(np.argmax(iv))
    before, after = rises[rises <= edges[g]], rises[rises >= edges[g + 1]]
    if len(before) == 0 or len(after) == 0:
        raise kd.SimError("forwarded-clock pause: no rising edge on one side of the longest interval")
    cycles = int(round((after[0] - before[-1]) / TCK)) - 1
    rest = np.delete(iv, g)
    figs = {"fwd_pause_cycles": cycles, "fwd_pause_off_word": cycles % 4,
            "fwd_odd_edges": int(np.sum((rest < 0.75 * TCK / 2) | (rest > 1.5 * TCK / 2))),
            "fwd_stop_words": (edges[g] - t_off) / (4 * TCK),
            "fwd_restart_words": (after[0] - t_on) / (4 * TCK),
            "fwd_pause_level": int(np.interp((edges[g] + edges[g + 1]) / 2, t, out) > vdd / 2)}
    if inp is not None:
        sel = (t > edges[g] + 2 * TCK) & (t < edges[g + 1] - TCK)
        if not sel.any():
            raise kd.SimError("forwarded-clock pause: too short to read the receiver's input")
        v = inp[sel] * 1e3
        figs["fwd_pause_input_mv"] = float(v.min() if figs["fwd_pause_level"] else v.max())
    return figs


def eye(w, ts, bits, thr=None):
    """Eye of line - vref about the instants ts for the far bits decided there:
    height at the best shift, width at the threshold thr (V, one a decision:
    each slicer's calibrated threshold; zero if not given), and the centre's
    distance from the instants (s)."""
    phis = np.arange(-UI / 2, UI / 2 + 1e-13, 0.5e-12)
    vd = w["line"] - w["vref"]
    th = np.zeros(len(ts)) if thr is None else np.asarray(thr, dtype=float)
    one, zero = bits == 1, bits == 0
    hi = np.array([np.min(np.interp(ts[one] + p, w["t"], vd) - th[one]) for p in phis])
    lo = np.array([np.max(np.interp(ts[zero] + p, w["t"], vd) - th[zero]) for p in phis])
    hgt = hi - lo
    openp = (hi > 0) & (lo < 0)
    ib = int(np.argmax(hgt))
    if not openp[ib]:
        return float(np.max(hgt)), 0.0, float("nan"), phis, hi, lo
    a = ib
    while a > 0 and openp[a - 1]:
        a -= 1
    z = ib
    while z < len(phis) - 1 and openp[z + 1]:
        z += 1
    # each edge of the open span where the smaller of hi and -lo crosses zero,
    # linear between the last open and the first closed shift: the 0.5 ps grid
    # alone would quantise the width by 0.008 UI (a span's end at the search
    # window's end stays there)
    m = np.minimum(hi, -lo)

    def edge(i_open, i_closed):
        if i_closed < 0 or i_closed >= len(phis):
            return phis[i_open]
        f = m[i_open] / (m[i_open] - m[i_closed])
        return phis[i_open] + f * (phis[i_closed] - phis[i_open])

    ea, ez = edge(a, a - 1), edge(z, z + 1)
    return float(np.max(hgt)), ez - ea, (ez + ea) / 2, phis, hi, lo


def prbs_figs(ln, c, w, own_long, far_bits, t_ok, t_end, mdl, codes):
    """PRBS7 both ways: errors against the launched sequences, the eye of each
    slicer and of both (its height at zero threshold, its width at each
    slicer's calibrated threshold, R-20), the sampling offset of the worse
    slicer (R-7), the transmit skew at the far pad (DR-9), supply noise and
    energy."""
    vdd = c["vdd"]
    figs = {}
    # receive direction: des8 words against the far end's launched bits
    # a des8 word read at a falling edge of ck2 holds decisions made up to five
    # clock periods before it (cells/rx/des8.sp): words are read from one word
    # after t_ok, so that every compared decision falls after the start's settling
    ck2 = crossings(w["t"], w["ck2rx"], vdd / 2, rising=False)
    ck2 = ck2[(ck2 > t_ok + 4 * TCK) & (ck2 < t_end - 4 * TCK)]
    rx = np.array([int(at(w, f"rd{i}", tw) > vdd / 2) for tw in ck2 for i in range(8)])
    if len(rx) < N_CMP:
        raise kd.SimError(f"receive: only {len(rx)} bits came out of des8")
    e_rx, _ = best_lag(rx, far_bits, N_CMP, range(0, len(far_bits) - N_CMP + 1))
    dec = ln.decisions(w, t_ok, t_end - TCK)
    ts, q = merged(dec)
    e_sl, lag_sl = best_lag(q, far_bits, min(N_CMP, len(q)), range(0, len(far_bits) - N_CMP + 1))
    figs["rx_errors"] = e_rx
    figs["rx_slicer_errors"] = e_sl
    # transmit direction: the far end's ideal receiver on this end's forwarded
    # clock plus UI/2 (DR-9)
    mf = w["t"] > t_ok
    fck = w["fckin"] - w["pks"]         # against the far end's ground, the package plane
    ckmid = (np.max(fck[mf]) + np.min(fck[mf])) / 2
    tck = crossings(w["t"], fck, ckmid)
    tck = tck[(tck > t_ok) & (tck < t_end - UI)]
    fdiff = w["fdpad"] - w["fdref"]
    tx = (np.interp(tck + UI / 2, w["t"], fdiff) > vdd / 4).astype(int)
    if len(tx) < N_CMP:
        raise kd.SimError(f"transmit: only {len(tx)} far-end samples")
    e_tx, _ = best_lag(tx, own_long, N_CMP, range(0, len(own_long) - N_CMP + 1))
    figs["tx_errors"] = e_tx
    tdx = crossings(w["t"], fdiff, vdd / 4)
    tdx = tdx[(tdx > t_ok + UI) & (tdx < t_end - 2 * UI)]
    near = np.array([tck[np.argmin(np.abs(tck - t))] for t in tdx])
    figs["tx_skew_ps"] = abs(float(np.mean(tdx - near))) * 1e12
    figs["errors"] = e_rx + e_tx
    figs["bits_checked"] = min(N_CMP, len(rx), len(tx))
    # eyes at the sampling instants: both slicers, and each alone
    k = np.arange(min(N_CMP, len(ts)))
    bits, tsk = far_bits[lag_sl + k], ts[k]
    thr = thresholds(ln, w, dec, tsk, mdl, codes)
    h, wd0, cen, phis, hi, lo = eye(w, tsk, bits)
    _, wd, _, *_ = eye(w, tsk, bits, thr)
    figs["eye_height_mv"] = h * 1e3
    figs["eye_width_ui"] = wd / UI                  # at the calibrated thresholds
    figs["eye_width_zero_ui"] = wd0 / UI            # at zero, as read before R-20
    figs["eye_threshold_max_mv"] = float(np.max(np.abs(thr))) * 1e3
    figs["eye_open"] = int(wd > 0)
    offs = []
    for sa in ("sa0", "sa1"):
        sel = np.isin(tsk, dec[sa][0])
        _, wd_s0, cen_s, *_ = eye(w, tsk[sel], bits[sel])
        _, wd_s, *_ = eye(w, tsk[sel], bits[sel], thr[sel])
        figs[f"eye_width_{sa}_ui"] = wd_s / UI
        if wd_s0 > 0:
            figs[f"sampling_offset_{sa}_ps"] = abs(cen_s) * 1e12
            offs.append(abs(cen_s))
    if len(offs) == 2:      # a closed eye has no centre: the row stays unmeasured
        figs["sampling_offset_ps"] = max(offs) * 1e12
    m2 = w["t"] > 2e-9
    vloc = w["vddl"][m2] - w["vssl"][m2]
    figs["supply_noise_mv"] = float(np.ptp(vloc)) * 1e3
    pw = float(np.mean(vloc * w["imeas"][m2]))
    figs["power_mw"] = pw * 1e3
    figs["energy_pj_bit"] = pw / 16e9 * 1e12
    return figs, (tsk, bits, phis, hi, lo, thr)


class LaneModel:
    """The model of this run's figures, as the lane bench asks it."""

    def __init__(self, fj):
        from model import run as model_run, link, echo
        self.fj, self.m = fj, model_run.Model(fj)
        self._link, self._echo = link, echo

    def phase_ps(self, phase):
        """Decision instant after the own edge's half-swing crossing at the line (ps)."""
        return self._link.phase_ps(phase, self.fj)

    def aperture_ps(self):
        """Where the slicers sample after their clock's rising crossing (ps)."""
        from model.far import aperture_centre_ps
        return float(aperture_centre_ps(self.fj))

    def own_half_ps(self):
        """The own edge's half-swing crossing at the line after the PLL edge that launches it (ps)."""
        return float(self.m.echo.t_half)

    def residual_mv(self, codes, phase):
        return self.m.residual_mv(codes, phase)

    def best_peak(self, phase):
        return self.m.best_peak(phase)

    def residual_at(self, codes, phase, own_now):
        return self.m.residual_at(codes, phase, own_now)

    def residual_split(self, codes, phase, own_now):
        return self.m.residual_split(codes, phase, own_now)

    def ec_step_mv(self, ec):
        """The replica's swing step at code ec (half the change of vref's high
        less low level to the next code; mV)."""
        t = self.fj["echo"]["ec_table"]
        sw = np.asarray(t["hi_mv"]) - np.asarray(t["lo_mv"])
        k = min(max(int(ec), 0), 62)
        return float(abs(sw[k + 1] - sw[k]) / 2)

    def agreement(self, codes, phase, own_now, far_bits, height_mv, width_ui, thr_mv=None):
        return self.m.agreement(codes, phase, own_now, far_bits, height_mv, width_ui, thr_mv)

    def threshold_mv(self, codes, sa, level):
        """Slicer sa's calibrated threshold on line - vref (mV) at its trims in
        codes and input level ('lo' or 'hi'): the decision is 1 above it."""
        return -self.m.slicers.net_offset_mv(sa, level, codes[f"{sa}_tl"], codes[f"{sa}_th"])


def train_codes(work, fj, mfigs):
    """Step 3 of the chain: the RTL trains on the model of work's figures.json
    at every phase, and the model judges each phase's residual echo at its
    codes. Returns (figures, the model, the worst phase, end A's codes there)."""
    figs = {}
    seed = reader("slicer").LANE_SEED
    # the phases dealt out to WORKERS calls of train.py, each running its share in turn
    shares = [list(range(N_PHASES))[k::WORKERS] for k in range(min(WORKERS, N_PHASES))]
    with ThreadPoolExecutor(max_workers=len(shares)) as ex:
        done = list(ex.map(lambda k: train(work, shares[k], seed, k), range(len(shares))))
    by_phase = {p: t for share, ts in zip(shares, done) for p, t in zip(share, ts)}
    trained = [by_phase[p] for p in range(N_PHASES)]
    mdl = LaneModel(fj)
    res = [mdl.residual_mv(t["a"]["codes"], p) for p, t in enumerate(trained)]
    worst = int(np.argmax(res))
    codes = dict(trained[worst]["a"]["codes"])
    figs["train_worst_phase"] = worst
    figs["model_residual_worst_mv"] = res[worst]
    figs["model_residual_best_mv"] = min(res)
    # the model's own least peak at that phase (its direct search, R-16) and
    # how far the RTL's codes are from it
    _, figs["model_search_peak_mv"] = mdl.best_peak(worst)
    figs["echo_gap_mv"] = res[worst] - figs["model_search_peak_mv"]
    for k in ("ec", "ee", "h1", "h2", "h3", "h4", "g2", "g3", "sa0_tl", "sa0_th",
              "sa1_tl", "sa1_th", "dly"):
        figs[f"rtl_{k}"] = codes[k]
    figs["rtl_mode_a"] = trained[worst]["a"]["mode_code"]   # 0 idle, 1 bidirectional, 2 one-way transmit, 3 one-way receive
    figs["rtl_mode_b"] = trained[worst]["b"]["mode_code"]
    if codes["dly"] != int(mfigs["model_dly_code"]):
        raise kd.SimError(f"the RTL's delay code {codes['dly']} is not the model's "
                          f"{int(mfigs['model_dly_code'])}")
    codes["cal"] = 0
    codes["z"] = int(fj["drv"]["z_code"])     # the blocks' impedance code (a strap, not the RTL's)
    (Path(work) / "codes.json").write_text(json.dumps({"phase": worst, "codes": codes}, indent=1))
    print("# the lane runs on the RTL's codes at phase %d: %s" % (worst, json.dumps(codes)),
          file=sys.stderr)
    return figs, mdl, worst, codes


class LaneRuns:
    """Step 4 of the chain: the transistor lane at one phase on exactly one
    set of codes, in work: far end idle (residual echo), then PRBS7 both ways
    with the neighbours. wlx: the factor on the summing node's and the slicer
    inputs' wire loads (cells/lane.sp)."""

    def __init__(self, c, work, fj, mdl, codes, phase, wlx=1.0, pause=False):
        self.c, self.work, self.mdl, self.codes, self.phase = c, Path(work), mdl, codes, phase
        self.ln = Lane(c, work, mdl.aperture_ps() * 1e-12, wlx)
        own_half = T_CK8 + mdl.own_half_ps() * 1e-12
        self.far_t0 = far_launch(c, fj, mdl.phase_ps(phase), codes["dly"], own_half, self.ln.aperture)
        self.t_res = T_SETTLE + (N_CMP + 4) * UI
        # pause: the far-idle run goes on with the forwarded clock paused (fwd_pause_figs). The
        # enable falls right at one of clk_tx's capture edges, where its first flip-flop may
        # take it at that edge or the next: the first whose stop, from about 50 ps before
        # the next ck2tx fall, comes after the residual's last decision. It rises a word and
        # a half later, half a word clock from a capture edge: the clock comes back from
        # about 50 ps before the second ck2tx fall after it, and about 100 ps later at the far
        # receiver's output, and the run ends three periods after that
        self.fwd = None
        self.t_run = self.t_res
        if pause:
            k = int(np.ceil((T_SETTLE + (N_CMP + 1) * UI - 4 * TCK + 50e-12 - T_CK2_FALL) / (4 * TCK)))
            self.fwd = [(T_CK2_FALL + 4 * TCK * k, 0), (T_CK2_FALL + 4 * TCK * (k + 1.5), 1)]
            self.t_run = self.fwd[1][0] + 6 * TCK + 100e-12 + 3 * TCK
        self.t_ok = T_SETTLE                        # both directions' first bits are through by then
        self.t_prbs = self.t_ok + (N_CMP + 20) * UI   # supply noise is read after 2 ns
        self.own_long = prbs7(8 * (int(self.t_prbs / TCK / 4) + 3), seed=0x7F)
        self.far_bits = prbs7(int((self.t_prbs - self.far_t0) / UI) + 4, seed=0x7F, invert=True)

    def runs(self, residual=True):
        """The runs as (self, tag, Lane.sim's keywords): the far-idle run (if
        residual), then the PRBS run."""
        out = []
        if residual:
            out.append((self, "residual", dict(tstop=self.t_run, own_bits=self.own_long, far=None,
                                               far_t0=self.far_t0, codes=self.codes, neighbours_on=False,
                                               fwd=self.fwd)))
        out.append((self, "prbs", dict(tstop=self.t_prbs, own_bits=self.own_long, far=self.far_bits,
                                       far_t0=self.far_t0, codes=self.codes, neighbours_on=True)))
        return out

    def figures(self, waves):
        """The figures of the runs' waveforms ({tag: wave}); without the
        far-idle run, no residual echo and no model comparison (which takes
        the own delay that run measures). Returns (figs, the PRBS wave, its
        eye data (instants, bits, shifts, hi, lo))."""
        figs = {}
        if "residual" in waves:
            figs.update(residual_figs(self.ln, waves["residual"], self.own_long, self.t_res,
                                      self.mdl, self.codes, self.phase))
            if self.fwd:
                w = waves["residual"]
                figs.update(fwd_pause_figs(w["t"], w["fckr"] - w["pks"], self.c["vdd"], T_SETTLE,
                                           self.fwd[0][0], self.fwd[1][0], w["fckin"] - w["xfrx.ref"]))
        wp = waves["prbs"]
        pf, eyedata = prbs_figs(self.ln, self.c, wp, self.own_long, self.far_bits, self.t_ok, self.t_prbs,
                                self.mdl, self.codes)
        figs.update(pf)
        # ---- the model over the same sequences at the coded phase (DR-4)
        tsk, bits = eyedata[0], eyedata[1]
        if "residual" in waves:
            _, own_index, _ = own_bits_seen(wp, self.own_long, self.t_ok, self.t_prbs,
                                            delay=figs["own_delay_ps"] * 1e-12)
            cmp = self.mdl.agreement(self.codes, self.phase, self.own_long[own_index(tsk)], bits,
                                     figs["eye_height_mv"], figs["eye_width_ui"], eyedata[5] * 1e3)
            # the rows' two figures keep their names; the model's eye and margins over
            # these sequences are seq_*, apart from the blocks' worst-case model_*
            for k, v in cmp.items():
                keep = k in ("model_eye_err_pct", "model_margin_err_pct") or k.startswith("lane_")
                figs[k if keep else f"seq_{k}"] = v
        ln = self.ln
        figs["sim_bits"] = ln.sim_bits
        figs["lane_runs"] = ln.runs
        figs["op_retries"] = ln.op_retries
        figs["lane_cpu_s"] = ln.cpu_s
        figs["cpu_s_per_bit"] = ln.cpu_s / ln.sim_bits
        np.savez(self.work / "eye.npz", t=wp["t"], vd=wp["line"] - wp["vref"], tsk=tsk, bits=bits)
        return figs, wp, eyedata


def simulate(runs, workers):
    """Lane runs side by side ([(LaneRuns, tag, keywords)]); returns each
    LaneRuns' waveforms, {LaneRuns: {tag: wave}}."""
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = [(lr, tag, ex.submit(lr.ln.sim, tag, **kw)) for lr, tag, kw in runs]
        out = {}
        for lr, tag, f in futs:
            out.setdefault(lr, {})[tag] = f.result()
    return out


def run_lane(c, work, fj, mfigs):
    """The corner's lane on the logic's codes (steps 3 and 4 of the chain)."""
    figs, mdl, worst, codes = train_codes(work, fj, mfigs)
    lr = LaneRuns(c, work, fj, mdl, codes, worst, pause=True)
    waves = simulate(lr.runs(), 2)
    f, wp, eyedata = lr.figures(waves[lr])
    figs.update(f)
    if os.environ.get("KD_PLOTS") == "1":
        plot_eye(c, wp["t"], wp["line"] - wp["vref"], eyedata[0], eyedata[1])
        plot_margin(c, wp["t"], wp["line"] - wp["vref"], eyedata[0], eyedata[1])
    return figs


# ---------------------------------------------------------------- wire loads doubled

WLX_X2 = 2.0    # the wireload bench's factor on the summing node's and slicer inputs' wires


def coded_margins(w, ts, bits):
    """The margins at the coded sampling instants ts for the far bits decided
    there (the wireload bench's; line - vref against the slicers' trimmed
    zero threshold):
      vertical (mV): at the coded instants, the least distance of line - vref
        from zero over the compared bits, the lowest one against the highest
        zero (negative where a bit lies on the wrong side);
      timing (ps): the coded instant's distance from the nearer edge of the
        eye's open span at zero, half the eye width less the eye centre's
        offset from the coded instant (0 for a closed eye)."""
    vd = np.interp(ts, w["t"], w["line"] - w["vref"])
    vm = min(float(np.min(vd[bits == 1])), -float(np.max(vd[bits == 0])))
    _, wd, cen, *_ = eye(w, ts, bits)
    tm = wd / 2 - abs(cen) if wd > 0 else 0.0
    return vm * 1e3, tm * 1e12


def run_wireload(c, work):
    """The lane's chain at wlx = 1 and at WLX_X2, each from its own block
    figures (the decks that carry the summing node or the slicer inputs run
    at both), its own model and its own training; then the transistor lane
    at WLX_X2 on its codes (far end idle and PRBS both ways) and at wlx = 1 on
    its codes (PRBS both ways; the residual echo is the x2 lane's figure),
    side by side. The figures of the x2 chain keep their names, the x1
    chain's are x1_*; d_vmargin_mv and d_tmargin_ps are x2 less x1."""
    w1, w2 = work / "x1", work / "x2"
    (b1, fj1), (b2, fj2) = run_blocks_wlx(c, w1, w2, MODEL_DECKS, WLX_X2)
    m1, m2 = run_model(w1), run_model(w2)
    out, x1 = dict(b2, **m2), dict(m1)
    for n in wlx_decks(MODEL_DECKS):        # x1's own block figures (the rest are x2's)
        x1.update({k: v for k, v in b1.items() if k.startswith(BLOCK_PREFIX[n])})
    out["blocks_cpu_s"] = sum(kd.CPU_BY_RUN.values())
    # the two trainings side by side (each runs its 16 phases on WORKERS threads)
    with ThreadPoolExecutor(max_workers=2) as ex:
        f2, f1 = ex.submit(train_codes, w2, fj2, m2), ex.submit(train_codes, w1, fj1, m1)
        (t2, mdl2, ph2, codes2), (t1, mdl1, ph1, codes1) = f2.result(), f1.result()
    out.update(t2)
    x1.update(t1)
    lr2 = LaneRuns(c, w2, fj2, mdl2, codes2, ph2, wlx=WLX_X2)
    lr1 = LaneRuns(c, w1, fj1, mdl1, codes1, ph1)
    waves = simulate(lr2.runs() + lr1.runs(residual=False), min(3, WORKERS))
    margins = {}
    for lr, fig in ((lr2, out), (lr1, x1)):
        f, wp, eyedata = lr.figures(waves[lr])
        fig.update(f)
        margins[lr] = coded_margins(wp, eyedata[0], eyedata[1])
        fig["vmargin_mv"], fig["tmargin_ps"] = margins[lr]
    out["d_vmargin_mv"] = margins[lr2][0] - margins[lr1][0]
    out["d_tmargin_ps"] = margins[lr2][1] - margins[lr1][1]
    out.update({f"x1_{k}": v for k, v in x1.items()})
    # the bench's lanes together
    out["sim_bits"] = lr2.ln.sim_bits + lr1.ln.sim_bits
    out["lane_runs"] = lr2.ln.runs + lr1.ln.runs
    out["lane_cpu_s"] = lr2.ln.cpu_s + lr1.ln.cpu_s
    out["cpu_s_per_bit"] = out["lane_cpu_s"] / out["sim_bits"]
    out["op_retries"] = lr2.ln.op_retries + lr1.ln.op_retries
    return out


def save_plot(fig, ax, xlabel, ylabel, title, out):
    """Label a lane plot and write it as a small PNG."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    print(f"# wrote {out}", file=sys.stderr)


def plot_eye(c, t, vd, tsk, bits, out=None):
    """The eye at the slicer input (line - vref, V) about the coded sampling
    instants tsk, one trace a compared bit, as a small PNG in doc/img."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    ph = np.arange(-UI, UI, 0.5e-12)
    for tk, b in zip(tsk, bits):
        ax.plot(ph * 1e12, np.interp(tk + ph, t, vd) * 1e3, lw=0.5, color="C0" if b else "C3", alpha=0.5)
    ax.axvline(0, color="k", lw=0.6, ls="--")
    save_plot(fig, ax, "time from the coded sampling instant (ps)", "line - vref (mV)",
              f"slicer input, PRBS7 both ways, {c['name']} (bench/lane.py lane)",
              out or ROOT / "doc/img" / f"eye_{c['name']}.png")


def plot_margin(c, t, vd, tsk, bits, out=None):
    """The margin scan at the slicer input, from the same waves as the eye: at
    each shift of the sampling instants from the coded ones, the least
    distance of line - vref from the trimmed zero threshold over the compared
    bits (ones against zeros; negative where a bit lies on the wrong side), as
    a small PNG in doc/img. Where it is above zero the eye is open."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ph = np.arange(-UI / 2, UI / 2 + 1e-15, 0.25e-12)
    v = np.array([np.interp(tsk + x, t, vd) for x in ph])
    vm = np.minimum(v[:, bits == 1].min(axis=1), -v[:, bits == 0].max(axis=1))
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    ax.plot(ph * 1e12, vm * 1e3, color="C0")
    ax.axhline(0, color="k", lw=0.6)
    ax.axvline(0, color="k", lw=0.6, ls="--")
    save_plot(fig, ax, "shift from the coded sampling instant (ps)", "vertical margin (mV)",
              f"margin scan, PRBS7 both ways, {c['name']} (bench/lane.py lane)",
              out or ROOT / "doc/img" / f"margin_{c['name']}.png")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("bench", choices=["blocks", "lane", "wireload", "drv", "plot"],
                    help="drv: the impedance code's sweep and drv at the picked code alone (the "
                         "blocks bench's first decks), for the rows on the code; plot: the eye of "
                         "a finished lane run (its --work folder's eye.npz)")
    ap.add_argument("--work", default=None)
    a = ap.parse_args()
    c = kd.corner()
    if a.bench == "plot":
        e = np.load(Path(a.work) / "eye.npz")
        plot_eye(c, e["t"], e["vd"], e["tsk"], e["bits"])
        plot_margin(c, e["t"], e["vd"], e["tsk"], e["bits"])
        return
    work = Path(a.work or os.environ.get("SIGNOFF_DIR") or f"/tmp/kd/{a.bench}_{c['name']}").resolve()
    work.mkdir(parents=True, exist_ok=True)
    if a.bench == "wireload":
        out = run_wireload(c, work)
    elif a.bench == "drv":
        out = drv_deck(work, c)[1]
    else:
        out, fj = run_blocks(c, work, MODEL_DECKS if a.bench == "lane" else BLOCK_DECKS)
        mfigs = run_model(work)
        out.update(mfigs)
        out["blocks_cpu_s"] = sum(v for k, v in kd.CPU_BY_RUN.items())
        if a.bench == "lane":
            out.update(run_lane(c, work, fj, mfigs))
    ru_c = resource.getrusage(resource.RUSAGE_CHILDREN)
    ru_s = resource.getrusage(resource.RUSAGE_SELF)
    out["cpu_s"] = ru_c.ru_utime + ru_c.ru_stime + ru_s.ru_utime + ru_s.ru_stime
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
