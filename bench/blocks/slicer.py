"""The slicer's bench side: mismatch seeds, control-language pieces, the block deck and its reader.

Mismatch (the architecture, section 6 Benches): every transistor of cells/rx/slicer.sp has
its own delvtrand parameter dv_<name> (volts, default 0). One slicer instance of seed s gets
    dv = 27 mV / sqrt(nfin) * z,  z = numpy.random.default_rng(s).standard_normal(n)
with the n transistors taken in the order in which they appear in cells/rx/slicer.sp.
The lane (R-3) uses LANE_SEED; its two instances sa0 and sa1 get the seeds
1000 * LANE_SEED + 1 and + 2 (instance_seeds()), apart from the offset bench's seeds 1..30.

The block deck bench/blocks/slicer.sp is written by this file (`python3 bench/blocks/slicer.py
--write`), since it carries the lane seed's values as literals; read() checks that it is current.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CELL = ROOT / "cells/rx/slicer.sp"
DECK = ROOT / "bench/blocks/slicer.sp"
SIGMA_MV_SQRT_FIN = 27.0
LANE_SEED = 1
OFFSET_SEEDS = tuple(range(1, 31))
LEVELS = {"lo": 0.25, "mid": 0.5, "hi": 0.75}     # input common mode, fraction of VDD
T_EDGE0 = 55e-12      # first rising 50 % crossing of the benches' ideal ck (10 ps edges)
TCK = 125e-12
T_READ = 85e-12       # q is read this long after each rising edge (mid reset phase)
PORTS = "inp inn ck tl0 tl1 tl2 tl3 tl4 tl5 th0 th1 th2 th3 th4 th5 cal q qb vdd vss"


# ---------------------------------------------------------------- mismatch

def transistors(cell=CELL):
    """[(parameter, nfin)] of every transistor, in the cell file's order."""
    text = Path(cell).read_text()
    rows = re.findall(r"^N\S+\s.*?nfin=(\d+)\s.*?delvtrand=\{(dv_\w+)\}", text, re.M)
    head = re.search(r"^\.subckt slicer .*?(?=^[^+])", text, re.M | re.S).group(0)
    declared = re.findall(r"(dv_\w+)=0", head)
    names = [p for _, p in rows]
    if names != declared or len(set(names)) != len(names):
        raise ValueError("cells/rx/slicer.sp: the .subckt's dv_ parameters and the devices' "
                         "delvtrand parameters disagree")
    return [(p, int(n)) for n, p in rows]


def mismatch(seed: int, sigma_mv_sqrt_fin: float = SIGMA_MV_SQRT_FIN) -> dict:
    """delvtrand values (V) of one slicer instance: {dv_name: value}, seed as stated above."""
    tr = transistors()
    z = np.random.default_rng(int(seed)).standard_normal(len(tr))
    return {p: float(sigma_mv_sqrt_fin * 1e-3 / math.sqrt(nf) * zi) for (p, nf), zi in zip(tr, z)}


def instance_seeds(lane_seed: int = LANE_SEED) -> dict:
    """The lane's two slicer instances' seeds."""
    return {"sa0": 1000 * lane_seed + 1, "sa1": 1000 * lane_seed + 2}


def lane_mismatch(lane_seed: int = LANE_SEED) -> dict:
    """The lane's two instances: {"sa0": {dv: V}, "sa1": {dv: V}}, and for the lane deck
    "params": the .param lines giving sa0_dv_*/sa1_dv_* their values, "instance": the
    parameters to put on the xlane instance line ('sa0_dv_cbn={sa0_dv_cbn} ...'), which
    cells/lane.sp declares on its .subckt line (lane_subckt_params()) and passes to xsa0/xsa1
    (lane_instance_params('sa0'), lane_instance_params('sa1'))."""
    out = {k: mismatch(s) for k, s in instance_seeds(lane_seed).items()}
    out["params"] = "\n".join(lane_param_lines(lane_seed, out))
    out["instance"] = " ".join(f"{i}_{p}={{{i}_{p}}}" for i in ("sa0", "sa1") for p, _ in transistors())
    return out


def lane_subckt_params():
    """'sa0_dv_cbn=0 ... sa1_dv_...=0' for the .subckt lane line (0: nominal devices)."""
    return " ".join(f"{i}_{p}=0" for i in ("sa0", "sa1") for p, _ in transistors())


def instance_params(values: dict) -> str:
    """'dv_a=1.234e-03 dv_b=...' for an instance line (xsa0 ... slicer <this>)."""
    return " ".join(f"{k}={v:.6e}" for k, v in values.items())


def lane_instance_params(inst):
    """The parameter list for the lane's instance line (cells/lane.sp):
    'dv_cbn={sa0_dv_cbn} dv_cbp={sa0_dv_cbp} ...' (inst 'sa0' or 'sa1')."""
    return " ".join(f"{p}={{{inst}_{p}}}" for p, _ in transistors())


def lane_param_lines(lane_seed: int = LANE_SEED, mm=None):
    """'.param sa0_dv_cbn=... ' lines giving both lane instances their seed's values
    (for the lane deck, bench/lane.py)."""
    mm = mm or {k: mismatch(s) for k, s in instance_seeds(lane_seed).items()}
    out = []
    for inst in ("sa0", "sa1"):
        vals = mm[inst]
        items = [f"{inst}_{k}={v:.6e}" for k, v in vals.items()]
        out += [".param " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]
    return out


# ---------------------------------------------------------------- deck pieces

def sources(dc_level="{vdd/4}"):
    """Bench sources: ck, inputs as a DC part (altered while stopped) in series with two
    PWL parts switched by the parameters pa, pb; trim bits and cal as DC sources."""
    s = ["Vdd vdd 0 {vdd}", "Vss vss 0 0",
         "Vck ck 0 pulse({ckv0*vdd} {vdd} 50p 10p 10p 52.5p 125p)",
         f"Vinp inp inp1 dc {dc_level} ac {{acp}}", f"Vinn inn inn1 dc {dc_level} ac {{acn}}",
         "Vcal cal 0 dc 0"]
    for t in ("tl", "th"):
        for k in range(6):
            s.append(f"V{t}{k} {t}{k} 0 dc {{{(k == 5) * 1}*vdd}}")
    s += ["* the next stage's input and its wire on each output",
          "Cq q 0 {2f*cscale}", "Cqb qb 0 {2f*cscale}"]
    return s


def instance(params=True):
    tr = transistors()
    extra = " ".join(f"{p}={{p_{p}}}" for p, _ in tr) if params else ""
    return f"Xs {PORTS} slicer {extra}"


def ctl_mismatch(values):
    """alterparam lines for one instance's mismatch (values: {dv: V}, missing = 0)."""
    return [f"alterparam p_{p}={values.get(p, 0.0):.6e}" for p, _ in transistors()]


def ctl_code(trim, var):
    """alter the six bit sources of trim ('tl' or 'th') from control variable var."""
    out = []
    for k in range(6):
        out.append(f"let bitv = vddv*(floor({var}/{2**k}) - 2*floor({var}/{2**(k+1)}))")
        out.append(f"alter v{trim}{k} dc = $&bitv")
    return out


def ctl_decide(var="qq"):
    """Wait for the next decision (one clock period) and put q (1/0) into var."""
    return ["delete all", "let ts = 140e-12 + 125e-12*kdec", "stop when time > $&ts", "resume",
            "let nq = length(v(q))", f"let {var} = v(q)[nq-1] gt vddv/2", "let kdec = kdec + 1"]


def ctl_inputs(level, vd_var="vdv", cal_on=False):
    """Set the inputs: common mode level*VDD, difference vd_var (V)."""
    return [f"let vp = vddv*{level} + {vd_var}/2", f"let vn = vddv*{level} - {vd_var}/2",
            "alter vinp dc = $&vp", "alter vinn dc = $&vn"]


def ctl_bisect(name, level, center_var, half_mv, steps):
    """Offset (mV, positive = says 1 at zero input) at one level by bisection of the input
    difference within center +- half; echoes 'name = value' and leaves it in offv."""
    out = [f"let lo = {center_var} - {half_mv}e-3", f"let hi = {center_var} + {half_mv}e-3",
           "let j = 0", f"while j < {steps}", "  let vdv = (lo + hi)/2"]
    out += ["  " + l for l in ctl_inputs(level)] + ["  " + l for l in ctl_decide()]
    out += ["  if qq > 0.5", "    let hi = vdv", "  else", "    let lo = vdv", "  end",
            "  let j = j + 1", "end", "let offv = -1000*(lo + hi)/2", f'echo "{name} = $&offv"']
    return out


def ctl_sar(trim, level, result_var):
    """The offset calibration's SAR on one trim (the project's interface contract): cal = 1, inputs at
    level*VDD, MSB first from code 0: set the bit, decide, keep it if the decision is 0.
    One decision a step (the transistor slicer is noiseless, so N decisions agree)."""
    out = ["let vdv = 0"] + ctl_inputs(level) + [f"let {result_var} = 0", "let bw = 32",
                                                 "while bw > 0.5", f"  let ctry = {result_var} + bw"]
    out += ["  " + l for l in ctl_code(trim, "ctry")] + ["  " + l for l in ctl_decide()]
    out += ["  if qq < 0.5", f"    let {result_var} = ctry", "  end", "  let bw = bw/2", "end"]
    out += ctl_code(trim, result_var)
    return out


# ---------------------------------------------------------------- the block deck

TDEC_SEQ = [(lvl, vd) for lvl in ("lo", "mid", "hi") for vd in (0.05, -0.05, 0.005, -0.005)]
# transition instants (ps) of the sources against ck's rising 50 %: through the inputs' 4.3 ps
# time constants the inputs cross about 4 ps later, so the sweep covers -3.5 to 16.5 ps at the
# slicer (every window edge at tt, ss and ff fell between 1.2 and 10.6 ps, 2026-12-20)
SH_TX_PS = [-7.5 + 1.5 * k for k in range(14)]
SH_REF_PS = 40.0                         # reference transitions: 40 ps before and after the edge
SH_A = 0.05                              # +-50 mV differential steps (about the eye's half height)
SH_LEVELS = ("lo", "hi")


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.4g} {{{v}}}" for t, v in points) + ")"


def _tdec_pwl(sign):
    """Part A: a -50 mV first period, then per level +50, -50, +5, -5 mV; changes 10 ps wide
    in the middle of each reset phase. Relative to the DC part (VDD/4)."""
    seq = [("lo", -0.05)] + TDEC_SEQ
    def val(lvl, vd):
        return f"pa*(vdd*{LEVELS[lvl] - 0.25:g} {sign} {vd / 2:g})"
    pts = [(0.0, val(*seq[0]))]
    for n in range(1, len(seq)):
        tc = T_EDGE0 + TCK * n - TCK / 2 + 27.5e-12      # 90 ps after edge n-1
        pts += [(tc - 5e-12, val(*seq[n - 1])), (tc + 5e-12, val(*seq[n]))]
    return _pwl(pts)


def _sh_txs():
    """Per level: a settling period, the +A reference (step 40 ps before the edge), the
    sweep, the -A reference (step 40 ps after the edge)."""
    return [-SH_REF_PS, -SH_REF_PS] + SH_TX_PS + [SH_REF_PS]


def _sh_pwl(sign):
    """Part B: per level, one period per transition instant t_x: the input sits at -A and
    steps to +A at edge + t_x (15 ps ramp), back to -A 70 ps after the edge."""
    pts = [(0.0, f"pb*({sign}{-SH_A / 2:g})")]
    n = 1
    for lvl in SH_LEVELS:
        cm = f"vdd*{LEVELS[lvl] - 0.25:g}"
        for tx in _sh_txs():
            te = T_EDGE0 + TCK * n
            lo_v = f"pb*({cm} {sign} {-SH_A / 2:g})"
            hi_v = f"pb*({cm} {sign} {SH_A / 2:g})"
            pts += [(te - 50e-12, lo_v), (te + tx * 1e-12 - 7.5e-12, lo_v),
                    (te + tx * 1e-12 + 7.5e-12, hi_v), (te + 62.5e-12, hi_v), (te + 72.5e-12, lo_v)]
            n += 1
    return _pwl(pts), n


# ---- the lane's fixture around the slicer under test (the design review, R-17) ----
R_LINE = 25.0           # the line's source: this end's 50 ohm driver against the 50 ohm trace
R_VREF = 100.0          # vref's source: the replica's 200 ohm against its 200 ohm load (architecture, section 2)
C_LINE_FF = 171.0       # the line's node: 150 fF pad, ~6 fF drv, 1 + 5 + 5 fF wires, ~4 fF of the two slicers' gates
C_VREF_FF = C_LINE_FF / 4   # 100 ohm x C_ref = 25 ohm x C_line (DR-2; the replica's Cref and ee sizing)
C_VREF_REST_FF = C_VREF_FF - 15.0 - 4.0   # the replica's and efir's share: C_ref less 5 + 5 + 5 fF wires and the gates
N8_EDGE = 25e-12        # the stand-in for dly's last node n8: 0-100 % ramps (20 ps 10-90 %)
N8_T0 = 18e-12          # its first fall before the shift: ck then first crosses near T_EDGE0 at tt
CK_FIND = 20e-12        # a rising crossing of ck is looked for this far either side of its nominal instant


def _trap(arg):
    """A B-source expression of the stand-in's 8 GHz trapezoid (0..1) at time arg: rising
    over N8_EDGE from 0, high until half a period, falling over N8_EDGE; no breakpoints."""
    ph = f"(({arg}) - 125p*floor(({arg})/125p))"
    e = f"{N8_EDGE * 1e12:g}p"
    top = f"{(TCK / 2 + N8_EDGE) * 1e12:g}p"
    return f"max(0, min(1, min({ph}/{e}, ({top} - {ph})/{e})))"


def fixture():
    """The slicer under test (Xs, on ck) in the lane's surroundings: clk_buf driven by a copy
    of dly's output stage and loaded as cells/lane.sp loads it, the line and vref through
    their source impedances, and the second slicer (Xt, on ckb) on the same inputs."""
    tr = transistors()
    dv = " ".join(f"{p}={{p_{p}}}" for p, _ in tr)
    L = ["Vdd vdd 0 {vdd}",
         "Vdds vdds 0 {vdd}   ; the slicer under test's own supply (its power)",
         "Vss vss 0 0",
         "* ---- the clock: n8 (dly's last node) is a stand-in ramp; dly's output stage, clk_buf and",
         "* every load of ck and ckb are those of cells/lane.sp. tsh (s) shifts the ramp so that ck",
         "* crosses VDD/2 rising at 55 ps + n*125 ps; each figure is timed from ck's own crossing.",
         f"Bn8 n8 0 V = {{vdd}}*(1 - {_trap(f'time - tsh - {N8_T0 * 1e12:g}p')})",
         "Nbon ckd n8 vss vss nmos_slvt nfin=5 l=20n   ; dly's output stage (cells/clk/dly.sp Nbon)",
         "Nbop ckd n8 vdd vdd pmos_slvt nfin=5 l=20n   ; dly's output stage (cells/clk/dly.sp Nbop)",
         "Cw_ckd ckd vss {1f*cscale}",
         "Xbuf ckd ck ckb vdd vss clk_buf",
         "Vckm ck cks 0   ; the clock's current into the slicer under test",
         "Cw_ck ck vss {3f*cscale}",
         "Cw_ckb ckb vss {3f*cscale}",
         "* the receive divider on ck/ckb (its ck4 output carries its wire; the second divider and",
         "* des8's stage-1 clock inverter, which load ck only through it, are left out)",
         "Xdr4 ck ckb ck4 ck4b vdd vss div2",
         "Cw_ck4 ck4 vss {1f*cscale}",
         "Cw_ck4b ck4b vss {1f*cscale}",
         "* des8's retiming latch: q0 (this slicer's q) and ck/ckb, as in cells/rx/des8.sp",
         "Xret q ckb ck q0r vdd vss latch",
         "Cw_q0 q vss {1f*cscale}",
         "Cw_q0b qb vss {0.15f*cscale}",
         "Cw_q0r q0r vss {0.15f*cscale}",
         "* ---- the inputs: a DC part (altered while stopped) in series with two PWL parts switched",
         "* by pa, pb, at each source; the line through 25 ohm, vref through 100 ohm",
         "Vinp lsrc ls1 dc {vdd/4}", "Vinn rsrc rs1 dc {vdd/4}",
         f"Rline lsrc dpad {R_LINE:g}   ; drv's 50 ohm against the trace's 50 ohm",
         "xpad dpad line vss pad",
         "Cdrv line vss {6f*cscale}   ; drv's output devices",
         "Cw_line line vss {1f*cscale}",
         "Cw_sa0p line vss {5f*cscale}",
         "Cw_sa1p line vss {5f*cscale}",
         f"Rvref rsrc vref {R_VREF:g}   ; the replica's node: its 200 ohm legs against its 200 ohm load",
         f"Cref vref vss {{{C_VREF_REST_FF:g}f*cscale}}   ; the replica's and efir's share of C_ref = C_line/4",
         "Cw_sum vref vss {5f*cscale}",
         "Cw_sa0n vref vss {5f*cscale}",
         "Cw_sa1n vref vss {5f*cscale}",
         "* the probe: the same sources into the stated node time constants with no slicer, whose",
         "* difference crosses zero where the slicer inputs' would without the slicers' kickback",
         f"Rpl lsrc pl {R_LINE:g}", f"Cpl pl vss {{{C_LINE_FF:g}f*cscale}}",
         f"Rpr rsrc pr {R_VREF:g}", f"Cpr pr vss {{{C_VREF_FF:g}f*cscale}}",
         "Vcal cal 0 dc 0"]
    for t in ("tl", "th"):
        for k in range(6):
            L.append(f"V{t}{k} {t}{k} 0 dc {{{(k == 5) * 1}*vdd}}")
    L += [f"Xs line vref cks tl0 tl1 tl2 tl3 tl4 tl5 th0 th1 th2 th3 th4 th5 cal q qb vdds vss slicer {dv}",
          "* the second slicer on ckb, nominal devices, codes 32/32",
          "Xt line vref ckb vss vss vss vss vss vdd vss vss vss vss vss vdd cal q1 q1b vdd vss slicer",
          "Cw_q1 q1 vss {1f*cscale}",
          "Cw_q1b q1b vss {0.15f*cscale}",
          "* the divider's stated start (cells/lane.sp's bench, bench/lane.py)",
          ".ic v(xdr4.m)=0 v(xdr4.mi)={vdd} v(xdr4.sp)=0 v(xdr4.sn)={vdd}"]
    return L


def alone():
    """Part D's circuit, built inside .control: the slicer under test alone on ideal
    sources (its own input capacitance and its input switches' noise)."""
    L = ["* slicer alone on ideal sources: input capacitance and the switches' noise",
         ".include @HEADER@", ".include @NETLIST@", ".param ckv0=0 acp=0 acn=0",
         "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vck ck 0 dc {ckv0*vdd}",
         "Vinp inp 0 dc {vdd/4} ac {acp}", "Vinn inn 0 dc {vdd/4} ac {acn}", "Vcal cal 0 dc 0"]
    for t in ("tl", "th"):
        for k in range(6):
            L.append(f"V{t}{k} {t}{k} 0 dc {{{(k == 5) * 1}*vdd}}")
    L += [f"Xs {PORTS} slicer", "Cq q 0 {1f*cscale}", "Cqb qb 0 {0.15f*cscale}", ".end"]
    return ["circbyline " + l for l in L]


def _ck_find(name, i0, level="vh", rising=True):
    """Control lines: the index (fractional, 0.5 ps grid) of ck's crossing of level within
    CK_FIND of index i0 into name; a crossing not found fails the run."""
    w = int(round(CK_FIND / 0.5e-12))
    c1, c2 = ("<", ">=") if rising else (">", "<=")
    return [f"let {name} = 0", f"let i = {i0 - w}", f"while i < {i0 + w}",
            f"  if v(ck)[i] {c1} {level}", f"    if v(ck)[i+1] {c2} {level}",
            f"      let {name} = i + ({level} - v(ck)[i])/(v(ck)[i+1] - v(ck)[i])",
            "      break", "    end", "  end", "  let i = i + 1", "end",
            f"if {name} eq 0", f'  echo "slicer deck error: no crossing of ck near {i0 * 0.5:g} ps"', "end"]


def deck_text():
    """The block deck (a template for kd.render: @HEADER@, @NETLIST@)."""
    tr = transistors()
    lane = lane_mismatch()
    shp, n_sh = _sh_pwl("+")
    shn, _ = _sh_pwl("-")
    L = ["slicer block bench: decision times, offsets, trims, the lane seed, setup/hold, power",
         "* Written by bench/blocks/slicer.py (--write); do not edit by hand.",
         "* One slicer at the header's corner under the lane's clock (R-17): clk_buf, driven by a",
         "* copy of dly's output stage and loaded as in cells/lane.sp (the second slicer on ckb,",
         "* the receive divider, des8's retiming latch, the 3 fF clock wires), ck rising through",
         "* VDD/2 at about 55 ps + n*125 ps; inputs through the line's 25 ohm (with its pad) and",
         "* vref's 100 ohm into the lane's node capacitances, shared with the second slicer.",
         "* The clock's reference instant is ck's rising VDD/2 crossing at clk_buf's output, the",
         "* instant that bench/lane.py's Lane.decisions reads on ck: every time below is from it.",
         "* Prints 'slicer_... = number' lines:",
         "*   slicer_ck_shift_ps  the shift that put ck's crossing on 55 ps + n*125 ps (first run);",
         "*       slicer_ck_err_ps  ck's largest distance from there in part A; slicer_ck_rise_ps",
         "*       ck's 10-90 % rise; slicer_ck_high_ps  ck's time above VDD/2",
         "*   slicer_tdec_{lo,mid,hi}_ps  worse sign of a 5 mV input after a 50 mV opposite",
         "*       decision, ck rising 50 % to q at VDD/2, at VDD/4, VDD/2, 3VDD/4 (DR-1); slicer_ok_*",
         "*   slicer_clk_to_q_ps  the same at 50 mV, worse edge and level; slicer_cq_{lvl}_ps per level;",
         "*       slicer_cq_fast_ps  the same at 50 mV, faster edge and level (the des8 deck's early q)",
         "*   slicer_offset_{lo,mid,hi}_mv  nominal devices, codes 32/32 (bisection, 0.5 mV bins)",
         "*   slicer_tl{0,63}_{lvl}_mv, slicer_th{0,63}_{lvl}_mv  offset at that code of one",
         "*       trim (the other at 32), nominal devices (bisection, 2.5 mV bins)",
         "*   slicer_sa0_{lvl}_mv, slicer_sa1_{lvl}_mv  untrimmed offsets of the lane's two",
         "*       instances (lane seed, codes 32/32; bisection, 1.5 mV bins)",
         "*   slicer_cin_{reset,eval}_ff  inn's capacitance at 1 GHz, cal = 0 (ck low / high);",
         "*       slicer_cin_cal_ff  inn's with cal = 1; slicer_cin_inp_cal_ff  inp's with cal = 1",
         "*   slicer_nsw_mv  rms noise of gp - gn from the input switches (.noise, to 1 THz: kT/C)",
         "*   slicer_power_uw  the slicer's supply plus its clock input over the decision-time run",
         "* and writes sh.dat (setup/hold run: the latch, ck and the probe) and noise.dat (the",
         "* switches' noise spectrum) for read(). Capacitance and noise are the slicer's alone, on",
         "* ideal sources (part D's own circuit). Offsets are input-referred at the sources,",
         "* positive = the slicer says 1 at zero input.",
         ".include @HEADER@", ".include @NETLIST@",
         ".param pa=0 pb=0 tsh=0",
         "* da, db: parts A and B are delayed past every run (1 s) while not in use, so that",
         "* their PWL corners do not cut the time steps of the runs that do not use them",
         ".param da=1 db=1",
         ".param " + " ".join(f"p_{p}=0" for p, _ in tr[:40]),
         ".param " + " ".join(f"p_{p}=0" for p, _ in tr[40:])]
    L += fixture()
    L += ["* PWL parts: A (decision times) and B (setup/hold), in series with the DC parts",
          f"Vpa ls1 ls2 {_tdec_pwl('+')} td={{da}}", f"Vna rs1 rs2 {_tdec_pwl('-')} td={{da}}",
          f"Vpb ls2 0 {shp} td={{db}}", f"Vnb rs2 0 {shn} td={{db}}", ".control",
          "* vddv: this corner's supply (the source's own value), kept in the const plot",
          "setplot const", "let vddv = @vdd[dc]"]
    # ---- 0: the clock's shift
    i_ref = int(round((T_EDGE0 + 2 * TCK) / 0.5e-12))
    L += ["* ---- 0: where ck crosses with no shift; the shift puts its third edge on 305 ps",
          "setplot const", "reset", f"tran 0.5p {(T_EDGE0 + 2 * TCK) * 1e12 + 40:.0f}p 0 2p",
          "linearize v(ck)", "let vh = vddv/2"] + _ck_find("ick", i_ref)
    L += [f"let shv = ({i_ref} - ick)*0.5e-12", "alterparam tsh = $&shv",
          "let shps = shv*1e12", 'echo "slicer_ck_shift_ps = $&shps"', "destroy all"]
    # ---- A: decision times, clk-to-q, power
    nA = 1 + len(TDEC_SEQ)
    L += ["* ---- A: decision times, clock to q, power", "setplot const", "alterparam pa=1",
          "alterparam da=0", "reset", f"tran 0.5p {(T_EDGE0 + TCK * nA) * 1e12:.0f}p 0 2p",
          "linearize v(q) v(vdds) vdds#branch v(ck) v(cks) vckm#branch", "let vh = v(vdds)[0]/2",
          "let ckerr = 0"]
    worst = {"lo": [], "mid": [], "hi": []}
    big, bigl = [], {}
    for n, (lvl, vd) in enumerate(TDEC_SEQ, start=1):
        i0 = int(round((T_EDGE0 + TCK * n) / 0.5e-12))
        rising = vd > 0
        cmp1, cmp2 = ("<", ">=") if rising else (">", "<=")
        nm = f"td{n}"
        L += _ck_find(f"ik{n}", i0)
        L += [f"if abs(ik{n} - {i0}) > ckerr", f"  let ckerr = abs(ik{n} - {i0})", "end",
              f"let {nm} = 999", f"let i = floor(ik{n})", f"while i < {i0 + 240}",
              f"  if v(q)[i] {cmp1} vh", f"    if v(q)[i+1] {cmp2} vh",
              f"      let {nm} = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]) - ik{n})*0.5",
              "      break", "    end", "  end", "  let i = i + 1", "end"]
        (worst[lvl] if abs(vd) < 0.01 else big).append(nm)
        if abs(vd) > 0.01:
            bigl.setdefault(lvl, []).append(nm)
    i6 = int(round((T_EDGE0 + TCK * 6) / 0.5e-12))
    L += ["let ckerr = ckerr*0.5", 'echo "slicer_ck_err_ps = $&ckerr"',
          "let v10 = vh*0.2", "let v90 = vh*1.8"]
    L += _ck_find("i10", i6, "v10") + _ck_find("i90", i6, "v90")
    L += _ck_find("ifall", i6 + int(round(TCK / 2 / 0.5e-12)), "vh", rising=False)
    L += ["let ckr = (i90 - i10)*0.5", 'echo "slicer_ck_rise_ps = $&ckr"',
          "let ckh = (ifall - ik6)*0.5", 'echo "slicer_ck_high_ps = $&ckh"']
    for lvl, names in worst.items():
        L += [f"let w = {names[0]}", f"if {names[1]} > w", f"  let w = {names[1]}", "end",
              f'echo "slicer_tdec_{lvl}_ps = $&w"', f"let ok = w lt 62.5", f'echo "slicer_ok_{lvl} = $&ok"']
    for lvl, names in bigl.items():
        L += [f"let w = {names[0]}", f"if {names[1]} > w", f"  let w = {names[1]}", "end",
              f'echo "slicer_cq_{lvl}_ps = $&w"']
    L += [f"let w = {big[0]}"] + sum(([f"if {b} > w", f"  let w = {b}", "end"] for b in big[1:]), [])
    L += ['echo "slicer_clk_to_q_ps = $&w"', f"let w = {big[0]}"]
    L += sum(([f"if {b} < w", f"  let w = {b}", "end"] for b in big[1:]), [])
    L += ['echo "slicer_cq_fast_ps = $&w"',
          "let pw = -v(vdds)*vdds#branch + v(cks)*vckm#branch",
          f"let pm = mean(pw[{int(T_EDGE0 / 0.5e-12)},{int((T_EDGE0 + TCK * nA) / 0.5e-12) - 1}])*1e6",
          'echo "slicer_power_uw = $&pm"', "destroy all"]
    # ---- B: setup/hold
    L += ["* ---- B: setup and hold (transitions swept across the edge; read() finds the window)",
          "setplot const", "alterparam pa=0", "alterparam da=1", "alterparam pb=1",
          "alterparam db=0", "reset", f"tran 0.5p {(T_EDGE0 + TCK * n_sh) * 1e12:.0f}p 0 2p",
          "set wr_singlescale", "set wr_vecnames", "linearize v(xs.oa) v(xs.ob) v(ck) v(pl) v(pr)",
          "wrdata sh.dat v(xs.oa) v(xs.ob) v(ck) v(pl) v(pr)", "destroy all"]
    # ---- C: offsets, trims, the lane seed: one continuous run per instance
    L += ["* ---- C: offsets by bisection (inputs and codes altered while the run is stopped)",
          "setplot const", "alterparam pb=0", "alterparam db=1", "reset"]
    n_c = 3 * 10 + 12 * 8 + 2
    L += ["let kdec = 1", "stop when time > 140p", f"tran 2p {(140 + 125 * (n_c + 2))}p 0 2p", "let zero = 0"]
    for lvl, f in LEVELS.items():
        L += ctl_bisect(f"slicer_offset_{lvl}_mv", f, "zero", 32, 7)
    for trim, other in (("tl", "th"), ("th", "tl")):
        for code in (0, 63):
            L += [f"let cc = {code}"] + ctl_code(trim, "cc")
            for lvl, f in LEVELS.items():
                L += ctl_bisect(f"slicer_{trim}{code}_{lvl}_mv", f, "zero", 80, 6)
            L += ["let cc = 32"] + ctl_code(trim, "cc")
    L += ["destroy all"]
    for inst in ("sa0", "sa1"):
        L += [f"* lane seed {LANE_SEED}, instance {inst} (seed {instance_seeds()[inst]})", "setplot const"]
        L += ctl_mismatch(lane[inst]) + ["reset", "let kdec = 1", "stop when time > 140p",
                                         f"tran 2p {140 + 125 * (3 * 8 + 2)}p 0 2p", "let zero = 0"]
        for lvl, f in LEVELS.items():
            L += ctl_bisect(f"slicer_{inst}_{lvl}_mv", f, "zero", 48, 6)
        L += ["destroy all"]
    # ---- D: input capacitance and the switches' noise, on the slicer alone
    L += ["* ---- D: input capacitance at 1 GHz (ck held low, then high) and the switches' noise,",
          "* on the slicer alone with ideal sources (its own circuit, nominal devices)", "setplot const"]
    L += alone()
    L += ["alterparam acn=1", "reset", "ac lin 1 1e9 1e9",
          "let cin = -imag(vinn#branch)/(2*pi*1e9)*1e15", 'echo "slicer_cin_reset_ff = $&cin"',
          "destroy all", "alterparam ckv0=1", "reset", "ac lin 1 1e9 1e9",
          "let cin = -imag(vinn#branch)/(2*pi*1e9)*1e15", 'echo "slicer_cin_eval_ff = $&cin"',
          "destroy all", "alter vcal dc = $&vddv", "ac lin 1 1e9 1e9",
          "let cin = -imag(vinn#branch)/(2*pi*1e9)*1e15", 'echo "slicer_cin_cal_ff = $&cin"',
          "destroy all", "alterparam acn=0", "alterparam acp=1", "reset", "alter vcal dc = $&vddv",
          "ac lin 1 1e9 1e9", "let cin = -imag(vinp#branch)/(2*pi*1e9)*1e15",
          'echo "slicer_cin_inp_cal_ff = $&cin"', "destroy all",
          "alterparam acp=0", "alterparam ckv0=0", "reset", "alter vcal dc = 0",
          "noise v(xs.gp,xs.gn) vinp dec 20 1e6 1e12", "setplot noise1", "set wr_singlescale",
          "set wr_vecnames", "wrdata noise.dat onoise_spectrum", "setplot noise2",
          "let nsw = onoise_total*1000", 'echo "slicer_nsw_mv = $&nsw"',
          "echo KD_DONE", ".endc", ".end"]
    text = "\n".join(L) + "\n"
    return text


def render(folder):
    """The deck at this corner (fills @VDD@ forms kd.render does not know)."""
    return DECK.read_text()


# ---------------------------------------------------------------- the reader

T_EVAL_PS = 62.5        # the evaluation phase: a decision must be in q by then (DR-1)


def _setup_hold(folder, vdd, figs):
    """Setup and hold (ps) from sh.dat. Per level, +-50 mV steps (15 ps ramps) cross at
    edge + t_x. A decision counts as taken when it is the step's side and arrives in time:
    the latch (oa or ob at VDD/2) no later than the reference decision of that side (step
    40 ps away from the edge) plus the slack T_lim - clk-to-q, where T_lim is the smaller of
    the evaluation phase and the static 5 mV decision time at that level (DR-1), so a step
    inside the window leaves the slicer less than the 5 mV that DR-1 guarantees. The window
    [t1, t2] holds every t_x whose decision is not taken: setup = -t1, hold = t2 (linear in
    the latch time between sweep points, 1.5 ps apart). When the static 5 mV decision at
    that level misses the evaluation phase (slicer_ok_<level> = 0: no instant keeps the 5 mV
    of DR-1), or even the references miss the slack (a slicer slower than the phase), the
    window is the whole phase: 62.5/2 each. t_x is where the probe (the inputs' sources
    into the stated node time constants, no slicer) crosses zero, the edge ck's own rising
    VDD/2 crossing."""
    import sys as _s
    _s.path.insert(0, str(ROOT / "bench"))
    import kd
    w = kd.read_wrdata(Path(folder) / "sh.dat")
    t, oa, ob = w["time"], w["v(xs.oa)"], w["v(xs.ob)"]
    t_ck = _crossings(t, w["v(ck)"] - vdd / 2, rising=True)
    t_in = _crossings(t, w["v(pl)"] - w["v(pr)"], rising=True)
    out, n = {}, 1
    for lvl in SH_LEVELS:
        rows = []
        for _ in _sh_txs():
            te = _nearest(t_ck, T_EDGE0 + TCK * n, CK_FIND, "ck's rising crossing")
            # the probe's input step: rising through zero within the period about the edge
            tx = (_nearest(t_in, te, 55e-12, "the input step's crossing") - te) * 1e12
            n += 1
            m = (t > te) & (t < te + T_EVAL_PS * 1e-12)
            ia = np.where(oa[m] < vdd / 2)[0]
            ib = np.where(ob[m] < vdd / 2)[0]
            ta = t[m][ia[0]] - te if len(ia) else np.inf
            tb = t[m][ib[0]] - te if len(ib) else np.inf
            rows.append((tx, ta < tb, min(ta, tb) * 1e12))
        rows = rows[1:]                                  # drop the settling period
        refp, refm, sweep = rows[0], rows[-1], rows[1:-1]
        slack = min(T_EVAL_PS, figs[f"slicer_tdec_{lvl}_ps"]) - figs[f"slicer_cq_{lvl}_ps"]
        if figs[f"slicer_ok_{lvl}"] < 0.5 or not (refp[1] and not refm[1]) or slack <= 0 \
                or not np.isfinite(refp[2] + refm[2]):
            out[lvl] = (T_EVAL_PS / 2, T_EVAL_PS / 2, "late")
            continue
        limp, limm = refp[2] + slack, refm[2] + slack
        ok = [(x, p, d, (d <= limp) if p else (d <= limm)) for x, p, d in sweep]
        last_p = max(i for i, r in enumerate(ok) if r[1]) if any(r[1] for r in ok) else -1
        first_m = min(i for i, r in enumerate(ok) if not r[1]) if any(not r[1] for r in ok) else len(ok)
        good_p = [i for i in range(0, last_p + 1) if ok[i][1] and ok[i][3] and all(ok[j][3] for j in range(i + 1))]
        good_m = [i for i in range(first_m, len(ok)) if not ok[i][1] and ok[i][3] and all(ok[j][3] for j in range(i, len(ok)))]
        if good_p:
            a = good_p[-1]
            x0, _, d0, _ = ok[a]
            if a + 1 < len(ok) and ok[a + 1][1] and ok[a + 1][2] > d0:
                x1, _, d1, _ = ok[a + 1]
                t1 = x0 + (limp - d0) / (d1 - d0) * (x1 - x0)
            else:
                t1 = x0
        else:
            t1 = -SH_REF_PS
        if good_m:
            b = good_m[0]
            x1, _, d1, _ = ok[b]
            if b - 1 >= 0 and not ok[b - 1][1] and ok[b - 1][2] > d1:
                x0, _, d0, _ = ok[b - 1]
                t2 = x1 - (limm - d1) / (d0 - d1) * (x1 - x0)
            else:
                t2 = x1
        else:
            t2 = SH_REF_PS
        out[lvl] = (-t1, t2, "ok")
    return out


def _crossings(t, v, rising):
    """Times at which v passes zero (rising or falling), linear between samples."""
    i = np.where((v[:-1] < 0) != (v[1:] < 0))[0]
    tc = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    up = v[i + 1] > v[i]
    return tc[up] if rising else tc[~up]


def _nearest(times, t0, within, what):
    """The one time of times within `within` of t0; none (or two) fails the reader."""
    near = times[np.abs(times - t0) <= within]
    if len(near) != 1:
        raise ValueError(f"slicer deck: {len(near)} of {what} within {within * 1e12:g} ps of "
                         f"{t0 * 1e12:.1f} ps (want one)")
    return float(near[0])


def _deck_check():
    """The deck must be the one deck_text() writes. Only the lane seed's literal delvtrand
    values may differ (a cell whose fin counts changed, e.g. a planted sizing fault): those
    parameters are returned and reported in the section; anything else fails."""
    num = re.compile(r"^(alterparam p_dv_\w+)=\S+$", re.M)
    have, want = DECK.read_text(), deck_text()
    if num.sub(r"\1=", have) != num.sub(r"\1=", want):
        raise ValueError("bench/blocks/slicer.sp is not current: python3 bench/blocks/slicer.py --write")
    return sorted({a.split("=")[0][len("alterparam p_"):] for a, b in
                   zip(have.splitlines(), want.splitlines()) if a != b})


def read(folder: Path, figs: dict) -> dict:
    """The figures.json 'slicer' section from the deck's figures and sh.dat."""
    stale = _deck_check()
    need = [f"slicer_{k}" for k in ("tdec_lo_ps", "tdec_hi_ps", "clk_to_q_ps", "nsw_mv", "cq_lo_ps", "cq_hi_ps",
                                    "ok_lo", "ok_hi")]
    need += [f"slicer_{i}_{l}_mv" for i in ("sa0", "sa1") for l in LEVELS]
    need += [f"slicer_{t}{c}_{l}_mv" for t in ("tl", "th") for c in (0, 63) for l in LEVELS]
    need += [f"slicer_offset_{l}_mv" for l in LEVELS]
    gone = [k for k in need if k not in figs]
    if gone:
        raise ValueError(f"slicer deck: figures missing {gone}")
    import sys as _s
    _s.path.insert(0, str(ROOT / "bench"))
    import kd
    vdd = kd.corner()["vdd"]
    sh = _setup_hold(folder, vdd, figs)
    setup = max(v[0] for v in sh.values())
    hold = max(v[1] for v in sh.values())
    trim = {}
    codes = np.arange(64)
    for t in ("tl", "th"):
        trim[t] = {}
        for l in LEVELS:
            o0, o32, o63 = figs[f"slicer_{t}0_{l}_mv"], figs[f"slicer_offset_{l}_mv"], figs[f"slicer_{t}63_{l}_mv"]
            # threshold = -offset; measured at codes 0, 32 and 63, linear between (stated)
            v = -(np.interp(codes, [0, 32, 63], [o0, o32, o63]) - o32)
            trim[t][l] = [round(float(x), 3) for x in v]
    noise, nsw = _noise_estimate(folder)
    return {
        "seed": LANE_SEED,
        "lane_seed_values_stale": stale,
        "instance_seeds": instance_seeds(),
        "offset_mv": {i: {l: figs[f"slicer_{i}_{l}_mv"] for l in LEVELS} for i in ("sa0", "sa1")},
        "trim_mv": trim,
        "trim_note": "threshold shift (inp - inn at which the decision flips) against code 32, mV; measured at codes 0, 32 and 63 on nominal devices, linear between",
        "noise_mv_rms": round(noise, 3),
        "noise_mv_rms_switches": round(nsw, 3),
        "noise_note": f"estimate, not a transient noise run: the input switches' thermal noise on the gates (.noise, gp - gn) through a {T_INT*1e12:g} ps integrating window, root-sum-square with a stated {CORE_NOISE_MV:g} mV for the StrongARM core",
        "setup_ps": round(float(setup), 2), "hold_ps": round(float(hold), 2),
        "aperture_ps": {"centre_after_edge": round(float((hold - setup) / 2), 2),
                        "width": round(float(setup + hold), 2),
                        "note": "the window's centre after ck's rising 50 % and its width: setup = hold = width/2 about that centre if the sampling instant is placed by the aperture rather than by the edge"},
        "setup_hold_by_level": {k: {"setup_ps": round(float(v[0]), 2), "hold_ps": round(float(v[1]), 2), "state": v[2]} for k, v in sh.items()},
        "setup_hold_note": "window of instants at which a +-50 mV step (15 ps ramp) leaves the decision wrong or later than a static 5 mV input's (DR-1), capped by the 62.5 ps evaluation phase; worse of VDD/4 and 3VDD/4; setup before the rising 50 % of ck, hold after",
        "clk_to_q_ps": float(figs["slicer_clk_to_q_ps"]),
        "tdec_5mv_ps": {"lo": figs["slicer_tdec_lo_ps"], "hi": figs["slicer_tdec_hi_ps"]},
    }


T_INT = 10e-12          # integration window for the noise estimate (ck to the latch firing, ss: ~12 ps)
CORE_NOISE_MV = 1.0     # stated allowance for the StrongARM core (the architecture's budget), not measured


def _noise_estimate(folder):
    """Input-referred rms noise (mV), an estimate: the input switches' thermal noise on gp - gn
    (.noise spectrum S(f), ck low) seen through an integrating window of T_INT,
    sigma^2 = integral S(f)^2 sinc^2(f T_INT) df, root-sum-square with CORE_NOISE_MV."""
    import sys as _s
    _s.path.insert(0, str(ROOT / "bench"))
    import kd
    w = kd.read_wrdata(Path(folder) / "noise.dat")
    f, sv = w["frequency"], w["onoise_spectrum"]
    g = np.sinc(f * T_INT) ** 2
    var = float(np.sum(0.5 * (sv[1:] ** 2 * g[1:] + sv[:-1] ** 2 * g[:-1]) * np.diff(f)))
    return math.sqrt(var * 1e6 + CORE_NOISE_MV ** 2), math.sqrt(var) * 1e3


if __name__ == "__main__":
    if "--write" in sys.argv:
        DECK.write_text(deck_text())
        print(f"wrote {DECK}")
    if "--lane" in sys.argv:
        mm = lane_mismatch()
        for k in ("sa0", "sa1"):
            print(f"{k} (seed {instance_seeds()[k]}): {instance_params(mm[k])}")
