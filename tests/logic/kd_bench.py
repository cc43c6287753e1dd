"""cocotb bench: two kd_top ends (A and B) with the model between them.

Each end's receive word comes from the model on every edge of that end's
ck2rx: its own launched words (the echo) and the far end's (the signal),
through model/link.py's EndModel. The case file (TOML, tests/cases/logic/)
names the settings and what the case expects; the result goes to the JSON
file named by KD_RESULT. Register addresses follow rtl/kd_regs.sv.
"""

import json
import os
import sys
import tomllib
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
CHUNK = 8  # words the model gives at a time (tb_kd's N)
sys.path.insert(0, os.environ.get("KD_MODEL_ROOT", str(ROOT)))
from model.link import EndModel, load_figures  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kd_common as kc  # noqa: E402


# ---- register access (each end's own bus, its own core clock)

class Bus:
    """One end's register port."""

    def __init__(self, dut, end):
        self.clk = getattr(dut, f"clk_{end}")
        self.addr = getattr(dut, f"addr_{end}")
        self.wdata = getattr(dut, f"wdata_{end}")
        self.we = getattr(dut, f"we_{end}")
        self.rdata = getattr(dut, f"rdata_{end}")

    async def write(self, addr, data):
        await RisingEdge(self.clk)
        self.addr.value = addr
        self.wdata.value = data & 0xFFFFFFFF
        self.we.value = 1
        await RisingEdge(self.clk)
        self.we.value = 0

    async def read(self, addr):
        # kd_regs registers the address at its port and then the read data: the word
        # at the address set after one edge leaves at the second edge after it, and is
        # read there.
        await RisingEdge(self.clk)
        self.addr.value = addr
        await RisingEdge(self.clk)
        await RisingEdge(self.clk)
        await ReadOnly()
        v = int(self.rdata.value)
        await RisingEdge(self.clk)
        return v


# ---- the model between the ends

# a byte's bits, LSB first, and back (the words cross between the RTL's vectors and the model)
BITS = [tuple((v >> i) & 1 for i in range(8)) for v in range(256)]
PACK = {b: v for v, b in enumerate(BITS)}
IDLE = ((0,) * 8, (1,) * 8)


class Link:
    """What one end receives: the far end's bits (delayed, rotated, or replaced
    as the case says) and its own launched bits, through its EndModel."""

    def __init__(self, dut, me, far, model, cfg, dly):
        self.ck = getattr(dut, f"ckc_{me}")
        self.rx = getattr(dut, f"rxc_{me}")
        self.mdl = getattr(dut, f"mdl_{me}")
        self.rst = getattr(dut, f"rst_{me}_n")
        self.model = model
        self.delay = int(cfg.get("delay_bits", 0))
        self.dead = bool(cfg.get("dead_wire", False))
        self.replace = cfg.get("replace", "")          # "", "zero", "one", "own"
        self.dly = dly
        self.bits = []
        self.idle = []
        self.cache = {}
        self.words = 0

    def far_word(self, far_v):
        """The next 8 far bits at this end: delayed, rotated, replaced, or None (far end idle)."""
        self.bits.extend(BITS[far_v & 0xFF])
        self.idle.extend(IDLE[far_v >> 8])
        n = len(self.bits)
        lo, hi = n - 8 - self.delay, n - self.delay
        if self.dead or lo < 0 or sum(self.idle[lo:hi]) > 4:
            return None
        if self.replace == "zero":
            return [0] * 8
        if self.replace == "one":
            return [1] * 8
        return self.bits[lo:hi]

    async def run(self):
        await RisingEdge(self.rst)
        while True:
            await RisingEdge(self.ck)
            v = int(self.mdl.value)
            cv = v >> (18 * CHUNK)
            codes = self.cache.get(cv)
            if codes is None:
                codes = kc.decode_codes(cv, self.dly)
                self.cache[cv] = codes
            owns, fars, idles = [], [], []
            for k in range(CHUNK - 1, -1, -1):  # the oldest word first
                own_v = (v >> (9 * k)) & 0x1FF
                own = BITS[own_v & 0xFF]
                far = self.far_word((v >> (9 * CHUNK + 9 * k)) & 0x1FF)
                if self.replace == "own" and far is not None:
                    far = own
                owns.append(own)
                fars.append(far)
                idles.append(own_v > 0xFF)
            # the chunk's words on one set of codes, together (EndModel.words)
            out = 0
            for n, d in enumerate(self.model.words(owns, fars, codes, idles)):
                out |= PACK[tuple(d)] << (8 * n)
            self.rx.value = out
            self.words += CHUNK
            if len(self.bits) > 4096:
                del self.bits[:2048]
                del self.idle[:2048]


# ---- one end's life: reset, codes and settings, start bit

async def bring_up(dut, end, bus, s, regs, start_codes, early):
    rst = getattr(dut, f"rst_{end}_n")
    await Timer(int(s[f"reset_{end}_ns"]), unit="ns")
    rst.value = 1
    for _ in range(4):
        await RisingEdge(bus.clk)
    if not s.get("reset_regs", False):
        for addr, val in kc.code_regs(start_codes).items():
            await bus.write(addr, val)
        for addr, val in regs.items():
            await bus.write(addr, val)
    if s.get("start_delay_ns", 0):
        await Timer(int(s["start_delay_ns"]), unit="ns")
        early[end] = (int(getattr(dut, f"early_{end}").value), int(getattr(dut, f"early_fwd_{end}").value))
    if s.get(f"start_late_{end}_ns", 0):
        await Timer(int(s[f"start_late_{end}_ns"]), unit="ns")
    await bus.write(kc.CTRL, 1)


def sim_us():
    return get_sim_time(unit="ns") / 1000.0


@cocotb.test()
async def lane_case(dut):
    """Two-end bring-up on the model, then the mode's own check."""
    case = tomllib.loads(Path(os.environ["KD_CASE"]).read_text())
    s = case.get("setup", {})
    exp = case.get("expect", {})
    figures = load_figures(os.environ.get("KD_FIGURES", str(ROOT / "tests/cases/model/figures_tt.json.gz")))
    base = kc.load_codes(figures)
    start_codes = {e: kc.start_codes(base, s.get(f"start_{e}", {})) for e in "ab"}
    res = {"case": case["name"], "kind": "lane", "checks": [], "misses": []}

    def check(name, ok, detail=""):
        res["checks"].append({"name": name, "ok": bool(ok), "detail": str(detail)})
        if not ok:
            res["misses"].append(f"{name}: {detail}")

    models = {}
    for e in "ab":
        me = s.get(f"end_{e}", {})
        figs_e = kc.scaled_line_echo(figures, float(me["line_echo_scale"])) if "line_echo_scale" in me else figures
        models[e] = EndModel(figs_e, phase=int(me.get("phase", s.get("phase", 0))),
                             seed=int(me.get("seed", s.get("seed", 1))) + (0 if e == "a" else 100),
                             offset_mv=kc.offset_override(figures, me.get("offset", "")),
                             echo_scale=float(me.get("echo_scale", 1.0)))
    links = {}
    for me, far in (("a", "b"), ("b", "a")):
        cfg = dict(s.get(f"link_{far}{me}", {}))
        cfg.setdefault("dead_wire", s.get("dead_wire", False))
        links[me] = Link(dut, me, far, models[me], cfg, start_codes[me]["dly"])
        cocotb.start_soon(links[me].run())

    regs = kc.bench_regs(case.get("regs", {}))
    buses = {e: Bus(dut, e) for e in "ab"}
    early = {}
    for e in "ab":
        cocotb.start_soon(bring_up(dut, e, buses[e], s, regs, start_codes[e], early))

    # ---- by hand only (KD_TRACE names a file): end A's codes every 100 ns, for the training plot
    trace = []
    if os.environ.get("KD_TRACE"):
        async def sample():
            while True:
                await Timer(100, unit="ns")
                trace.append((sim_us(), kc.decode_codes(int(dut.codes_a.value), int(dut.dly_a.value))))
        cocotb.start_soon(sample())

    # ---- wait for both ends to finish bring-up
    limit = float(case.get("run", {}).get("max_us", 80.0))
    while sim_us() < limit:
        await Timer(100, unit="ns")      # a fine poll: the model's words after both ends are done cost CPU
        if int(dut.done_a.value) and int(dut.done_b.value):
            break
    st = {}
    for e in "ab":
        st[e] = kc.status_fields(await buses[e].read(kc.STATUS))
        st[e]["far_status"] = await buses[e].read(kc.FAR_STATUS)
        st[e]["slot_errors"] = await buses[e].read(kc.SLOT_ERR)
        info = await buses[e].read(kc.ECHO_INFO)
        st[e]["lag"] = info & 0x1FF
        st[e]["echo_blocks"] = (info >> 16) & 0xFF
        st[e]["echo_fail_codes"] = [k for i, k in enumerate(kc.ECHO_RANGE) if (info >> (24 + i)) & 1]
        st[e]["codes"] = kc.live_codes([await buses[e].read(a) for a in kc.LIVE])
        fr = int(getattr(dut, f"i_{e}").i_echo.frame_q.value)   # the echo search's group frames (no register)
        st[e]["echo_frames"] = f"{fr & 1}{fr >> 1 & 1}{fr >> 2 & 1}"
        st[e]["start_codes"] = start_codes[e]
    res["status"] = st
    res["done_us"] = sim_us()
    if os.environ.get("KD_TRACE"):
        Path(os.environ["KD_TRACE"]).write_text(json.dumps([{"us": t, **c} for t, c in trace]))
    res["model_words"] = {e: links[e].words for e in "ab"}
    check("done", st["a"]["done"] and st["b"]["done"], f"done a={st['a']['done']} b={st['b']['done']} at {sim_us():.1f} us")

    for e in "ab":
        for k in ("mode", "cal_fail", "echo_fail", "timeout"):
            want = exp.get(f"{k}_{e}")
            if want is not None:
                check(f"{k}_{e}", st[e][k] == want, f"{st[e][k]} (expected {want})")
    agree = kc.modes_agree(st["a"]["mode"], st["b"]["mode"])
    res["agreed"] = agree
    if exp.get("agree", True):
        check("agree", agree, f"modes a={kc.MODES[st['a']['mode']]} b={kc.MODES[st['b']['mode']]}")
    if "early" in exp:
        for e in "ab":
            w, f = early.get(e, (-1, -1))
            check(f"nothing_before_start_{e}", w == 0 and f == 0,
                  f"{w} non-idle words and {f} forwarded-clock cycles before the start bit")

    # ---- the mode's own check: data in the directions it claims, idle otherwise
    res["prbs_errors"] = 0
    res["prbs_bits"] = 0
    if exp.get("data", True) and st["a"]["done"] and st["b"]["done"]:
        for e in "ab":
            await buses[e].write(kc.CTRL, 0b011)
        idle_seen = {"a": True, "b": True}
        t_end = sim_us() + float(case.get("run", {}).get("data_us", 2.0))
        while sim_us() < t_end:
            await Timer(100, unit="ns")
            for e in "ab":
                if int(getattr(dut, f"tx_idle_{e}").value) == 0:
                    idle_seen[e] = False
        mode_ok = True
        for me, far in (("a", "b"), ("b", "a")):
            m = st[me]["mode"]
            receiving = m in (1, 3)
            sending = m in (1, 2)
            err = await buses[me].read(kc.PRBS_ERR)
            words = await buses[me].read(kc.PRBS_WORDS)
            s2 = kc.status_fields(await buses[me].read(kc.STATUS))
            if receiving:
                ok = err == 0 and words > 0 and s2["lock"]
                check(f"data_into_{me}", ok, f"{err} errors over {words} words, lock {s2['lock']}")
                res["prbs_errors"] += err
                res["prbs_bits"] += 16 * words
                mode_ok &= ok
            if not sending:
                check(f"idle_{me}", idle_seen[me], "driver stayed at mid-level" if idle_seen[me] else "driver left mid-level")
                mode_ok &= idle_seen[me]
            res["prbs_errors"] += st[me]["slot_errors"] if receiving else 0
        res["mode_checked"] = [kc.MODES[st["a"]["mode"]], kc.MODES[st["b"]["mode"]]] if mode_ok else []

        # ---- an injected error must be counted by the receiving end
        if exp.get("inject", False):
            det = 0
            for tx, rx in (("a", "b"), ("b", "a")):
                if st[tx]["mode"] in (1, 2) and st[rx]["mode"] in (1, 3):
                    before = await buses[rx].read(kc.PRBS_ERR)
                    await buses[tx].write(kc.CTRL, 0b101)
                    await Timer(300, unit="ns")
                    after = await buses[rx].read(kc.PRBS_ERR)
                    check(f"inject_{tx}_to_{rx}", after > before, f"errors {before} -> {after}")
                    det += int(after > before)
            res["injected_detected"] = det

    # ---- loops: the codes each end found against the model's own figures
    for e in "ab":
        for loop in exp.get(f"loops_{e}", []):
            ok, detail = kc.loop_check(loop, models[e], st[e], kc.BENCH_REGS | case.get("regs", {}))
            check(f"{loop}_loop_{e}", ok, detail)
            res.setdefault("loops", {})[f"{loop}_{e}"] = bool(ok)

    res["pass"] = not res["misses"]
    out = os.environ.get("KD_RESULT")
    if out:
        Path(out).write_text(json.dumps(res, indent=1, default=int))
    dut._log.info("case %s: %s", case["name"], "pass" if res["pass"] else "MISS " + "; ".join(res["misses"]))
