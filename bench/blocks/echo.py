#!/usr/bin/env python3
"""Block deck "echo": this end's own responses for the model (the interface
contract's figures.json "echo" section; the architecture, section 2 Signalling
and section 5 Model; design review R-4, R-10, R-12).

    python3 bench/blocks/echo.py --deck     rewrite bench/blocks/echo.sp (after any
                                            change of efir's slices or of this file)
    read(folder, figs)                      the "echo" section from a run folder

echo.sp is one ngspice deck, rendered and run like every block deck
(bench/kd.py). Its main circuit is efir's data slices at code 0; the .control
section then builds six more circuits (circbyline), each with its own
operating point, each as small as its measurement allows:

  slices  efir's 16 data-slice bits at code 0 on a node held near VDD/2 (one
          two-point sweep 20 mV wide): their conductance (rt) and Thevenin level; rt is efir's code-0 load on vref
          in the circuits below (resistors to the rails, with the edge
          capacitors' 14 fF through 12 ps, as in the cell).
  tec     the ec table: a staircase of the 64 codes, 320 ps a code (within
          0.03 mV of settled), replica at own 1 and at own 0 (ee 4, taps 0).
  th      the data-tap tables: each tap's slices on its own reference node
          (replica idle, ec_ref), codes 0..15, lagged bit 1 then 0 at each;
          dv(-c) = -dv(c) exactly (the sign is applied before the tap's mux, so
          -c with the lagged bit at 1 is +c with it at 0).
  line    ser8's final stage (its mux2 pair and inverters on ck8) from
          ideal half-rate streams, predrv and predrv copy on dout, drv, pad,
          the trace (bench/channel.sp), far end idle (50 ohm and 150 fF to
          VDD/2): a rising step from own 0 held (its DC: line_dc lo), then a
          falling step from own 1 held (line_dc hi), 24 UI each.
  cp      vref per ee code: eight reference nodes (predrv copy, replica at
          ec_ref, efir's code-0 load, the lane's vref loads), each pair on its
          own copy of ser8's final stage, as the lane's dout drives two
          predrvs; rising step at slot 2, falling at slot 8. In the same run,
          edge-tap copies: the tap's mux2 on ideal lagged streams and one bit's
          slice alone, on a reference node held at own 1 (its rising and falling
          lagged edges give +2^i and -2^i).
  cph     data-tap copies as the edge-tap ones, all bits at +15 (h1, h2, h3, h4),
          read on the rising step only, so run until the falling step reaches
          them.
  lags    the whole efir on ideal half-rate streams (an 18-bit pattern, mixed
          signs): every tap mux's output against own data k UI late at each of
          18 bits (edge taps 2 and 3 with data taps 2 and 3), efir's power.

The lane's loads on vref (on every reference node and tap copy here) and on
the line are stated with the deck's .param wlx, the wireload bench's factor on
the summing node's and the slicer inputs' wires (1: the lane's own; the wire
loads the lane scales are named in the lane's cell note).

Every drv and replica here runs at the corner's impedance code z (the field @Z@,
which bench/lane.py fills with the drv deck's pick, as it does for every deck
that holds drv).

Every clocked copy runs on ck8 and ck8b out of ck8_buf, fed by the switch PLL's
pair (clocks()). The ideal half-rate streams change 10 ps after the ck8 edge
that ends their bit's selection (ser8's fa changes after falling ck8, fb after
rising ck8), ck8's edges taken D_BUF after the PLL's, so efir's first latches
see ser8's hold race, and the final mux2 launches each bit on its own ck8
edge. Every time in the section is from the PLL's edge that launches the bit
(a rising crossing: every step here is launched in the a half), so that
ck8_buf's delay is inside every response, as it is in the lane, whose own
edges the lane bench places from its PLL source's edges.

Why copies and not the whole ser8 and efir on every node: on ASAP7 each
BSIM-CMG device costs about 10-15 us an iteration, about 0.05 CPU s a device-ns
at 1 ps steps, and ngspice's DC sweeps need gmin stepping at nearly every code
change; the whole ser8 and efir on every node would cost several CPU minutes a
corner. A tap copy's mux2 sees ideal half-rate inputs, which settle a UI
before it selects them, so its output edge is efir's own; the lags themselves
are checked on the whole efir. The tables are staircases in a transient,
which converges where the DC sweep does not.

Steps (the failure note "Echo deck: CPU cost"): the staircases are read settled
and take up to 100 ps steps (the ec staircase with Gear's rule, which does not
ring as the trapezoidal rule does after a code step). The line and copies runs
take about 1 ps only through their steps' edges, where a step pacer (pacer())
holds it, and up to 4 ps elsewhere; the lags run takes 3 ps (at 4 ps ff's run
stopped in latch a1's hold race). The staircase, copies and lags circuits go
straight to gmin or source stepping for their operating points (the plain
Newton run before it failed there) and solve with KLU; the line's keeps
ngspice's defaults (with KLU its own-1 operating point took four times the
iterations).

Figures printed ('echo_... = number'): echo_lag1_ok .. echo_lag4_ok (1 when
tap k shows own data exactly k UI late at every checked bit), echo_lag<k>_bad
(bits wrong), echo_efir_power_uw (efir's supply over the pattern at the lags
codes), echo_efir_rt_ohm and echo_efir_mid_mv (the data slices at code 0),
echo_ec_gain_min_pct and _max_pct (settled swing at ec 0 and 63 against
ec_ref), echo_ec_swing_ref_mv, echo_h<k>_fs_mv (dv at +15), echo_h_mid_shift_mv
(largest move of the mid-level of vref over every data-tap code),
echo_line_dc_hi_mv and echo_line_dc_lo_mv.
"""
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

UI = 62.5            # ps
PLL_CK0 = 12.5       # ps: the switch PLL's first rising crossing (pulse from 0, 25 ps edges)
# ps: ck8_buf's delay from the PLL's crossing to ck8's, taken at its longest (the ck8buf deck:
# 19.7 / 24.0 / 17.0 ps at tt / ss / ff, by hand): it places the ideal streams and the windows
# and reads of the circuits below, never the section's times
D_BUF = 24.0
CK0 = PLL_CK0 + D_BUF   # ps: ck8's first rising crossing, about
EDGE = 10.0          # ps: ideal stream edges (0-100 %)
STREAM_DLY = 10.0    # ps: stream edge centre after the ck8 crossing that releases it
EC_REF, EE_REF = 38, 4
GRID_T0, GRID_DT = -60.0, 1.0      # ps: the section's time grid from the launching edge
LINE_WIN = 24                      # UI between the line run's rising and falling steps
GRID_N = int(LINE_WIN * UI / GRID_DT) - int(GRID_T0 / GRID_DT)   # 1560 points
LINE_RISE_SLOT, CP_RISE_SLOT, CP_FALL_SLOT = 2, 2, 8
G_DESIGN_T = 1 / 623.3             # S: efir's data slices at code 0 (design, tt)
G_DESIGN_TAP = {1: 1 / 1625, 2: 1 / 1820, 3: 1 / 3900, 4: 1 / 5460}
C_EDGE = 14e-15                    # F: efir's edge capacitors, every half
# the lane's loads on vref and the line; wlx multiplies the summing node's and the slicer
# inputs' wires (the deck's .param wlx: 1, the lane's; 2 in the wireload bench)
WLX_PARAM = ".param wlx=@WLX@"
VREF_WIRE = "{(19f + 3*5f*(wlx - 1))*cscale}"  # 5 fF summing node + 2 x 5 fF slicer wires (x wlx) + 4 fF of slicer gates
LINE_WIRE = "{(15f + 2*5f*(wlx - 1))*cscale}"  # 1 fF between blocks + 2 x 5 fF slicer wires (x wlx) + 4 fF of gates
VREF_LAGS = "{(45f + 3*5f*(wlx - 1))*cscale}"  # the lags run's vref: the replica's stand-in and the lane's loads, its 15 fF of wires x wlx
LAG_BITS = [0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 0, 0]
LAG_CODES = {"h1": 5, "h2": -9, "h3": 11, "h4": -3, "g2": 3, "g3": -5}
LAG_FIRST, LAG_LAST = 2, 19        # slots checked (18 bits)
T_STAIR = 320.0                    # ps a level of the DC tables (within 0.03 mV of settled)
# largest steps (ps) of the runs; 8 ps in the copies runs stopped ff's run ("timestep
# too small"), 4 ps in the lags run too
TMAX_STAIR, TMAX_LINE, TMAX_CP, TMAX_LAGS = 100, 4, 4, 3
PACE_STEP = 1.2                    # ps: the step the pacer holds through the steps' edges
CP_WIN = (-10, UI + 50)            # ps: pacer window from each step's launching edge (both lag parities)
LINE_WIN_PS = (-12, 230)           # ps: the same for the line, through the far pad's reflection


def t_slot(s):
    """Start of serial slot s (ps): the ck8 crossing that launches it, about (D_BUF)."""
    return CK0 + UI * s


def t_pll(s):
    """The PLL's crossing that launches slot s (ps): the section's times are from it."""
    return PLL_CK0 + UI * s


# ---------------------------------------------------------------- streams

def streams(bits):
    """Ideal half-rate streams (fa, fb) for serial bits (slot 0 first; 0 before):
    the value for slot s changes STREAM_DLY after the crossing at slot s-1."""
    out = {}
    for name, parity in (("a", 0), ("b", 1)):
        pts, prev = [(0.0, 0)], 0
        for s, b in enumerate(bits):
            if s % 2 != parity or b == prev:
                continue
            tc = t_slot(s - 1) + STREAM_DLY
            pts += [(tc - EDGE / 2, prev), (tc + EDGE / 2, b)]
            prev = b
        out[name] = pts
    return out


def pwl(name, node, pts, invert=False):
    body = " ".join(f"{t:.2f}p {{{(1 - v) if invert else v}*vdd}}" for t, v in pts)
    return f"{name} {node} 0 PWL({body})"


def step_bits(first, last, n):
    return [1 if first <= s < last else 0 for s in range(n)]


# ---------------------------------------------------------------- efir pieces

def efir_slices():
    """The slice instances of cells/rx/efir.sp: {tap: [(kind, params)]}."""
    out = {}
    for line in (ROOT / "cells/rx/efir.sp").read_text().splitlines():
        m = re.match(r"x([hg])(\d)b(\d)\s+\S+\s+\S+\s+\S+\s+vref vdd vss (efir_[de]bit)\s+([^;]*)", line)
        if m:
            out.setdefault(f"{m.group(1)}{m.group(2)}", []).append(
                (int(m.group(3)), m.group(4), m.group(5).strip()))
    for k in out:
        out[k].sort()
    if sorted(out) != ["g2", "g3", "h1", "h2", "h3", "h4"]:
        raise SystemExit(f"efir.sp: slices not found ({sorted(out)})")
    return out


def efir_muxes():
    """How many mux2 copies drive each tap's output in cells/rx/efir.sp: {tap: n}."""
    out = {}
    for line in (ROOT / "cells/rx/efir.sp").read_text().splitlines():
        m = re.match(r"x\S+\s+\S+\s+\S+\s+ck8 ck8b z(g?\d) vdd vss mux2\b", line)
        if m:
            tap = ("g" + m.group(1)[1]) if m.group(1).startswith("g") else ("h" + m.group(1))
            out[tap] = out.get(tap, 0) + 1
    if sorted(out) != ["g2", "g3", "h1", "h2", "h3", "h4"]:
        raise SystemExit(f"efir.sp: tap muxes not found ({sorted(out)})")
    return out


def gate_fins(params):
    """(P, N) fins that a slice bit hangs on its z input (both halves' data devices)."""
    p = dict(kv.split("=") for kv in params.split())
    return 2 * int(p["np"]), 2 * int(p["nn"])


def bits_of(code, n):
    return [(code >> i) & 1 for i in range(n)]


def lvl(b):
    return "vdd" if b else "0"


def replica(pu, pd, ee, node, sup="vdd"):
    ec = " ".join(lvl(b) for b in bits_of(EC_REF, 6))
    e = " ".join(lvl(b) for b in bits_of(ee, 3))
    return f"xr_{node} {pu} {pd} {ec} {e} @Z@ {node} {sup} 0 replica"


def final_stage(tag, fa, fb, dout, doutb):
    """ser8's stage 3 (its final mux2, the inverters and the complement mux)."""
    return [f"xmo{tag} {fa} {fb} ck8 ck8b {dout} vdd 0 mux2",
            f"Nfap{tag} fan{tag} {fa} vdd vdd pmos_lvt nfin=2 l=20n",
            f"Nfan{tag} fan{tag} {fa} 0 0 nmos_lvt nfin=2 l=20n",
            f"Nfbp{tag} fbn{tag} {fb} vdd vdd pmos_lvt nfin=2 l=20n",
            f"Nfbn{tag} fbn{tag} {fb} 0 0 nmos_lvt nfin=2 l=20n",
            f"xmob{tag} fan{tag} fbn{tag} ck8 ck8b {doutb} vdd 0 mux2",
            f"Cwfan{tag} fan{tag} 0 {{0.15f*cscale}}",
            f"Cwfbn{tag} fbn{tag} 0 {{0.15f*cscale}}",
            f"Cwdo{tag} {dout} 0 {{1f*cscale}}",
            f"Cwdob{tag} {doutb} 0 {{1f*cscale}}"]


EQ_SUBCKT = [
    ".subckt eqefir v vdd vss rt=1k ce=14f",
    "Rd1 v vdd {2*rt}",
    "Rd2 v vss {2*rt}",
    "Re1 v ka {12p/(ce/2)*rscale}",
    "Ce1 ka vdd {ce/2*cscale}",
    "Re2 v kb {12p/(ce/2)*rscale}",
    "Ce2 kb vss {ce/2*cscale}",
    ".ends eqefir"]


def clocks():
    """The switch PLL's pair (15 ps 20-80 % edges, 100 ohm a phase) into ck8_buf on its own
    supply, under the lane's whole load on ck8 as bare gates (125 fins a phase, within
    0.05 ps of the cells' own load in ck8_buf's delay) and the lane's 3 fF of wire; the
    circuit's clocked copies take ck8_buf's outputs through ideal followers, so that however
    many copies a circuit holds, the clock they see is the one the lane's load gives."""
    return [".include @ROOT@/bench/ck8_load.sp",
            "Vpll pll 0 pulse(0 {vdd} 0 25p 25p 37.5p 125p)",
            "Vpllb pllb 0 pulse({vdd} 0 0 25p 25p 37.5p 125p)",
            "Rpll pll pllin 100", "Rpllb pllb pllinb 100", "Vdk vdk 0 {vdd}",
            "xck8 pllin pllinb bk8 bk8b vdk 0 ck8_buf",
            "xck8l bk8 bk8b vdk 0 ck8_gates fins=125",
            "Cwk8 bk8 0 {3f*cscale}", "Cwk8b bk8b 0 {3f*cscale}",
            "Eck8 ck8 0 bk8 0 1", "Eck8b ck8b 0 bk8b 0 1"]


def pacer(windows, step=PACE_STEP):
    """Step pacer: holds ngspice's step near `step` ps inside the windows [(t0, t1) ps]
    and leaves it to .tran's maximum step elsewhere. ngspice bounds its step by every
    capacitor's truncation error; a capacitor on a sine of angular frequency w bounds it
    to about 0.8/w. Four such capacitors, their sines an eighth of a period apart, keep
    the bound even through each period (two in quadrature had about one step in six
    rejected, four one in fifty); tanh envelopes (3 ps) switch them on only in the
    windows. Each hangs from its own ideal source and touches no other node."""
    env = "+".join(f"0.5*(tanh((time-{a:.1f}e-12)/3e-12)-tanh((time-{b:.1f}e-12)/3e-12))"
                   for a, b in windows)
    w = 0.8 / step
    out = []
    for k in range(4):
        out += [f"Bpace{k} pace{k} 0 V = ({env})*sin({w:.4f}e12*time+{k * 0.25 * np.pi:.5f})",
                f"Cpace{k} pace{k} 0 1p"]
    return out


# ---------------------------------------------------------------- circuits

def slices_circuit(sl):
    """Main circuit: efir's data slices at code 0 on vt (their conductance and level)."""
    L = ["* echo: efir's data slices at code 0 (conductance, level), then the other circuits",
         "* written by bench/blocks/echo.py --deck: change that file, not this one",
         ".include @HEADER@", ".include @NETLIST@", ".include @ROOT@/cells/rx/efir.sp",
         "Vdd vdd 0 {vdd}", "Vvm vm 0 {vdd/2}", "Vvt vt vm 0"]
    for k in (1, 2, 3, 4):
        for i, kind, par in sl[f"h{k}"]:
            L.append(f"xt{k}{i} 0 0 vdd vt vdd 0 {kind} {par}")
    return L


def stair_pwl(name, node, levels, t_level):
    """A static control stepping through levels (0 or 1), one every t_level ps."""
    pts, prev = [(0.0, levels[0])], levels[0]
    for j, b in enumerate(levels):
        if b != prev:
            t = j * t_level
            pts += [(t - 2.5, prev), (t + 2.5, b)]
            prev = b
    return pwl(name, node, pts)


def tec_circuit():
    """ec table: 64 codes, one every T_STAIR, at own 1 (node eh) and own 0 (node el)."""
    L = ["* echo: ec table (replica at every ec code, own 1 and own 0; ee = 4, taps 0)",
         ".include @HEADER@", ".include @NETLIST@", ".include @ROOT@/cells/rx/efir.sp", ".option klu method=gear noopiter",
         WLX_PARAM, "Vdd vdd 0 {vdd}"] + EQ_SUBCKT
    for i in range(6):
        L.append(stair_pwl(f"Vec{i}", f"ec{i}", [(c >> i) & 1 for c in range(64)], T_STAIR))
    ee = " ".join(lvl(b) for b in bits_of(EE_REF, 3))
    ec = "ec0 ec1 ec2 ec3 ec4 ec5"
    for node, pu in (("eh", "0"), ("el", "vdd")):
        L += [f"xr_{node} {pu} {pu} {ec} {ee} @Z@ {node} vdd 0 replica",
              f"xq_{node} {node} vdd 0 eqefir rt=$rtv ce={C_EDGE:.4g}",
              f"Cw_{node} {node} 0 {VREF_WIRE}"]
    return L


def th_circuit(sl):
    """h tables: each data tap on its own reference node (replica idle, ec_ref), codes 0..15,
    each with the lagged bit at 1 then 0, one level every T_STAIR."""
    L = ["* echo: data-tap tables (each tap's slices at codes 0..15, lagged bit 1 then 0)",
         ".include @HEADER@", ".include @NETLIST@", ".include @ROOT@/cells/rx/efir.sp", ".option klu noopiter",
         WLX_PARAM, "Vdd vdd 0 {vdd}"] + EQ_SUBCKT
    codes = [c for c in range(16) for _ in (1, 0)]
    lag = [d for _ in range(16) for d in (1, 0)]
    for i in range(4):
        L.append(stair_pwl(f"Vb{i}", f"b{i}", [(c >> i) & 1 for c in codes], T_STAIR))
        L.append(stair_pwl(f"Vn{i}", f"n{i}", [1 - ((c >> i) & 1) for c in codes], T_STAIR))
    # sign +: the mux output is not(lagged bit)
    L.append(stair_pwl("Vz", "z", [1 - d for d in lag], T_STAIR))
    for k in (1, 2, 3, 4):
        node = f"t{k}"
        for i, kind, par in sl[f"h{k}"]:
            L.append(f"xs{k}{i} z b{i} n{i} {node} vdd 0 {kind} {par}")
        cut = G_DESIGN_TAP[k] / G_DESIGN_T
        L += [replica("0", "vdd", EE_REF, node),
              f"xq_{node} {node} vdd 0 eqefir rt={{$rtv/(1-{cut:.5f})}} ce={C_EDGE:.4g}",
              f"Cw_{node} {node} 0 {VREF_WIRE}"]
    return L


def line_circuit():
    """The transmit path on ser8's final stage; Vsel = 0: own 0 held, rising step at
    LINE_RISE_SLOT; Vsel = 1: own 1 held, falling step there. Each run starts from its DC."""
    n = LINE_RISE_SLOT + LINE_WIN + 2
    up = streams(step_bits(LINE_RISE_SLOT, n, n))
    dn = streams([1 - b for b in step_bits(LINE_RISE_SLOT, n, n)])
    L = ["* echo: the line's own steps", ".include @HEADER@", ".include @NETLIST@", ".include @ROOT@/cells/rx/efir.sp",
         ".include @ROOT@/bench/channel.sp", WLX_PARAM,
         "Vdd vdd 0 {vdd}", "Vvm vm 0 {vdd/2}", "Vidle idle 0 0"] + clocks()
    L += pacer([(t_slot(LINE_RISE_SLOT) + LINE_WIN_PS[0], t_slot(LINE_RISE_SLOT) + LINE_WIN_PS[1])])
    L += [pwl("Vpa", "pa", up["a"]), pwl("Vpb", "pb", up["b"]),
          pwl("Vqa", "qa", [(0.0, 1)] + dn["a"][1:]), pwl("Vqb", "qb", [(0.0, 1)] + dn["b"][1:]),
          "Vsel sel 0 0",
          "Bfa fa 0 V = v(sel)*v(qa) + (1 - v(sel))*v(pa)",
          "Bfb fb 0 V = v(sel)*v(qb) + (1 - v(sel))*v(pb)"]
    L += final_stage("", "fa", "fb", "dout", "doutb")
    L += ["xpd dout doutb idle pu pd vdd 0 predrv",
          "Cpu pu 0 {1f*cscale}", "Cpd pd 0 {1f*cscale}",
          "xpr dout doutb idle rpu rpd vdd 0 predrv",
          "Crpu rpu 0 {1f*cscale}", "Crpd rpd 0 {1f*cscale}",
          "xdrv pu pd @Z@ line vdd 0 drv", f"Cwl line 0 {LINE_WIRE}",
          "xpad dpad line 0 pad", "xch dpad fpad 0 channel", "Rfar fpad vm 50", "Cfar fpad 0 150f"]
    return L


def cp_nodes(sl, kinds="hg"):
    """(name, kind, tap, bit, lag) of the tap copies of the given kinds (h data, g edge)."""
    out = [("vh1", "h", "h1", None, 1), ("vh2", "h", "h2", None, 2), ("vh3", "h", "h3", None, 3),
           ("vh4", "h", "h4", None, 4)]
    for k in (2, 3):
        for i, _, _ in sl[f"g{k}"]:
            out.append((f"vg{k}b{i}", "g", f"g{k}", i, k))
    return [x for x in out if x[1] in kinds]


def cp_circuit(sl, kinds):
    """The copies: vref per ee code and the edge-tap copies (kinds "vg"), or the data-tap
    copies ("h"), read on the rising step only and so in a shorter run of their own."""
    n = CP_FALL_SLOT + 8
    own = step_bits(CP_RISE_SLOT, CP_FALL_SLOT, n)
    st = streams(own)
    title = "vref per ee code and the edge taps' responses" if "v" in kinds else "the data taps' responses"
    L = [f"* echo: {title}", ".include @HEADER@", ".include @NETLIST@", ".include @ROOT@/cells/rx/efir.sp",
         ".option gminsteps=0 klu noopiter", WLX_PARAM, "Vdd vdd 0 {vdd}", "Vidle idle 0 0"] + clocks() + EQ_SUBCKT
    slots = (CP_RISE_SLOT, CP_FALL_SLOT) if "v" in kinds else (CP_RISE_SLOT,)
    L += pacer([(t_slot(s) + CP_WIN[0], t_slot(s) + CP_WIN[1]) for s in slots])
    L += [pwl("Vfa", "fa", st["a"]), pwl("Vfb", "fb", st["b"])] if "v" in kinds else []
    # each pair of reference nodes on its own copy of ser8's final stage (dout feeds two predrvs)
    for p in range(4 if "v" in kinds else 0):
        L += final_stage(str(p), "fa", "fb", f"do{p}", f"dob{p}")
        for e in (2 * p, 2 * p + 1):
            L += [f"xpr{e} do{p} dob{p} idle rpu{e} rpd{e} vdd 0 predrv",
                  f"Crpu{e} rpu{e} 0 {{1f*cscale}}", f"Crpd{e} rpd{e} 0 {{1f*cscale}}",
                  replica(f"rpu{e}", f"rpd{e}", e, f"vr{e}"),
                  f"xq{e} vr{e} vdd 0 eqefir rt=$rtv ce={C_EDGE:.4g}",
                  f"Cw{e} vr{e} 0 {VREF_WIRE}"]
    # tap copies: lagged data (sign +) switching at the reference steps' slots (even lags)
    # or one slot later (odd lags), inverted into the mux as efir's sign stage does
    for par in (0, 1):
        s2 = streams(step_bits(CP_RISE_SLOT + par, CP_FALL_SLOT + par, n))
        L += [pwl(f"Vta{par}", f"ta{par}", s2["a"], invert=True),
              pwl(f"Vtb{par}", f"tb{par}", s2["b"], invert=True)]
    nmux = efir_muxes()
    for name, kind, tap, bit, lag in cp_nodes(sl, kinds):
        par = lag % 2
        z = f"z_{name}"
        L += [f"xm{j}_{name} ta{par} tb{par} ck8 ck8b {z} vdd 0 mux2" for j in range(nmux[tap])]
        L += [f"Cwz_{name} {z} 0 {{0.15f*cscale}}"]
        rt_cut, ce = 0.0, C_EDGE
        if kind == "h":
            for i, k2, p in sl[tap]:
                L.append(f"xb_{name}{i} {z} vdd 0 {name} vdd 0 {k2} {p}")
            rt_cut = G_DESIGN_TAP[int(tap[1])] / G_DESIGN_T
        else:
            others = [(i, k2, p) for i, k2, p in sl[tap] if i != bit]
            _, k2, p = [x for x in sl[tap] if x[0] == bit][0]
            L.append(f"xb_{name} {z} vdd 0 {name} vdd 0 {k2} {p}")
            c = float(re.search(r"c=([\d.]+)f", p).group(1)) * 1e-15
            ce = C_EDGE - 2 * c
            fp = sum(gate_fins(x[2])[0] for x in others)
            fn = sum(gate_fins(x[2])[1] for x in others)
            L += [f"Ndp_{name} dl_{name} {z} vdd vdd pmos_lvt nfin={fp} l=20n",
                  f"Ndn_{name} dl_{name} {z} 0 0 nmos_lvt nfin={fn} l=20n",
                  f"Cwd_{name} dl_{name} 0 {{0.15f*cscale}}"]
        rt = "$rtv" if rt_cut == 0 else f"{{$rtv/(1-{rt_cut:.5f})}}"
        L += [replica("0", "0", EE_REF, name),
              f"xq_{name} {name} vdd 0 eqefir rt={rt} ce={ce:.4g}",
              f"Cw_{name} {name} 0 {VREF_WIRE}"]
    return L


def lag_expect(k, s, sign):
    d = LAG_BITS[s - k] if s - k >= 0 else 0
    return d if sign else 1 - d


def lags_circuit():
    st = streams(LAG_BITS)
    L = ["* echo: the whole efir, lags and power", ".include @HEADER@", ".include @NETLIST@", ".include @ROOT@/cells/rx/efir.sp",
         ".option gminsteps=0 klu noopiter", WLX_PARAM, "Vdd vdd 0 {vdd}", "Vdde vdde 0 {vdd}"] + clocks()
    L += [pwl("Vfa", "fa", st["a"]), pwl("Vfb", "fb", st["b"])]
    ports = []
    for tap, nb in (("h1", 5), ("h2", 5), ("h3", 5), ("h4", 5), ("g2", 4), ("g3", 4)):
        c = LAG_CODES[tap]
        ports += [lvl(b) for b in bits_of(abs(c), nb - 1)] + [lvl(c < 0)]
    L.append("xe fa fb ck8 ck8b " + " ".join(ports) + " vref vdde 0 efir")
    # vref: the replica's Thevenin on own data (ideal), its load and the lane's wires
    own = []
    prev = 0
    pts = [(0.0, 0)]
    for s, b in enumerate(LAG_BITS):
        if b != prev:
            tc = t_slot(s) + 30.0
            pts += [(tc - 12.5, prev), (tc + 12.5, b)]
            prev = b
    L += [pwl("Vown", "own", pts), "Rrs own vref {200*rscale}", "Rr1 vref rl {252*rscale}",
          "Rr2 rl vm {192*rscale}", "Cr2 rl vm {284f*cscale}", "Vvm vm 0 {vdd/2}",
          f"Cwv vref 0 {VREF_LAGS}"]
    L.append(".ic " + " ".join(f"v(xe.xl{x}.x)={{vdd}}" for x in
                                ("a1", "b1", "a2", "b2", "a3", "b3", "a4", "b4")))
    return L


# ---------------------------------------------------------------- control

def level_at(j):
    """Index (1 ps grid) of the end of staircase level j."""
    return int((j + 1) * T_STAIR) - 6


def control_dc(sl):
    C = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
         "* ==== DC: efir's data slices at code 0 (a 20 mV sweep of vt about VDD/2) ====",
         "dc vvt -0.01 0.01 0.02",
         "let vdq = v(vdd)[0]", "set vdv = \"$&vdq\"",
         "let it = i(vvt)",
         "let rt = -0.02/(it[1] - it[0])",
         "let echo_efir_rt_ohm = rt",
         "let echo_efir_mid_mv = 1000*(it[0]*rt - 0.01)",
         "echo \"echo_efir_rt_ohm = $&echo_efir_rt_ohm\"",
         "echo \"echo_efir_mid_mv = $&echo_efir_mid_mv\"",
         "set rtv = \"$&rt\""]
    C += ["* ==== DC: ec table, a staircase of the 64 codes at own 1 and own 0 ===="]
    C += cbl(tec_circuit())
    C += [f"tran 1p {64 * T_STAIR:.0f}p 0 {TMAX_STAIR}p", "rusage time",
          "linearize v(eh) v(el)", "wrdata tec.txt v(eh) v(el)",
          f"let a = v(eh) - v(el)",
          f"let echo_ec_gain_min_pct = 100*(a[{level_at(0)}]/a[{level_at(EC_REF)}] - 1)",
          f"let echo_ec_gain_max_pct = 100*(a[{level_at(63)}]/a[{level_at(EC_REF)}] - 1)",
          f"let echo_ec_swing_ref_mv = 1000*a[{level_at(EC_REF)}]",
          "echo \"echo_ec_gain_min_pct = $&echo_ec_gain_min_pct\"",
          "echo \"echo_ec_gain_max_pct = $&echo_ec_gain_max_pct\"",
          "echo \"echo_ec_swing_ref_mv = $&echo_ec_swing_ref_mv\""]
    C += ["* ==== DC: data-tap tables, codes 0..15, lagged bit 1 then 0, own idle ===="]
    C += cbl(th_circuit(sl))
    C += [f"tran 1p {32 * T_STAIR:.0f}p 0 {TMAX_STAIR}p", "rusage time",
          "linearize v(t1) v(t2) v(t3) v(t4)", "wrdata th.txt v(t1) v(t2) v(t3) v(t4)",
          "let hmax = 0"]
    for k in (1, 2, 3, 4):
        C += [f"let echo_h{k}_fs_mv = 500*(v(t{k})[{level_at(30)}] - v(t{k})[{level_at(31)}])",
              f"echo \"echo_h{k}_fs_mv = $&echo_h{k}_fs_mv\"",
              f"let m0 = 500*(v(t{k})[{level_at(0)}] + v(t{k})[{level_at(1)}])"]
        for c in range(1, 16):
            C += [f"let mc = abs(500*(v(t{k})[{level_at(2 * c)}] + v(t{k})[{level_at(2 * c + 1)}]) - m0)",
                  "if mc gt hmax", "let hmax = mc", "end"]
    C += ["let echo_h_mid_shift_mv = hmax", "echo \"echo_h_mid_shift_mv = $&echo_h_mid_shift_mv\""]
    return C


def cbl(lines):
    out = []
    for l in lines:
        if "$" in l and "$rtv" not in l:
            raise SystemExit(f"a '$' in a circuit line: {l}")
        out.append("circbyline " + l)
    return out + ["circbyline .end"]


def write_deck():
    sl = efir_slices()
    C = control_dc(sl)
    # ---- line runs: own 0 held then a rising step; own 1 held then a falling step
    t_stop = t_slot(LINE_RISE_SLOT) + LINE_WIN * UI + 20
    C += ["* ==== line: own rising step from own 0 held, falling step from own 1 held ===="]
    C += cbl(line_circuit())
    C += [f"tran 1p {t_stop:.1f}p 0 {TMAX_LINE}p", "rusage time",
          "let echo_line_dc_lo_mv = 1000*v(line)[0]",
          "echo \"echo_line_dc_lo_mv = $&echo_line_dc_lo_mv\"",
          "linearize v(line)", "wrdata line_r.txt v(line)",
          "alter vsel dc = 1",
          f"tran 1p {t_stop:.1f}p 0 {TMAX_LINE}p", "rusage time",
          "let echo_line_dc_hi_mv = 1000*v(line)[0]",
          "echo \"echo_line_dc_hi_mv = $&echo_line_dc_hi_mv\"",
          "linearize v(line)", "wrdata line_f.txt v(line)"]
    # ---- copies runs: vref and the edge taps to 5.5 UI after the falling step; the data
    # taps until the falling step reaches them (they are read on the rising step only)
    t_stop = t_slot(CP_FALL_SLOT) + 5.5 * UI
    nodes = [f"v(vr{e})" for e in range(8)] + [f"v({n[0]})" for n in cp_nodes(sl, "g")]
    C += ["* ==== copies: vref per ee code, the edge taps' responses ===="]
    C += cbl(cp_circuit(sl, "vg"))
    C += [f"tran 1p {t_stop:.1f}p 0 {TMAX_CP}p", "rusage time",
          "linearize " + " ".join(nodes), "wrdata cp.txt " + " ".join(nodes)]
    t_stop = t_slot(CP_FALL_SLOT + 1) + 2
    nodes = [f"v({n[0]})" for n in cp_nodes(sl, "h")]
    C += ["* ==== copies: the data taps' responses ===="]
    C += cbl(cp_circuit(sl, "h"))
    C += [f"tran 1p {t_stop:.1f}p 0 {TMAX_CP}p", "rusage time",
          "linearize " + " ".join(nodes), "wrdata cph.txt " + " ".join(nodes)]
    # ---- lags run
    t_stop = t_slot(len(LAG_BITS)) + 10
    C += ["* ==== lags: the whole efir ===="]
    C += cbl(lags_circuit())
    C += [f"tran 1p {t_stop:.1f}p 0 {TMAX_LAGS}p", "rusage time",
          f"meas tran ie avg i(vdde) from={t_slot(LAG_FIRST):.1f}p to={t_slot(LAG_LAST):.1f}p",
          "let echo_efir_power_uw = -ie*$vdv*1e6",
          "echo \"echo_efir_power_uw = $&echo_efir_power_uw\"",
          "linearize v(xe.z1) v(xe.z2) v(xe.z3) v(xe.z4) v(xe.zg2) v(xe.zg3)",
          "let dtl = time[1] - time[0]", "let vh = $vdv/2"]
    for k, znames in ((1, ["z1"]), (2, ["z2", "zg2"]), (3, ["z3", "zg3"]), (4, ["z4"])):
        C += ["let nbad = 0", "let nchk = 0"]
        for zn in znames:
            tap = ("g" + zn[2]) if zn.startswith("zg") else ("h" + zn[1])
            sign = LAG_CODES[tap] < 0
            for s in range(LAG_FIRST, LAG_LAST + 1):
                e = lag_expect(k, s, sign)
                C += [f"let zz = v(xe.{zn})[floor({t_slot(s) + 45:.1f}e-12/dtl)] gt vh",
                      f"if zz ne {e}", "let nbad = nbad + 1", "end", "let nchk = nchk + 1"]
        C += [f"let echo_lag{k}_ok = (nbad eq 0) and (nchk gt 10)",
              f"echo \"echo_lag{k}_ok = $&echo_lag{k}_ok\"",
              f"echo \"echo_lag{k}_bad = $&nbad\""]
    C += ["echo KD_DONE", ".endc", ".end"]
    text = "\n".join(slices_circuit(sl) + C) + "\n"
    (HERE / "echo.sp").write_text(text)
    return text


# ---------------------------------------------------------------- reader

def _cols(path):
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    d = np.loadtxt(lines[1:], ndmin=2)
    return names, d


def _grid_from(t_ps, v, t_launch):
    """v (V) on the section's grid from the launching edge (mV), held at its
    first and last values outside the measured span."""
    tg = t_launch + GRID_T0 + GRID_DT * np.arange(GRID_N)
    return 1e3 * np.interp(tg, t_ps, v, left=v[0], right=v[-1])


def read(folder, figs):
    """The figures.json "echo" section from a run folder of echo.sp and its
    printed figures; raises RuntimeError if anything it needs is missing."""
    folder = Path(folder)
    sl = efir_slices()
    for f in ("tec.txt", "th.txt", "line_r.txt", "line_f.txt", "cp.txt", "cph.txt"):
        if not (folder / f).exists():
            raise RuntimeError(f"echo: {folder / f} is missing (the deck did not finish)")
    for key in [f"echo_lag{k}_ok" for k in (1, 2, 3, 4)] + ["echo_line_dc_hi_mv", "echo_line_dc_lo_mv"]:
        if key not in figs:
            raise RuntimeError(f"echo: {key} not printed")
    sec = {"dt_ps": GRID_DT, "t0_ps": GRID_T0, "ec_ref": EC_REF}
    # ec table: the staircase's level ends
    names, d = _cols(folder / "tec.txt")
    if d.shape[0] < level_at(63) + 1:
        raise RuntimeError("echo: the ec staircase is short")
    idx = [level_at(c) for c in range(64)]
    sec["ec_table"] = {"hi_mv": list(1e3 * d[idx, names.index("v(eh)")]),
                       "lo_mv": list(1e3 * d[idx, names.index("v(el)")])}
    sec["line_dc"] = {"hi_mv": float(figs["echo_line_dc_hi_mv"]),
                      "lo_mv": float(figs["echo_line_dc_lo_mv"])}
    # data taps: half the change of vref between lagged bit 1 and 0, codes 0..15 measured;
    # -c is +c with the lagged bit inverted at the slices (the sign is applied before the
    # mux), so dv(-c) = -dv(c) exactly
    names, d = _cols(folder / "th.txt")
    if d.shape[0] < level_at(31) + 1:
        raise RuntimeError("echo: the data-tap staircase is short")
    sec["h_table"] = {}
    for k in (1, 2, 3, 4):
        v = d[:, names.index(f"v(t{k})")]
        dv = [500 * (v[level_at(2 * c)] - v[level_at(2 * c + 1)]) for c in range(16)]
        sec["h_table"][str(k)] = {"codes": list(range(-15, 16)),
                                  "dv_mv": [-x for x in dv[:0:-1]] + dv}
    # line runs
    for key, f in (("line_rise_mv", "line_r.txt"), ("line_fall_mv", "line_f.txt")):
        names, d = _cols(folder / f)
        sec[key] = list(_grid_from(d[:, 0] * 1e12, d[:, names.index("v(line)")], t_pll(LINE_RISE_SLOT)))
    # copies run
    names, d = _cols(folder / "cp.txt")
    t = d[:, 0] * 1e12
    col = {n: d[:, i] for i, n in enumerate(names)}
    tr, tf = t_slot(CP_RISE_SLOT), t_slot(CP_FALL_SLOT)
    sec["vref_rise_mv"], sec["vref_fall_mv"] = {}, {}
    for e in range(8):
        w = col[f"v(vr{e})"]
        m = t < tf
        sec["vref_rise_mv"][str(e)] = list(_grid_from(t[m], w[m], tr - D_BUF))
        m = t >= tf - 60
        sec["vref_fall_mv"][str(e)] = list(_grid_from(t[m], w[m], tf - D_BUF))
    names, d = _cols(folder / "cph.txt")
    runs = {"g": (t, col), "h": (d[:, 0] * 1e12, {n: d[:, i] for i, n in enumerate(names)})}
    sec["h_rise_mv"] = {}
    waves = {}
    for name, kind, tap, bit, lag in cp_nodes(sl):
        t, cols = runs[kind]
        w = cols[f"v({name})"]
        par = lag % 2
        t_sw_r, t_sw_f = t_slot(CP_RISE_SLOT + par), t_slot(CP_FALL_SLOT + par)
        m = t < t_sw_f
        if kind == "h":
            # a copy with the tap at +15 minus the tap at 0 (the same node with no data term)
            base = 0.5 * (w[0] + w[m][-1])
            sec["h_rise_mv"][tap[1]] = list(_grid_from(t[m], w[m] - base, t_sw_r - D_BUF - lag * UI))
        else:
            rise = _grid_from(t[m], w[m] - w[0], t_sw_r - D_BUF - lag * UI)
            m = t >= t_sw_f - 60
            fall = _grid_from(t[m], w[m] - w[m][0], t_sw_f - D_BUF - lag * UI)
            waves[(tap, bit)] = (rise, fall)
    # edge taps: code c is the sum of its bits' responses (each bit its own drivers and
    # capacitor pair into the same linear node); a rising own edge at -c moves the plates
    # as a falling one at +c does (the sign is applied before the mux)
    sec["g_rise_mv"] = {}
    for k in (2, 3):
        out = []
        for c in range(-7, 8):
            acc = np.zeros(GRID_N)
            for i in range(3):
                if (abs(c) >> i) & 1:
                    acc += waves[(f"g{k}", i)][0 if c > 0 else 1]
            out.append([float(x) for x in acc])
        sec["g_rise_mv"][str(k)] = {"codes": list(range(-7, 8)), "waves": out}
    sec["lags_ok"] = {str(k): int(round(figs[f"echo_lag{k}_ok"])) for k in (1, 2, 3, 4)}
    for key in ("line_rise_mv", "line_fall_mv"):
        sec[key] = [float(x) for x in sec[key]]
    for fam in ("vref_rise_mv", "vref_fall_mv", "h_rise_mv"):
        sec[fam] = {k: [float(x) for x in v] for k, v in sec[fam].items()}
    for tab in ("hi_mv", "lo_mv"):
        sec["ec_table"][tab] = [float(x) for x in sec["ec_table"][tab]]
    for k in sec["h_table"]:
        sec["h_table"][k]["dv_mv"] = [float(x) for x in sec["h_table"][k]["dv_mv"]]
    return sec


if __name__ == "__main__":
    if "--deck" in sys.argv:
        write_deck()
        print(f"wrote {HERE / 'echo.sp'}")
