"""Register map, code packing and the figures the logic bench reads (shared by its cocotb tests and train.py)."""

# ---- register word addresses (rtl/kd_regs.sv)
CTRL, STATUS, FAR_STATUS, PRBS_ERR, PRBS_WORDS, ECHO_INFO, ID, SLOT_ERR = range(8)
CODES_A, CODES_H, CODES_G, CODES_T = 0x08, 0x09, 0x0A, 0x0B
LIVE = (0x0C, 0x0D, 0x0E, 0x0F)
SEED, CAL_CFG, ECHO_CFG, ECHO_CFG2 = 0x10, 0x11, 0x12, 0x13
T_LISTEN, T_CAL, T_ECHO, T_PRBS, T_MARK, T_STAT, T_ACK, GUARD_PAUSE, ECHO_LAGS, ECHO_PEAK, ECHO_PEAK2 = \
    range(0x14, 0x1F)

MODES = {0: "idle", 1: "bidirectional", 2: "one-way transmit", 3: "one-way receive"}

CODE_NAMES = ("ec", "ee", "h1", "h2", "h3", "h4", "g2", "g3",
              "sa0_tl", "sa0_th", "sa1_tl", "sa1_th", "cal", "dly")
MID_CODES = {"ec": 32, "ee": 4, "h1": 0, "h2": 0, "h3": 0, "h4": 0, "g2": 0, "g3": 0,
             "sa0_tl": 32, "sa0_th": 32, "sa1_tl": 32, "sa1_th": 32, "cal": 0, "dly": 32}

# Bench settings: short slots and time-outs so that a bring-up takes about 5 us.
# t_echo holds the echo search's longest run at these settings with about 100 cycles to
# spare: the lag (17 + 112 x 4 + 9), 30 blocks of 40 cycles, the frames (8 halves of 25,
# four of them 6 more), the refinement's 48 blocks of 40, and its end: 3820 cycles.
BENCH_REGS = {
    "cal_n": 32, "cal_passes": 2, "cal_settle": 14,
    "echo_block": 16, "echo_dz": 12, "echo_settle": 16, "echo_blocks": 20,
    "echo_sat": 4, "echo_align": 4, "echo_quiet": 5, "echo_ec_up": 1, "echo_ee_up": 1, "echo_lags": 111,
    "pk_block": 16, "pk_blocks": 48, "pk_avg": 4, "pk_dz": 4, "pk_d0": 6, "pk_elo": 2, "pk_ehi": 12,
    "t_listen": 4000, "t_cal": 640, "t_echo": 3936, "t_prbs": 256, "t_mark": 128,
    "t_stat": 96, "t_ack": 320, "guard": 20, "pause": 100, "seed": 1,
}


def bench_regs(over=None):
    """Register writes {address: value} for the bench settings, with a case's overrides."""
    r = dict(BENCH_REGS)
    r.update(over or {})
    return {
        SEED: r["seed"] & 0x7F,
        CAL_CFG: (r["cal_settle"] << 16) | (r["cal_passes"] << 8) | r["cal_n"],
        ECHO_CFG: (r["echo_blocks"] << 24) | (r["echo_settle"] << 16) | (r["echo_dz"] << 8) | r["echo_block"],
        ECHO_CFG2: (r["echo_ee_up"] << 25) | (r["echo_ec_up"] << 24) | (r["echo_quiet"] << 16)
                   | (r["echo_align"] << 8) | r["echo_sat"],
        T_LISTEN: r["t_listen"], T_CAL: r["t_cal"], T_ECHO: r["t_echo"], T_PRBS: r["t_prbs"],
        T_MARK: r["t_mark"], T_STAT: r["t_stat"], T_ACK: r["t_ack"],
        GUARD_PAUSE: (r["pause"] << 16) | r["guard"],
        ECHO_LAGS: r["echo_lags"],
        ECHO_PEAK: (r["pk_d0"] << 24) | (r["pk_dz"] << 20) | (r["pk_avg"] << 16) | (r["pk_blocks"] << 8)
                   | r["pk_block"],
        ECHO_PEAK2: (r["pk_ehi"] << 8) | r["pk_elo"],
    }


def to_sm(v, n):
    """Signed value to n-bit sign-magnitude."""
    return ((1 << (n - 1)) | -v) if v < 0 else v


def from_sm(x, n):
    """n-bit sign-magnitude to a signed value."""
    mag = x & ((1 << (n - 1)) - 1)
    return -mag if (x >> (n - 1)) & 1 else mag


def code_regs(c):
    """Register writes {address: value} for a dict of starting codes."""
    return {
        CODES_A: c["ec"] | (c["ee"] << 8) | (c["dly"] << 16),
        CODES_H: to_sm(c["h1"], 5) | (to_sm(c["h2"], 5) << 8) | (to_sm(c["h3"], 5) << 16) | (to_sm(c["h4"], 5) << 24),
        CODES_G: to_sm(c["g2"], 4) | (to_sm(c["g3"], 4) << 8),
        CODES_T: c["sa0_tl"] | (c["sa0_th"] << 8) | (c["sa1_tl"] << 16) | (c["sa1_th"] << 24),
    }


_FIELDS = (("cal", 1), ("ec", 6), ("ee", 3), ("h1", 5), ("h2", 5), ("h3", 5), ("h4", 5),
           ("g2", 4), ("g3", 4), ("sa0_tl", 6), ("sa0_th", 6), ("sa1_tl", 6), ("sa1_th", 6))


def decode_codes(v, dly):
    """tb_kd's 62-bit codes vector (cal first) to the code dict of the contract."""
    pos = 62
    out = {}
    for name, w in _FIELDS:
        pos -= w
        x = (v >> pos) & ((1 << w) - 1)
        out[name] = from_sm(x, w) if name[0] in "hg" else x
    out["dly"] = dly
    return out


def live_codes(words):
    """The four live-code registers to a code dict."""
    a, h, g, t = words
    return {"ec": a & 0x3F, "ee": (a >> 8) & 7, "dly": (a >> 16) & 0x3F, "cal": (a >> 24) & 1,
            "h1": from_sm(h & 0x1F, 5), "h2": from_sm((h >> 8) & 0x1F, 5),
            "h3": from_sm((h >> 16) & 0x1F, 5), "h4": from_sm((h >> 24) & 0x1F, 5),
            "g2": from_sm(g & 0xF, 4), "g3": from_sm((g >> 8) & 0xF, 4),
            "sa0_tl": t & 0x3F, "sa0_th": (t >> 8) & 0x3F, "sa1_tl": (t >> 16) & 0x3F, "sa1_th": (t >> 24) & 0x3F}


def status_fields(v):
    """The STATUS register's fields."""
    return {"mode": v & 3, "done": (v >> 2) & 1, "cal_fail": (v >> 3) & 1, "echo_fail": (v >> 4) & 1,
            "timeout": (v >> 5) & 1, "timeout_step": (v >> 6) & 7, "present": (v >> 9) & 1,
            "lock": (v >> 10) & 1, "lol": (v >> 11) & 1, "aligned": (v >> 12) & 1,
            "far_valid": (v >> 13) & 1, "ack_seen": (v >> 14) & 1, "rx_ok": (v >> 15) & 1,
            "prbs_ok": (v >> 16) & 1, "role_a": (v >> 17) & 1, "ee_kept": (v >> 18) & 1,
            "cal_fail_sa": (v >> 19) & 3, "state": (v >> 21) & 31, "rotation": (v >> 26) & 15}


def modes_agree(a, b):
    """Both ends in one mode: both bidirectional, both idle, or one-way with one sender and one receiver."""
    return (a, b) in ((0, 0), (1, 1), (2, 3), (3, 2))


# ---- what the bench takes from the model's figures

def model_codes(figures):
    """The model's starting codes at this corner (the contract's code dict): its echo codes
    (model.fit.starting_codes), its delay code (model.clock.delay_code) and its offset
    calibration's trims (model.slicer.calibrate) on the same figures."""
    from model.clock import delay_code
    from model.echo import Echo
    from model.fit import starting_codes
    from model.slicer import Slicers, calibrate
    codes, _ = starting_codes(Echo(figures))
    c = {k: int(v) for k, v in codes.items()}
    c["dly"] = int(delay_code(figures)[0])
    c["cal"] = 0
    sl = Slicers(figures)
    for sa in ("sa0", "sa1"):
        tl, th, _ = calibrate(sl, sa)
        c[f"{sa}_tl"], c[f"{sa}_th"] = int(tl), int(th)
    return c


def load_codes(figures, path=None):
    """Starting codes from a JSON file written earlier for these figures, else from the model."""
    import json
    import os
    path = path or os.environ.get("KD_CODES")
    if path and os.path.exists(path):
        return json.loads(open(path).read())
    return model_codes(figures)


def start_codes(base, adjust=None):
    """Starting codes for one end: the model's (base), moved by a case's deltas (e.g. {"ec": 12})."""
    c = dict(base)
    for k, d in (adjust or {}).items():
        lo, hi = {"ec": (0, 63), "ee": (0, 7), "g2": (-7, 7), "g3": (-7, 7), "dly": (0, 63)}.get(
            k, (-15, 15) if k[0] == "h" else (0, 63))
        c[k] = max(lo, min(hi, c[k] + int(d)))
    return c


def trim_range_mv(figures):
    """Largest threshold shift the two trims of a slicer reach together at each level, mV."""
    tm = figures.get("slicer", {}).get("trim_mv")
    if not tm:
        return None
    return {lvl: max(abs(v) for v in tm["tl"][lvl]) + max(abs(v) for v in tm["th"][lvl])
            for lvl in ("lo", "mid", "hi")}


def scaled_line_echo(figures, scale):
    """Figures whose line carries scale times its own echo about its mid-level (the line's own
    step responses and settled levels), the replica and echo FIR unchanged: an own echo beyond
    what ec and the taps can reach when scale is well above 1."""
    import copy
    f = copy.deepcopy(figures)
    e = f["echo"]
    mid = 0.5 * (e["line_dc"]["hi_mv"] + e["line_dc"]["lo_mv"])
    for k in ("line_rise_mv", "line_fall_mv"):
        e[k] = [mid + scale * (v - mid) for v in e[k]]
    for k in ("hi_mv", "lo_mv"):
        e["line_dc"][k] = mid + scale * (e["line_dc"][k] - mid)
    return f


def offset_override(figures, spec):
    """Untrimmed offsets for the model: "" keeps the model's, "beyond" puts both slicers past their trim range."""
    if not spec:
        return None
    if spec != "beyond":
        raise ValueError(f"unknown offset setting {spec!r}")
    rng = trim_range_mv(figures) or {"lo": 120.0, "mid": 120.0, "hi": 120.0}
    o = {lvl: 1.25 * rng[lvl] + 5.0 for lvl in ("lo", "mid", "hi")}
    return {"sa0": dict(o), "sa1": dict(o)}


# ---- the loops, judged on a copy of the end's own model (black box: only EndModel.word)

def prbs7(n, seed=0x7F):
    """n bits of PRBS7, x^7 + x^6 + 1: b(n) = b(n-6) xor b(n-7)."""
    h = [(seed >> i) & 1 for i in range(7)]  # h[0] newest
    out = []
    for _ in range(n):
        b = h[5] ^ h[6]
        out.append(b)
        h = [b] + h[:6]
    return out


def copy_model(model):
    """A copy of an EndModel with its own histories and noise, sharing its figures."""
    import copy
    figs = getattr(model, "figs", None)
    return copy.deepcopy(model, {id(figs): figs} if figs is not None else {})


def ones_fraction(model, codes, level, n_words=48):
    """Fraction of ones of sa0 and sa1 with the inputs shorted and the own driver held at level."""
    m = copy_model(model)
    c = dict(codes, cal=1)
    ones = [0, 0]
    for _ in range(n_words):
        d = m.word([level] * 8, None, c)
        ones[0] += sum(d[0::2])
        ones[1] += sum(d[1::2])
    return [o / (4.0 * n_words) for o in ones]


def offset_loop(model, codes, span=2):
    """Each trim the calibration found lies within span codes of its slicer's flip at its own level."""
    notes, ok = [], True
    for i, s in enumerate(("sa0", "sa1")):
        for trim, level in (("tl", 0), ("th", 1)):
            k = f"{s}_{trim}"
            c0 = codes[k]
            below = ones_fraction(model, dict(codes, **{k: max(0, c0 - span)}), level)[i]
            above = ones_fraction(model, dict(codes, **{k: min(63, c0 + span)}), level)[i]
            good = below <= 0.5 <= above
            ok &= good
            notes.append(f"{k}={c0} ones {below:.2f}..{above:.2f}")
    return ok, ", ".join(notes)


ECHO_RANGE = {"ec": (0, 63), "ee": (0, 7), "h1": (-15, 15), "h2": (-15, 15), "h3": (-15, 15),
              "h4": (-15, 15), "g2": (-7, 7), "g3": (-7, 7)}


def _decisions(model, codes, n_words, seed):
    """Own PRBS7 bits and the model's decisions on them, far end idle (a copy of the model)."""
    m = copy_model(model)
    bits = prbs7(8 * n_words, seed)
    q = []
    for w in range(n_words):
        q += m.word(bits[8 * w: 8 * w + 8], None, codes)
    return bits, q


def echo_frame(model, codes, n_words=48, seed=0x35):
    """The own-bit lag (0 or 1 UI behind own[k]) the logic aligns to: the lag that decides the
    decisions with ec at the range end away from its start (kd_echo_search's rule)."""
    c = dict(codes, cal=0, ec=0 if codes["ec"] >= 32 else 63)
    bits, q = _decisions(model, c, n_words, seed)
    s = [abs(sum((2 * q[n] - 1) * (2 * bits[n - f] - 1) for n in range(8, len(q)))) for f in (0, 1, 2)]
    return max(range(3), key=lambda f: s[f])


def _regressors(bits, n, frame, frames):
    """Every echo code's regressor at decision n (kd_echo_search's rule): own bits taken frame UI
    behind own[k], each group (ee, data taps, edge taps) one UI newer in its frame 1."""
    d = lambda k: bits[n - frame - k]          # d(k): own bit k UI before the decision's
    fe, fh, fg = frames
    r = {"ec": 2 * d(0) - 1, "ee": d(-fe) - d(1 - fe)}
    for k in range(1, 5):
        r[f"h{k}"] = 2 * d(k - fh) - 1
    r["g2"] = d(2 - fg) - d(3 - fg)
    r["g3"] = d(3 - fg) - d(4 - fg)
    return r


def echo_sums(model, codes, frame=0, n_words=96, seed=0x35, frames=(0, 0, 0)):
    """Sign-sign sums of every echo code's regressor over 8 * n_words decisions, far end idle,
    own PRBS7, with own bits taken frame UI behind own[k] and each group in its frame."""
    bits, q = _decisions(model, dict(codes, cal=0), n_words + 1, seed)
    s = dict.fromkeys(ECHO_RANGE, 0)
    for n in range(8, len(q) - 8):             # the next own bit is known at every decision counted
        sg = 2 * q[n] - 1
        for k, r in _regressors(bits, n, frame, frames).items():
            s[k] += sg * r
    return s


FRAME_GROUPS = (("ee", 0, 7), ("h1", -15, 15), ("g2", -7, 7))


def echo_frames(model, codes, frame, n_words=48, seed=0x35, ee_up=1):
    """Each group's frame as kd_echo_search finds it: its code (ee, h1, g2) at the high range end
    and then at the low one, and frame 1 where the frame-1 regressor follows the change more
    than the frame-0 one (for ee, more in the sense its loop steps against: the sum rising with
    a slower edge)."""
    out = []
    for i, (key, lo, hi) in enumerate(FRAME_GROUPS):
        diff = [0, 0]
        for v, sgn in ((hi, 1), (lo, -1)):
            for f in (0, 1):
                fr = [0, 0, 0]
                fr[i] = f
                diff[f] += sgn * echo_sums(model, dict(codes, **{key: v}), frame, n_words, seed, tuple(fr))[key]
        if key == "ee":
            out.append(int(diff[1] > diff[0]) if ee_up else int(diff[1] < diff[0]))
        else:
            out.append(int(abs(diff[1]) > abs(diff[0])))
    return tuple(out)


def echo_loop(model, codes, start, ec_up=1, ee_up=1, ee_kept=False, span=3, n_words=96):
    """Each echo code the search found brackets its optimum on the model: span codes below it the
    sum asks for more, span codes above it for less (a dead zone of 5 % of the decisions), in the
    own-bit frame the logic aligns to (found, as the logic does, from the start codes) and each
    group's frame (found as the logic finds it, at the codes found; in frame 1 of the data taps
    h1's regressor is ec's, which the logic moves in its place)."""
    dz = 0.05 * 8 * n_words
    frame = echo_frame(model, start)
    frames = echo_frames(model, codes, frame, ee_up=ee_up)
    sign = {"ec": 1 if ec_up else -1, "ee": -1 if ee_up else 1}
    notes, ok = [f"frame {frame}, group frames {''.join(map(str, frames))}"], True
    for k, (lo, hi) in ECHO_RANGE.items():
        if k == "ee" and ee_kept:
            notes.append("ee kept")
            continue
        c0 = codes[k]
        d = sign.get(k, 1)
        good = True
        if c0 - span >= lo:
            good &= d * echo_sums(model, dict(codes, **{k: c0 - span}), frame, n_words, frames=frames)[k] > -dz
        if c0 + span <= hi:
            good &= d * echo_sums(model, dict(codes, **{k: c0 + span}), frame, n_words, frames=frames)[k] < dz
        ok &= good
        notes.append(f"{k}={c0}{'' if good else ' (not bracketed)'}")
    return ok, ", ".join(notes)


def loop_check(loop, model, st, regs):
    """A case's loop check on one end: 'offset' or 'echo'."""
    if loop == "offset":
        return offset_loop(model, st["codes"])
    if loop == "echo":
        return echo_loop(model, st["codes"], st["start_codes"], regs["echo_ec_up"], regs["echo_ee_up"],
                         bool(st["ee_kept"]))
    raise ValueError(f"unknown loop {loop!r}")
