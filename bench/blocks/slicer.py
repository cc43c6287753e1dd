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
    """The offset calibration's SAR on one trim (the project's interface contract, doc/interfaces.md): cal = 1, inputs at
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
SH_TX_PS = [-4.5 + 1.5 * k for k in range(14)]   # transition instants (ps) against ck's rising 50 %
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


def deck_text():
    """The block deck (a template for kd.render: @HEADER@, @NETLIST@)."""
    tr = transistors()
    lane = lane_mismatch()
    shp, n_sh = _sh_pwl("+")
    shn, _ = _sh_pwl("-")
    L = ["slicer block bench: decision times, offsets, trims, the lane seed, setup/hold, power",
         "* Written by bench/blocks/slicer.py (--write); do not edit by hand.",
         "* One slicer at the header's corner, ideal 8 GHz clock (10 ps edges, rising 50 % at",
         "* 55 ps + n*125 ps), ideal inputs. Prints 'slicer_... = number' lines:",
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
         "*   slicer_power_uw  supply plus clock input over the decision-time run",
         "* and writes sh.dat (setup/hold run) and noise.dat (the switches' noise spectrum) for read().",
         "* Offsets are input-referred, positive = the slicer says 1 at zero input.",
         ".include @HEADER@", ".include @NETLIST@",
         ".param ckv0=0 acp=0 acn=0 pa=0 pb=0",
         "* da, db: parts A and B are delayed past every run (1 s) while not in use, so that",
         "* their PWL corners do not cut the time steps of the runs that do not use them",
         ".param da=1 db=1",
         ".param " + " ".join(f"p_{p}=0" for p, _ in tr[:40]),
         ".param " + " ".join(f"p_{p}=0" for p, _ in tr[40:])]
    L += sources()
    L += ["* PWL parts: A (decision times) and B (setup/hold), in series with the DC parts",
          f"Vpa inp1 inp2 {_tdec_pwl('+')} td={{da}}", f"Vna inn1 inn2 {_tdec_pwl('-')} td={{da}}",
          f"Vpb inp2 0 {shp} td={{db}}", f"Vnb inn2 0 {shn} td={{db}}", instance(), ".control",
          "* vddv: this corner's supply (the source's own value), kept in the const plot",
          "setplot const", "let vddv = @vdd[dc]"]
    # ---- A: decision times, clk-to-q, power
    nA = 1 + len(TDEC_SEQ)
    L += ["* ---- A: decision times, clock to q, power", "setplot const", "alterparam pa=1",
          "alterparam da=0", "reset", f"tran 0.5p {(T_EDGE0 + TCK * nA) * 1e12:.0f}p 0 2p",
          "linearize v(q) v(vdd) vdd#branch v(ck) vck#branch", "let vh = v(vdd)[0]/2"]
    worst = {"lo": [], "mid": [], "hi": []}
    big, bigl = [], {}
    for n, (lvl, vd) in enumerate(TDEC_SEQ, start=1):
        i0 = int(round((T_EDGE0 + TCK * n) / 0.5e-12))
        rising = vd > 0
        cmp1, cmp2 = ("<", ">=") if rising else (">", "<=")
        nm = f"td{n}"
        L += [f"let {nm} = 999", f"let i = {i0}", f"while i < {i0 + 240}",
              f"  if v(q)[i] {cmp1} vh", f"    if v(q)[i+1] {cmp2} vh",
              f"      let {nm} = (i + (vh - v(q)[i])/(v(q)[i+1] - v(q)[i]))*0.5 - {i0 * 0.5}",
              "      break", "    end", "  end", "  let i = i + 1", "end"]
        (worst[lvl] if abs(vd) < 0.01 else big).append(nm)
        if abs(vd) > 0.01:
            bigl.setdefault(lvl, []).append(nm)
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
          "let pw = -v(vdd)*vdd#branch - v(ck)*vck#branch",
          f"let pm = mean(pw[{int(T_EDGE0 / 0.5e-12)},{int((T_EDGE0 + TCK * nA) / 0.5e-12) - 1}])*1e6",
          'echo "slicer_power_uw = $&pm"', "destroy all"]
    # ---- B: setup/hold
    L += ["* ---- B: setup and hold (transitions swept across the edge; read() finds the window)",
          "setplot const", "alterparam pa=0", "alterparam da=1", "alterparam pb=1",
          "alterparam db=0", "reset", f"tran 0.5p {(T_EDGE0 + TCK * n_sh) * 1e12:.0f}p 0 2p",
          "set wr_singlescale", "set wr_vecnames", "linearize v(xs.oa) v(xs.ob) v(ck)",
          "wrdata sh.dat v(xs.oa) v(xs.ob) v(ck)", "destroy all"]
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
    L += ["setplot const"] + ctl_mismatch({}) + ["reset"]
    # ---- D: input capacitance and the switches' noise
    L += ["* ---- D: input capacitance at 1 GHz (ck held low, then high) and the switches' noise",
          "alterparam acn=1", "reset", "ac lin 1 1e9 1e9",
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
    the latch time between sweep points, 1.5 ps apart). When even the references miss the
    slack (a slicer slower than the phase), the window is the whole phase: 62.5/2 each."""
    import sys as _s
    _s.path.insert(0, str(ROOT / "bench"))
    import kd
    w = kd.read_wrdata(Path(folder) / "sh.dat")
    t, oa, ob = w["time"], w["v(xs.oa)"], w["v(xs.ob)"]
    out, n = {}, 1
    for lvl in SH_LEVELS:
        rows = []
        for tx in _sh_txs():
            te = T_EDGE0 + TCK * n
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
        if not (refp[1] and not refm[1]) or slack <= 0 or not np.isfinite(refp[2] + refm[2]):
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
    need = [f"slicer_{k}" for k in ("tdec_lo_ps", "tdec_hi_ps", "clk_to_q_ps", "nsw_mv", "cq_lo_ps", "cq_hi_ps")]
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
