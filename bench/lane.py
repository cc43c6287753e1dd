#!/usr/bin/env python3
"""kapok-duplex lane bench: the one script of the architecture, §6 Benches.

    python3 bench/lane.py blocks          every block measured on transistors
    python3 bench/lane.py lane            the blocks, then the corner's whole lane
    python3 bench/lane.py lane --behav    the same lane on the behavioural models

Under signoff the corner, header and netlist come from its environment; by hand
the corner is tt (or KD_CORNER) and bench/kd.py writes the header. Every figure
printed as 'name = number' comes from a simulation made in this run: benches
share no results and write no cache.

The lane at one corner (the architecture, §6):
  1. a short run with the far end idle finds where this end's own transitions
     reach its pad (the far end is then launched so that they sit at the far
     eye's centre: the worst phase for echo);
  2. the echo search, far end idle: SAR on ec (6 b) then ee (3 b) on the sign-
     sign correlation of the slicers' decisions with own bits, the RTL's planned
     algorithm run in Python around ngspice;
  3. residual echo at the slicer input, far end idle, over every phase;
  4. PRBS7 both ways with the fifteen neighbours switching: errors against the
     launched sequences (never self-synchronised, DR-7), the eye at the slicer
     input, supply noise, energy, the coded sampling offset and the transmit
     clock-to-data skew at the far pad, sampled with this end's forwarded clock
     plus UI/2 (DR-9).
"""
import argparse
import os
import resource
import threading
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kd  # noqa: E402

UI, TCK = kd.UI, kd.TCK
# ways to the lane deck's operating point, tried in this order: (shunt from
# every node to ground in ohm, how the dividers' start state is given). The
# state is always held by .ic, so every run starts the dividers alike and the
# transmit timing found in the first run holds in the others (.nodeset ways
# converged too, but a run on one left the serialiser a word apart).
# (A test of 21 decks at tt: the 1e9 and 1e12 ways each failed on 1 to 3 of
# them, never on the same one.)
OP_WAYS = [(1e9, "ic"), (1e12, "ic"), (1e10, "ic"), (1e11, "ic"), (1e13, "ic"), (1e15, "ic")]
# corners at which the whole lane has been closed; elsewhere the lane bench
# stops with a message, and its rows there are on signoff/pending
LANE_CORNERS = {"tt"}
ROOT = kd.ROOT
WORKERS = int(os.environ.get("KD_WORKERS", "8"))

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
    """Errors of rx[:nbits] against the launched tx at each candidate lag."""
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

def pwl(name, node, pts, ref="0"):
    body = " ".join(f"{t * 1e12:.4f}p {v:.5g}" for t, v in pts)
    lines, cur = [], f"{name} {node} {ref} PWL("
    for tok in body.split(" "):
        if len(cur) > 200:
            lines.append(cur)
            cur = "+"
        cur += " " + tok
    lines.append(cur + " )")
    return "\n".join(lines)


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


def clock_points(t_first, period, n, edge, vdd, start_mid=True):
    """Square clock whose first edge (rising) is at t_first; mid-level before."""
    pts = [(0.0, vdd / 2 if start_mid else 0.0)]
    for k in range(n):
        t = t_first + k * period / 2
        nv = vdd if k % 2 == 0 else 0.0
        pts += [(t - edge / 2, pts[-1][1]), (t + edge / 2, nv)]
    return pts


# ---------------------------------------------------------------- corner

def corner():
    c = kd.corner()
    return c


# ---------------------------------------------------------------- blocks

BLOCK_DECKS = ["clkpath", "replica", "drv", "clk_tx", "slicer", "ser8", "des8"]
# the figures each deck owns (a deck's other 'name = number' lines are its own measures)
BLOCK_PREFIX = {"drv": ("drv_",), "replica": ("replica_",), "clk_tx": ("clk_tx_",),
                "slicer": ("slicer_",), "clkpath": ("clkpath_", "dly_", "clkbuf_", "clkrx_"),
                "ser8": ("ser8_",), "des8": ("des8_",)}


def block_deck(work, name):
    """One block's deck at this corner: (name, its figures, CPU seconds)."""
    tpl = ROOT / "bench/blocks" / f"{name}.sp"
    if not tpl.exists():
        raise kd.SimError(f"block deck {tpl} is missing")
    d = Path(work) / f"blk_{name}"
    t1 = os.times()
    f, _ = kd.run(kd.render(tpl, d), d, name)
    t2 = os.times()
    f = {k: v for k, v in f.items() if k.startswith(BLOCK_PREFIX[name])}
    if not f:
        raise kd.SimError(f"block deck {name} printed none of its figures")
    return name, f, (t2.children_user + t2.children_system) - (t1.children_user + t1.children_system)


def choose_code(clk, arr):
    """Delay code from the measured clock path: the first form of the model's
    rule. The far end launches its clock edges with its data transitions. Its
    data's transitions reach the slicer input arr[0] ps after launch, its
    clock's edges this end's clock pad arr[1] ps after launch (arrival, below),
    and ck clkpath_d<code> after that (the clkpath deck, from the pad). The
    sampling edge sits at the eye centre when ck's edge and the data's
    transition differ by UI/2 modulo UI. Returns (code, delays from launch to
    ck in s)."""
    d = []
    for code in range(64):
        key = f"clkpath_d{code}"
        if key not in clk:
            raise kd.SimError(f"blocks: clock-path delay of code {code} not printed")
        d.append(clk[key] * 1e-12)
    d = np.array(d) + arr[1] * 1e-12
    err = np.abs(wrap(d - arr[0] * 1e-12 - UI / 2, UI))
    return int(np.argmin(err)), d


# ---------------------------------------------------------------- lane deck

SAVES = ["line", "vref", "q0", "q1", "ck", "ckb", "ck4", "dout"]
TOP_SAVES = ["vddl", "vssl", "fdpad", "fdref", "fckin", "ckipad", "ckopad", "dpad", "ck2rx",
             "rd0", "rd1", "rd2", "rd3", "rd4", "rd5", "rd6", "rd7"]


def bits_of(code, n):
    return [(code >> i) & 1 for i in range(n)]


def lane_deck(c, *, behav, tstop, own_bits, far, far_t0, codes, neighbours,
              t_ck8, wlx=1.0, op_way=0):
    """The whole lane deck at one corner.

    own_bits: this end's serial bits, sent d0 first in words of 8.
    far: None (far end idle, mid-level) or its serial bits, launched from far_t0.
    codes: dict with ec, ee, ta, tb, dly.
    """
    vdd = c["vdd"]
    rshunt, hold = OP_WAYS[op_way]
    inc_cells = (f".include {ROOT}/bench/behav/blocks.sp\n"
                 f".include {ROOT}/cells/common/pad.sp\n"
                 f".include {ROOT}/cells/common/decap.sp" if behav
                 else ".include @NETLIST@\n"
                      f".include {ROOT}/cells/tx/ser8.sp\n"
                      f".include {ROOT}/cells/rx/des8.sp\n"
                      f".include {ROOT}/cells/tx/clk_tx.sp")
    L = [f"* kapok-duplex lane at {c['name']} (written by bench/lane.py)",
         ".include @HEADER@", inc_cells,
         f".include {ROOT}/cells/lane.sp",
         f".include {ROOT}/bench/channel.sp",
         f".include {ROOT}/bench/far_end.sp",
         f".param wlx={wlx:g}",
         ".model kd_bsw sw vt=0 vh=0 ron=50 roff=1e10"]
    # supply with neighbours
    nb = []
    if neighbours:
        nbits = int(tstop / UI) + 2
        for k in range(15):
            seq = prbs7(nbits, seed=(k * 9 + 5) % 127 + 1)
            pts = [(0.0, 10e-3)]
            for i in range(1, nbits):
                if seq[i] != seq[i - 1]:
                    t = t_ck8 + i * UI
                    pts += [(t, 10e-3), (t + 5e-12, 16e-3), (t + 25e-12, 16e-3), (t + 30e-12, 10e-3)]
            nb.append(f"Rn{k} dv nv{k}a {{0.2*rscale}}\nLn{k} nv{k}a nv{k} 2p\n"
                      f"Rn{k}s ds ns{k}a {{0.2*rscale}}\nLn{k}s ns{k}a ns{k} 2p\n"
                      f"Cn{k} nv{k} nc{k} {{40p*cscale}}\nRc{k} nc{k} ns{k} {{0.2*rscale}}\n"
                      + pwl(f"In{k}", f"nv{k}", pts, ref=f"ns{k}").replace(f"In{k} nv{k} ns{k}", f"In{k} nv{k} ns{k}"))
    else:
        for k in range(15):
            nb.append(f"Rn{k} dv nv{k}a {{0.2*rscale}}\nLn{k} nv{k}a nv{k} 2p\n"
                      f"Rn{k}s ds ns{k}a {{0.2*rscale}}\nLn{k}s ns{k}a ns{k} 2p\n"
                      f"Cn{k} nv{k} nc{k} {{40p*cscale}}\nRc{k} nc{k} ns{k} {{0.2*rscale}}\n"
                      f"In{k} nv{k} ns{k} DC 10m")
    if behav:
        # the behavioural models' stepped sources do not run against the
        # supply's inductances: they get ideal rails (and no supply figures)
        L.append("Vbrd vdds 0 {vdd}\nVssl vssl 0 0")
    else:
        sup = (ROOT / "bench/supply.sp").read_text().replace("@NEIGHBOURS@", "\n".join(nb))
        L.append(sup)
        L.append("xsup vdds vssl supply")
    L.append("Vmeas vdds vddl 0")
    # transmit clock (the switch PLL)
    L.append(f"Vck8 ck8 0 PULSE(0 {vdd} {t_ck8 - 5e-12:.4e} 10p 10p {TCK / 2 - 10e-12:.4e} {TCK:.4e})")
    L.append(f"Vck8b ck8b 0 PULSE({vdd} 0 {t_ck8 - 5e-12:.4e} 10p 10p {TCK / 2 - 10e-12:.4e} {TCK:.4e})")
    # transmit words: ideal word data, retimed by a bench flop that launches on
    # ck2tx's rising edge (the gearbox's output register; ser8 captures on the
    # falling edge). From the dividers' stated start state (.ic below), ck2tx
    # first rises about 50 ps after the first rising edge of ck8 (a few ps in
    # the behavioural model) and every 500 ps after: word k is put up half a
    # word before the k-th of those edges, so word 0 leaves first and once.
    nw = len(own_bits) // 8
    t_w0 = t_ck8 + (10e-12 if behav else 50e-12) - 2 * TCK
    L.append("Vhv hv 0 {vdd/2}")
    L.append(".subckt kd_wflop d ck q hv\nS1 d m hv ck kd_bsw\nCm m 0 1f\nBm mb 0 V = v(m)\nS2 mb s ck hv kd_bsw\n"
             "Cs s 0 1f\nBq qn 0 V = v(s)\nRq qn q 100\nCq q 0 40f\n.ends kd_wflop")
    for i in range(8):
        wb = [own_bits[8 * w + i] for w in range(nw)]
        L.append(pwl(f"Vw{i}", f"w{i}", nrz_points(wb, t_w0, 4 * TCK, 10e-12, 0.0, vdd)))
        L.append(f"xwf{i} w{i} ck2tx d{i} hv kd_wflop")
    # static controls: 1 = vddl, 0 = vssl
    def lvl(b):
        return "vddl" if b else "vssl"
    ctl = {"idle": lvl(0)}
    for i, b in enumerate(bits_of(codes["ec"], 6)):
        ctl[f"ec{i}"] = lvl(b)
    for i, b in enumerate(bits_of(codes["ee"], 3)):
        ctl[f"ee{i}"] = lvl(b)
    for i, b in enumerate(bits_of(codes["ta"], 6)):
        ctl[f"ta{i}"] = lvl(b)
    for i, b in enumerate(bits_of(codes["tb"], 6)):
        ctl[f"tb{i}"] = lvl(b)
    for i, b in enumerate(bits_of(codes["dly"], 6)):
        ctl[f"c{i}"] = lvl(b)
    ports = (" ".join(f"d{i}" for i in range(8)) + " ck8 ck8b ck2tx " + ctl["idle"] + " " +
             " ".join(ctl[f"ec{i}"] for i in range(6)) + " " +
             " ".join(ctl[f"ee{i}"] for i in range(3)) + " " +
             " ".join(ctl[f"ta{i}"] for i in range(6)) + " " +
             " ".join(ctl[f"tb{i}"] for i in range(6)) + " " +
             " ".join(ctl[f"c{i}"] for i in range(6)) + " " +
             " ".join(f"rd{i}" for i in range(8)) + " ck2rx dpad ckopad ckipad vddl vssl")
    L.append(f"xlane {ports} lane")
    # channels: data, this end's clock out, the far end's clock in
    L.append("xchd dpad fdpad channel")
    L.append("xchco ckopad fckin channel")
    L.append("xchci fckpad ckipad channel")
    # far end
    edge = 25e-12   # 15 ps 20-80 % is 25 ps 0-100 % on a linear ramp
    if far is None:
        L.append("Vfd fdsrc 0 {vdd/2}")
    else:
        L.append(pwl("Vfd", "fdsrc", nrz_points(far, far_t0, UI, edge, 0.0, vdd, v0=vdd / 2)))
    L.append(pwl("Vfc", "fcksrc", clock_points(far_t0, TCK, int((tstop - far_t0) / UI) + 2, edge, vdd)))
    L.append("xfar fdsrc fdpad fdref fcksrc fckpad fckin far_end")
    if behav:
        # the behavioural dividers' operating point is their balanced (unstable)
        # state: start them from one of their four states
        L.append(".ic v(xlane.xser.xd4.s)=0 v(xlane.xser.xd2.s)=0 v(xlane.xdr4.s)=0 v(xlane.xdr2.s)=0")
    else:
        # the four dividers (ser8's two, the receive pair) start from one stated
        # state, m = sp = 0 (the blocks bench's ser8 deck runs all four states,
        # DR-8): a balanced operating point would leave ck2tx at mid-level
        ic = []
        for inst in ("xlane.xser.xd4", "xlane.xser.xd2", "xlane.xdr4", "xlane.xdr2"):
            ic += [f"v({inst}.m)=0", f"v({inst}.mi)={vdd:g}", f"v({inst}.sp)=0", f"v({inst}.sn)={vdd:g}"]
        L.append(f".{hold} " + " ".join(ic))
    saves = " ".join([f"v(xlane.{n})" for n in SAVES] + [f"v({n})" for n in TOP_SAVES] +
                     ["i(vmeas)"])
    L.append(f".save {saves}")
    if behav:
        L.append(".option method=gear")   # the models' stepped sources ring under trap
    # the operating point: a shunt from every node to ground (the delay line's
    # switched-off capacitor plates float) and the dividers' state held by .ic,
    # or proposed by .nodeset; which of these converges moved with small changes
    # elsewhere in the deck (doc/failures/lane-operating-point.md), so Lane.sim
    # tries them in order
    if not behav:
        L.append(f".option rshunt={rshunt:g}")
    # 1 ps steps: 2 ps moved the line's edges by up to 40 mV (tt, the first lane runs)
    L.append(f".tran 1p {tstop:.4e} 0 1p")
    L.append(".control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
             "linearize\n"
             f"wrdata wave.txt {saves}\n"
             "echo KD_DONE\n.endc\n.end\n")
    return "\n".join(L)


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


# ---------------------------------------------------------------- lane

class Lane:
    lock = threading.Lock()

    def __init__(self, c, work, behav):
        self.c, self.work, self.behav = c, Path(work), behav
        self.sim_bits = 0.0
        self.runs = 0
        self.op_retries = 0
        self.t_ck8 = 100e-12
        self.settle = 1.0e-9   # from the operating point: dividers, clk_rx's mid-level, rails

    def sim(self, tag, **kw):
        kw.setdefault("t_ck8", self.t_ck8)
        d = self.work / tag
        for way in range(len(OP_WAYS)):
            deck = lane_deck(self.c, behav=self.behav, op_way=way, **kw)
            try:
                kd.run(kd.render(deck, d), d, "lane", timeout=5400)
                break
            except kd.SimError as e:
                # only a failed operating point is tried again, another way
                if "operating point" not in str(e) and "op failed" not in str(e):
                    raise
                if way == len(OP_WAYS) - 1:
                    raise
                with self.lock:
                    self.op_retries += 1
                (d / f"lane.op{way}.log").write_text((d / "lane.log").read_text())
        with self.lock:
            self.sim_bits += kw["tstop"] / UI
            self.runs += 1
        return load_wave(d / "wave.txt")

    # -- the slicers' decisions at each sampling instant
    def decisions(self, w, t_from, t_to):
        vdd = self.c["vdd"]
        out = []
        for ckn, qn in (("ck", "q0"), ("ckb", "q1")):
            ts = crossings(w["t"], w[ckn], vdd / 2, rising=True)
            ts = ts[(ts > t_from) & (ts < t_to)]
            q = at(w, qn, ts + 0.9 * TCK) > vdd / 2
            out += list(zip(ts, q.astype(int)))
        out.sort()
        return np.array([t for t, _ in out]), np.array([q for _, q in out])



def arrival(c, work):
    """The far end's launch to this end's inputs, both wires on the lane's own
    fixtures: its data from the source's VDD/2 crossing to the line's mid
    crossing (its 50 ohm and pad, the trace, this end's pad, terminated as this
    end's idle driver terminates it: 50 ohm), and its clock from the source's
    VDD/2 crossing to this end's clock pad's (the same, ending open). Returns
    (data_ps, clock_wire_ps)."""
    v = c["vdd"]
    deck = f"""* the far end's data and clock from launch to this end's pad
.include @HEADER@
.include {ROOT}/bench/channel.sp
.include {ROOT}/cells/common/pad.sp
Vs s 0 PWL(0 0 100p 0 125p {{vdd}})
Rs s fp 50
Cf fp 0 150f
xch fp np channel
xpad np core 0 pad
Rt core 0 {{50*rscale}}
Rc s fc 50
Cc fc 0 150f
xcc fc cp channel
xpc cp cc 0 pad
.tran 0.25p 600p
.control
run
meas tran tsrc when v(s)={v / 2:.5f} rise=1
meas tran tpad when v(core)={v / 4:.5f} rise=1
meas tran tck when v(cc)={v / 2:.5f} rise=1
let dly = (tpad - tsrc)*1e12
let dck = (tck - tsrc)*1e12
echo "arrival_data_ps = $&dly"
echo "arrival_clock_ps = $&dck"
echo KD_DONE
.endc
.end
"""
    f, _ = kd.run(kd.render(deck, work / "arrival"), work / "arrival", "arrival")
    return f["arrival_data_ps"], f["arrival_clock_ps"]


def circ_phase(times, period):
    """Mean phase of event times modulo period, on the circle."""
    a = 2 * np.pi * (np.asarray(times) % period) / period
    return (np.angle(np.mean(np.exp(1j * a))) % (2 * np.pi)) * period / (2 * np.pi)


def wrap(x, period):
    return (x + period / 2) % period - period / 2


def run_lane(c, work, behav, get_blocks):
    """The corner's whole lane. get_blocks() waits for the block figures the
    lane needs (clock path, replica, arrival): the first run needs none."""
    vdd = c["vdd"]
    ln = Lane(c, work, behav)
    figs = {}
    codes = {"ec": 32, "ee": 4, "ta": 32, "tb": 32, "dly": 32}
    base = prbs7(127, seed=0x7F)
    own = np.tile(base, 4)
    # ---- 1. where own transitions reach the pad (far end idle), and which of
    # the launched bits is on the line when: the line is sampled at own bit
    # centres and matched against the launched sequence
    t1 = ln.settle + 16 * UI
    w = ln.sim("p0_own_phase", tstop=t1, own_bits=own[:8 * (int(t1 / TCK / 4) + 2)], far=None,
               far_t0=400e-12, codes=codes, neighbours=False)
    # own levels are read against the line's own mid-level (VDD/2 with the far
    # end idle at mid-level; wherever a broken far end puts it otherwise)
    settled = w["t"] > ln.settle
    lmid = (np.max(w["line"][settled]) + np.min(w["line"][settled])) / 2
    tc = crossings(w["t"], w["line"], lmid)
    tc = tc[tc > ln.settle]
    if len(tc) < 4:
        raise kd.SimError("no own transitions at the pad: the transmit path is dead")
    ph_own = circ_phase(tc, UI)
    t_c0 = ph_own + UI / 2 + UI * np.ceil((ln.settle - ph_own) / UI)
    cen = np.arange(t_c0, t1 - UI, UI)
    seen = (at(w, "line", cen) > lmid).astype(int)
    e_own, lag_own = best_lag(seen, own, len(seen), range(0, len(own) - len(seen)))
    if e_own:
        raise kd.SimError(f"own bits at the pad differ from the launched ones ({e_own} of {len(seen)})")

    def own_index(t):
        """Index into the launched sequence of the own bit on the line at time t."""
        return lag_own + np.floor((np.asarray(t) - (t_c0 - UI / 2)) / UI).astype(int)
    # ---- the delay code from the blocks' clock-path delays (the behavioural
    # lane: from the path delay measured in its first run, and its model's
    # 1.15 ps steps)
    blocks = get_blocks()
    if behav:
        amp_up, ee_up_slower = False, True
        blocks["arrival"] = arrival(c, work)
        tpad = crossings(w["t"], w["ckipad"], vdd / 2, rising=True)
        tck = crossings(w["t"], w["ck"], vdd / 2, rising=True)
        dpath = np.median([t - tpad[tpad < t].max() for t in tck[tck > ln.settle] if np.any(tpad < t)])
        blocks["clkpath"] = {f"clkpath_d{k}": (dpath + (k - 32) * 1.15e-12) * 1e12 for k in range(64)}
    else:
        amp_up = blocks["replica"]["replica_ec_gain_max_pct"] > blocks["replica"]["replica_ec_gain_min_pct"]
        ee_up_slower = True   # ee switches capacitance onto vref (cells/rx/replica.sp)
    codes["dly"], _ = choose_code(blocks["clkpath"], blocks["arrival"])
    far_t0 = ph_own + UI / 2 - blocks["arrival"][0] * 1e-12
    while far_t0 < 300e-12:
        far_t0 += UI
    figs["own_phase_ps"] = ph_own * 1e12

    # ---- 2. echo search, far end idle: SAR on ec, then ee
    n_tr = 32                      # decisions a trial (both slicers)
    t_d0 = 0.8e-9                  # word 0 is on the line from about 0.65 ns
    t_tr = t_d0 + (n_tr + 2) * UI
    # the trial's own pattern: PRBS7 from the phase that balances, within the
    # trial's 32 decisions, the steady ones against the steady zeros and the
    # rising against the falling transitions, so that a sign-sign statistic of
    # so few decisions carries no bias from an offset between line and vref
    tb = ph_own + UI * np.arange(np.ceil((t_d0 - ph_own) / UI), np.floor((t_tr - TCK - ph_own) / UI) + 1)
    ib, ia = own_index(tb - UI / 2), own_index(tb + UI / 2)
    best = None
    for o in range(127):
        seq = np.roll(base, -o)
        b0, b1 = seq[ib % 127], seq[ia % 127]
        n1, n0 = np.sum((b0 == b1) & (b1 == 1)), np.sum((b0 == b1) & (b1 == 0))
        nr, nf = np.sum(b1 > b0), np.sum(b1 < b0)
        cost = abs(n1 - n0) + abs(nr - nf) + 100 * (min(n1, n0, nr, nf) < 5)
        if best is None or cost < best[0]:
            best = (cost, o)
    own_tr = np.tile(np.roll(base, -best[1]), 4)
    figs["echo_pattern_phase"] = best[1]

    n_trials = [0]

    def trial(tag, ec, ee):
        with Lane.lock:
            n_trials[0] += 1
        cd = dict(codes, ec=ec, ee=ee)
        wv = ln.sim(tag, tstop=t_tr, own_bits=own_tr[:8 * (int(t_tr / TCK / 4) + 2)], far=None,
                    far_t0=far_t0, codes=cd, neighbours=False)
        ts, q = ln.decisions(wv, t_d0, t_tr - TCK)
        # own bits at the found lag, on each side of each sampling instant
        bb = own_tr[own_index(ts - UI / 2)].astype(bool)
        ba = own_tr[own_index(ts + UI / 2)].astype(bool)
        on = wv["t"] > t_d0
        chk = at(wv, "line", ts - UI / 2) > (np.max(wv["line"][on]) + np.min(wv["line"][on])) / 2
        if np.sum(chk != bb) > 0:
            raise kd.SimError(f"{tag}: own bits at the pad are not at the found lag")
        s = 2.0 * q - 1
        same = bb == ba
        groups = [s[same & bb], s[same & ~bb], s[~same & ba], s[~same & bb]]
        if min(len(g) for g in groups) == 0:
            raise kd.SimError(f"{tag}: a trial without steady ones, zeros or both edges")
        # balanced sign-sign correlations: amplitude (steady bits), edge (transitions)
        ca = float(np.mean(groups[0]) - np.mean(groups[1]))
        ce = float(np.mean(groups[2]) - np.mean(groups[3]))
        return ca, ce, wv, ts

    trace = []

    def sar(name, nbits, run, keep, per_round=3):
        """Binary SAR, MSB first: set the bit, run a trial, keep the bit if the
        trial says the code must go higher. A round runs every trial that the
        next per_round bits could need side by side (2^k - 1 of them) and then
        walks them in order, so the decisions are the binary SAR's own; the
        trials not taken are wasted, and counted."""
        code, b = 0, nbits - 1
        with ThreadPoolExecutor(max_workers=7) as ex:
            while b >= 0:
                k = min(per_round, b + 1)
                cand = set()
                for j in range(k):
                    for hi in range(2 ** j):
                        above = sum(((hi >> (j - 1 - i)) & 1) << (b - i) for i in range(j))
                        cand.add(code | above | (1 << (b - j)))
                fut = {t: ex.submit(run, t) for t in sorted(cand)}
                for j in range(k):
                    t = code | (1 << (b - j))
                    r = fut[t].result()
                    trace.append((name, t) + r[:2])
                    if keep(r):
                        code = t
                for f in fut.values():
                    f.result()                   # the wasted ones must still have run cleanly
                b -= k
        return code

    ec = sar("ec", 6, lambda t: trial(f"ec_{t}", t, codes["ee"]),
             lambda r: (r[0] > 0) == amp_up)
    ee = sar("ee", 3, lambda t: trial(f"ee_{t}", ec, t),
             lambda r: (r[1] > 0) != ee_up_slower)
    ee_flat = 0
    if ee in (0, 7):
        # Second review, case 3: an edge code at a range end may only mean that
        # ee has no effect at this phase; test the other end, and if the
        # correlation keeps its sign there too, keep the model's code (mid).
        other = 7 if ee == 0 else 0
        ca, ce_o, wv, ts = trial(f"ee_{other}_end", ec, other)
        trace.append(("ee", other, ca, ce_o))
        ce_e = [x for x in trace if x[0] == "ee"][-2][3]
        if np.sign(ce_o) == np.sign(ce_e) or ce_o == 0:
            ee, ee_flat = 4, 1
    codes.update(ec=ec, ee=ee)
    figs["echo_ec_code"] = ec
    figs["echo_ee_code"] = ee
    figs["echo_ee_flat"] = ee_flat
    figs["echo_trials"] = n_trials[0]        # the wasted speculative ones included
    train_bits = ln.sim_bits
    (work / "echo_trace.txt").write_text("\n".join(f"{k} {t} {a:+.3f} {e:+.3f}" for k, t, a, e in trace) + "\n")

    # ---- 3 and 4 in parallel: residual echo (far idle) and PRBS both ways
    n_cmp = 127
    t_res = ln.settle + (n_cmp + 4) * UI
    t_ok = 1.2e-9                          # both directions' first bits are through by then
    t_prbs = t_ok + (n_cmp + 20) * UI      # supply noise is read after 2 ns
    own_long = prbs7(8 * (int(t_prbs / TCK / 4) + 3), seed=0x7F)
    far_bits = prbs7(int((t_prbs - far_t0) / UI) + 4, seed=0x7F, invert=True)
    with ThreadPoolExecutor(max_workers=2) as ex:
        fr = ex.submit(ln.sim, "residual", tstop=t_res, own_bits=own_long, far=None,
                       far_t0=far_t0, codes=codes, neighbours=False)
        fp = ex.submit(ln.sim, "prbs", tstop=t_prbs, own_bits=own_long, far=far_bits,
                       far_t0=far_t0, codes=codes, neighbours=True)
        wr, wp = fr.result(), fp.result()

    # residual echo: far idle, every phase after settling
    m = wr["t"] > ln.settle
    vdec = (wr["line"] - wr["vref"])[m]
    figs["residual_echo_mv"] = float(np.max(np.abs(vdec))) * 1e3
    ts_r, _ = ln.decisions(wr, ln.settle, t_res - TCK)
    figs["residual_at_sample_mv"] = float(np.max(np.abs(at(wr, "line", ts_r) - at(wr, "vref", ts_r)))) * 1e3
    cen = np.concatenate([ts_r - UI / 2, ts_r + UI / 2])
    cen = cen[(cen > ln.settle) & (cen < t_res)]
    figs["residual_amp_mv"] = float(np.max(np.abs(at(wr, "line", cen) - at(wr, "vref", cen)))) * 1e3

    # ---- PRBS: receive direction, des8 words against the far end's launched bits
    ck2 = crossings(wp["t"], wp["ck2rx"], vdd / 2, rising=False)
    ck2 = ck2[(ck2 > t_ok) & (ck2 < t_prbs - 4 * TCK)]
    rx = []
    for tw in ck2:
        tt = tw + DES8_READ_AFTER_CK2_FALL
        rx += [int(at(wp, f"rd{i}", tt) > vdd / 2) for i in range(8)]
    rx = np.array(rx)
    if len(rx) < n_cmp:
        raise kd.SimError(f"receive: only {len(rx)} bits came out of des8")
    # the far end's bits can be no earlier than launched, nor later than the run
    e_rx, lag_rx = best_lag(rx, far_bits, n_cmp, range(0, len(far_bits) - n_cmp + 1))
    # slicer-level check and the eye, at the decisions' sampling instants
    ts, q = ln.decisions(wp, t_ok, t_prbs - TCK)
    e_sl, lag_sl = best_lag(q, far_bits, min(n_cmp, len(q)), range(0, len(far_bits) - n_cmp + 1))
    figs["rx_errors"] = e_rx
    figs["rx_slicer_errors"] = e_sl
    # ---- transmit direction: the far end's ideal receiver, clocked by this end's
    # forwarded clock plus UI/2 (DR-9)
    mf = wp["t"] > t_ok
    ckv = wp["fckin"][mf]
    ckmid = (np.max(ckv) + np.min(ckv)) / 2
    tck = crossings(wp["t"], wp["fckin"], ckmid)
    tck = tck[(tck > t_ok) & (tck < t_prbs - UI)]
    fdiff = wp["fdpad"] - wp["fdref"]
    tx = (np.interp(tck + UI / 2, wp["t"], fdiff) > vdd / 4).astype(int)
    if len(tx) < n_cmp:
        raise kd.SimError(f"transmit: only {len(tx)} far-end samples")
    e_tx, lag_tx = best_lag(tx, own_long, n_cmp, range(0, len(own_long) - n_cmp + 1))
    figs["tx_errors"] = e_tx
    tdx = crossings(wp["t"], fdiff, vdd / 4)
    tdx = tdx[(tdx > t_ok + UI) & (tdx < t_prbs - 2 * UI)]
    near = np.array([tck[np.argmin(np.abs(tck - t))] for t in tdx])
    figs["tx_skew_ps"] = abs(float(np.mean(tdx - near))) * 1e12
    figs["tx_skew_spread_ps"] = float(np.ptp(tdx - near)) * 1e12
    figs["errors"] = e_rx + e_tx
    figs["bits_checked"] = n_cmp

    # ---- the eye at the slicer input (line - vref), at the sampling instants
    k = np.arange(min(n_cmp, len(ts)))
    bits = far_bits[lag_sl + k]
    tsk = ts[k]
    phis = np.arange(-UI / 2, UI / 2 + 1e-13, 0.5e-12)
    vd = wp["line"] - wp["vref"]
    hi = np.array([np.min(np.interp(tsk[bits == 1] + p, wp["t"], vd)) for p in phis])
    lo = np.array([np.max(np.interp(tsk[bits == 0] + p, wp["t"], vd)) for p in phis])
    hgt = hi - lo
    figs["eye_height_mv"] = float(np.max(hgt)) * 1e3
    openp = (hi > 0) & (lo < 0)
    ib = int(np.argmax(hgt))
    if openp[ib]:
        a = ib
        while a > 0 and openp[a - 1]:
            a -= 1
        z = ib
        while z < len(phis) - 1 and openp[z + 1]:
            z += 1
        width = phis[z] - phis[a]
        centre = (phis[z] + phis[a]) / 2
    else:
        width, centre = 0.0, float("nan")
    figs["eye_width_ui"] = width / UI
    figs["eye_open"] = int(width > 0)
    if width > 0:           # a closed eye has no centre: the row stays unmeasured
        figs["sampling_offset_ps"] = abs(centre) * 1e12
    # supply noise after 2 ns, energy over the PRBS window
    m2 = wp["t"] > 2e-9
    vloc = wp["vddl"][m2] - wp["vssl"][m2]
    figs["supply_noise_mv"] = float(np.ptp(vloc)) * 1e3
    pw = float(np.mean(vloc * wp["imeas"][m2]))
    figs["power_mw"] = pw * 1e3
    figs["energy_pj_bit"] = pw / 16e9 * 1e12
    figs["train_bits"] = train_bits
    figs["sim_bits"] = ln.sim_bits
    figs["lane_runs"] = ln.runs
    figs["op_retries"] = ln.op_retries
    np.savez(work / "eye.npz", phis=phis, hi=hi, lo=lo, t=wp["t"], vd=vd, tsk=tsk, bits=bits)
    if os.environ.get("KD_PLOTS") == "1":
        plot_eye(c, wp, tsk, bits)
    return figs


def plot_eye(c, wp, tsk, bits):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    vd = (wp["line"] - wp["vref"]) * 1e3
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    ph = np.arange(-UI, UI, 0.5e-12)
    for t, b in zip(tsk, bits):
        ax.plot(ph * 1e12, np.interp(t + ph, wp["t"], vd), lw=0.5, color="C0" if b else "C3", alpha=0.5)
    ax.axvline(0, color="k", lw=0.6, ls="--")
    ax.set_xlabel("time from the coded sampling instant (ps)")
    ax.set_ylabel("line - vref (mV)")
    ax.set_title(f"slicer input, PRBS7 both ways, {c['name']} (bench/lane.py lane)", fontsize=8)
    fig.tight_layout()
    out = ROOT / "doc/img" / f"eye_{c['name']}.png"
    fig.savefig(out)
    print(f"# wrote {out.relative_to(ROOT)}", file=sys.stderr)


DES8_READ_AFTER_CK2_FALL = 0.0   # des8 holds its word 500 ps around the falling edge of ck2


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("bench", choices=["blocks", "lane"])
    ap.add_argument("--behav", action="store_true", help="behavioural models (bench debugging)")
    ap.add_argument("--work", default=None)
    ap.add_argument("--any-corner", action="store_true",
                    help="run the lane at ss or ff too (by hand; not closed there yet)")
    a = ap.parse_args()
    c = corner()
    if a.bench == "lane" and c["name"] not in LANE_CORNERS and not a.any_corner:
        # not a pass and not a silent skip: the lane's rows at this corner stay
        # unmeasured, and signoff/pending says why
        print(f"lane: the whole lane is closed at {', '.join(sorted(LANE_CORNERS))} only; "
              f"{c['name']} is the next issue's work (signoff/pending)", file=sys.stderr)
        raise SystemExit(2)
    work = Path(a.work or os.environ.get("SIGNOFF_DIR") or f"/tmp/kd/lane_{c['name']}")
    work.mkdir(parents=True, exist_ok=True)
    out = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        # every block's deck; the lane waits only for the two it needs first
        futs = {} if a.behav else {n: ex.submit(block_deck, work, n) for n in BLOCK_DECKS}
        f_arr = None if a.behav else ex.submit(arrival, c, work)
        def need():
            got = {n: futs[n].result()[1] for n in ("clkpath", "replica")} if futs else {}
            if f_arr:
                got["arrival"] = f_arr.result()
            return got

        if a.bench == "lane":
            lane_figs = run_lane(c, work, a.behav, need)
        blocks = {n: futs[n].result()[1] for n in futs}
        if f_arr:
            out["arrival_data_ps"], out["arrival_clock_ps"] = f_arr.result()
    for name in BLOCK_DECKS:
        out.update(blocks.get(name, {}))
    if blocks:
        arr = (out["arrival_data_ps"], out["arrival_clock_ps"])
        code, d = choose_code(blocks["clkpath"], arr)
        out["dly_code"] = code
        out["clkpath_coded_ps"] = d[code] * 1e12
        out["clkpath_code_err_ps"] = abs(wrap(d[code] - arr[0] * 1e-12 - UI / 2, UI)) * 1e12
    if a.bench == "lane":
        out.update(lane_figs)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    out["cpu_s"] = ru.ru_utime + ru.ru_stime
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
