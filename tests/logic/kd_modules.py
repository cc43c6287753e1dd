"""cocotb module cases: gearboxes at every divider phase (DR-8), word alignment at all 16
rotations (second review, case 1), the PRBS checker's DR-7 streams and an injected error, and
the echo search alone on the model at 16 phases across a UI (second review, case 3).

The case file (tests/cases/logic/, kind "module") names the test; the result goes to the JSON
file named by KD_RESULT.
"""

import json
import os
import sys
import tomllib
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import kd_common as kc  # noqa: E402

MARKER = 0x3A65
# the echo search may end at most this far above the model's starting codes' peak residual (mV)
RESIDUAL_ROOM_MV = 1.5


def bits16(w):
    return [(w >> i) & 1 for i in range(16)]


async def cycles(dut, n):
    for _ in range(n):
        await RisingEdge(dut.clk)


async def reset(dut):
    dut.rst_n.value = 0
    await Timer(5, unit="ns")
    dut.rst_n.value = 1
    await cycles(dut, 4)


# ---- the tests; each returns (ok, detail, extra figures)

async def gbx_phases(dut, case):
    """Core words through gbx_tx and gbx_rx: the received bits are the sent bits, in order."""
    dut.src_count.value = 1
    sent, got = [], []
    for _ in range(160):
        await FallingEdge(dut.clk)
        sent.append(int(dut.src.value))
        if int(dut.rx_valid.value):
            got.append(int(dut.rx_data.value))
    tx = sum((bits16(w) for w in sent), [])
    rx = sum((bits16(w) for w in got[8:]), [])
    s_tx = "".join(map(str, tx))
    s_rx = "".join(map(str, rx[:800]))
    ok = len(rx) >= 800 and s_rx in s_tx
    return ok, f"{len(got)} words received, {'a contiguous run of the sent bits' if ok else 'not the sent bits'}", {}


async def rotations(dut, case):
    """A marker stream delayed by every bit count 0..15: gbx_rx slips until the marker matches."""
    dut.src.value = MARKER
    misses, used = [], []
    for r in range(16):
        # a new delay, then words of it only (the gearboxes' latency flushed) before the search
        dut.align_en.value = 0
        dut.rot_q.value = r
        dut.slip_clr.value = 1
        await RisingEdge(dut.clk)
        dut.slip_clr.value = 0
        await cycles(dut, 24)
        dut.align_clr.value = 1
        await RisingEdge(dut.clk)
        dut.align_clr.value = 0
        dut.align_en.value = 1
        await cycles(dut, 120)
        await ReadOnly()
        al, rot, data = int(dut.aligned.value), int(dut.rotation.value), int(dut.rx_data.value)
        used.append(rot)
        if not (al and data == MARKER):
            misses.append(f"delay {r}: aligned {al}, word {data:#06x}")
        await RisingEdge(dut.clk)
    ok = not misses and len(set(used)) == 16
    return ok, (f"rotations used {used}" if ok else "; ".join(misses) or f"rotations used {used}"), {}


async def prbs(dut, case):
    """One PRBS stream into the checker; the case says which stream and what the checker must say."""
    t = case["setup"]
    dut.gen_seed.value = int(t.get("seed", 1))
    dut.gen_inv.value = int(t.get("gen_invert", 0))
    dut.chk_inv.value = int(t.get("chk_invert", 0))
    dut.chk_src.value = {"generator": 0, "zero": 1, "one": 2}[t.get("stream", "generator")]
    dut.gen_load.value = 1
    await RisingEdge(dut.clk)
    dut.gen_load.value = 0
    dut.chk_en.value = 1
    await cycles(dut, 8)
    dut.chk_clr.value = 1
    await RisingEdge(dut.clk)
    dut.chk_clr.value = 0
    await cycles(dut, 64)
    await ReadOnly()
    err, words = int(dut.chk_err.value), int(dut.chk_words.value)
    lock, lol = int(dut.chk_lock.value), int(dut.chk_lol.value)
    extra = {}
    if t.get("inject"):
        await RisingEdge(dut.clk)
        dut.gen_inject.value = 1
        await RisingEdge(dut.clk)
        dut.gen_inject.value = 0
        await cycles(dut, 8)
        await ReadOnly()
        after = int(dut.chk_err.value)
        extra["injected_detected"] = int(after > err)
        detail = f"clean run {err} errors, lock {lock}; after one injected bit {after} errors"
        return err == 0 and lock and after > err, detail, extra
    exp = case["expect"]
    ok = (err > 0) == bool(exp["errors"]) and lock == exp["lock"] and lol == exp.get("lol", lol)
    return ok, f"{err} errors over {words} words, lock {lock}, loss of lock {lol}", extra


async def echo_phases(dut, case):
    """kd_echo_search alone on the model, far end idle, at several phases of own edges."""
    from model.echo import Echo, residual_mv
    from model.link import EndModel, load_figures
    from model.peak import best_peak
    figures = load_figures(os.environ.get("KD_FIGURES", str(ROOT / "tests/cases/model/figures_tt.json.gz")))
    base = kc.load_codes(figures)
    regs = kc.BENCH_REGS
    dut.e_block.value, dut.e_dz.value = regs["echo_block"], regs["echo_dz"]
    dut.e_settle.value, dut.e_blocks.value = regs["echo_settle"], regs["echo_blocks"]
    dut.e_sat.value, dut.e_align.value, dut.e_quiet.value = regs["echo_sat"], regs["echo_align"], regs["echo_quiet"]
    dut.e_lags.value = regs["echo_lags"]
    for k in ("block", "blocks", "avg", "dz", "d0", "elo", "ehi"):
        getattr(dut, f"e_pk_{k}").value = regs[f"pk_{k}"]
    dut.e_ec0.value, dut.e_ee0.value = base["ec"], base["ee"]
    for k in ("h1", "h2", "h3", "h4", "g2", "g3"):
        getattr(dut, f"e_{k}").value = base[k]
    delay = int(case["setup"].get("delay_words", 5))
    echo = Echo(figures)
    notes, ok, kept, worst, gap = [], True, 0, float("-inf"), float("-inf")
    for p in case["setup"]["phases"]:
        model = EndModel(figures, phase=int(p), seed=1)
        fifo = [0] * delay
        cache = {}
        dut.e_start.value = 1
        await RisingEdge(dut.clk)
        dut.e_start.value = 0
        for cyc in range(8000):
            await RisingEdge(dut.clk)
            v = int(dut.e_mdl.value)
            own = v & 0xFFFF
            cv = v >> 16
            codes = cache.get(cv)
            if codes is None:
                f = {}
                pos = 37
                for name, w in (("ec", 6), ("ee", 3), ("h1", 5), ("h2", 5), ("h3", 5), ("h4", 5), ("g2", 4), ("g3", 4)):
                    pos -= w
                    x = (cv >> pos) & ((1 << w) - 1)
                    f[name] = x - (1 << w) if name[0] in "hg" and x >> (w - 1) else x
                # the th trims carry the refinement's threshold shifts (two's complement, 7 b each)
                sh = [(cv >> 37) & 0x7F, (cv >> 44) & 0x7F]
                sh = [x - 128 if x >> 6 else x for x in sh]
                f["sa1_th"] = min(63, max(0, base["sa1_th"] + sh[0]))
                f["sa0_th"] = min(63, max(0, base["sa0_th"] + sh[1]))
                codes = dict(base, **f)
                cache[cv] = codes
            fifo.append(own)
            o = fifo.pop(0)
            lo, hi = model.words([[(o >> i) & 1 for i in range(8)],
                                  [(o >> (8 + i)) & 1 for i in range(8)]], [None, None], codes)
            dut.e_rx.value = sum(b << i for i, b in enumerate(lo + hi))
            if int(dut.e_done.value) and cyc > 4:
                break
        await ReadOnly()
        done, fail, k = int(dut.e_done.value), int(dut.e_fail.value), int(dut.e_kept.value)
        mask = int(dut.e_mask.value)
        await RisingEdge(dut.clk)
        found = dict(codes)
        frames = int(dut.i_echo.frame_q.value)
        frame = kc.echo_frame(model, base)
        lo_s = kc.echo_sums(model, dict(found, ec=max(0, found["ec"] - 3)), frame, 64)["ec"]
        hi_s = kc.echo_sums(model, dict(found, ec=min(63, found["ec"] + 3)), frame, 64)["ec"]
        dz = 0.05 * 8 * 64
        # the model's peak residual at the codes found against the model's starting codes'
        r0 = residual_mv(echo, base, int(p))["peak_mv"]
        r1 = residual_mv(echo, found, int(p))["peak_mv"]
        res_ok = r1 <= r0 + RESIDUAL_ROOM_MV
        # the gap to the model's own best peak at this phase (model.peak, R-16)
        _, r_best = best_peak(echo, int(p), [base])
        gap = max(gap, r1 - r_best)
        good = done and not fail and lo_s > -dz and hi_s < dz and res_ok
        ok &= bool(good)
        kept += k
        worst = max(worst, r1 - r0)
        notes.append(f"phase {p}: {'ok' if good else 'MISS'} ec={found['ec']} ee={found['ee']}"
                     f"{' (kept)' if k else ''} h={found['h1']},{found['h2']},{found['h3']},{found['h4']}"
                     f" g={found['g2']},{found['g3']} lag {int(dut.e_lag.value)} frame {frame}"
                     f" groups {frames & 1}{frames >> 1 & 1}{frames >> 2 & 1}"
                     f" residual {r0:.1f} -> {r1:.1f} mV{'' if res_ok else ' (worse than the start)'}"
                     f" (best {r_best:.1f}, gap {r1 - r_best:.2f})"
                     f"{'' if done else ' not done'}"
                     f"{' echo_fail (' + ' '.join(c for i, c in enumerate(kc.ECHO_RANGE) if mask >> i & 1) + ')' if fail else ''}")
    return ok, "; ".join(notes), {"ee_kept": kept, "residual_worst_rise_mv": round(worst, 2),
                                  "echo_gap_mv": round(gap, 2)}


TESTS = {"gbx_phases": gbx_phases, "rotations": rotations, "prbs": prbs, "echo_phases": echo_phases}


@cocotb.test()
async def module_case(dut):
    """One module case."""
    case = tomllib.loads(Path(os.environ["KD_CASE"]).read_text())
    await reset(dut)
    ok, detail, extra = await TESTS[case["test"]](dut, case)
    res = {"case": case["name"], "kind": "module", "pass": bool(ok), "detail": detail,
           "misses": [] if ok else [detail], **extra}
    out = os.environ.get("KD_RESULT")
    if out:
        Path(out).write_text(json.dumps(res, indent=1))
    dut._log.info("case %s: %s", case["name"], "pass" if ok else "MISS " + detail)
