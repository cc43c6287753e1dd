"""The des8 block deck's slicer-timed sources and its margin search (bench/blocks/des8.sp).

bench/lane.py fills the deck's fields from this file with the corner's slicer clock-to-q,
measured by the slicer deck in the same blocks run (bench/blocks/slicer.sp):
    tf = slicer_cq_fast_ps   the faster edge and level at 50 mV (the earliest q)
    ts = the slowest of slicer_tdec_{lo,mid,hi}_ps (5 mV after a 50 mV opposite decision)
         and slicer_clk_to_q_ps (the latest q)
Time, in ps: ck rises at R_m = 5 + 125 m; sa0 decides b(m) at R_m, sa1 c(m) at R_m + 62.5.

Words (decisions 0 to 17, PRBS7): q0 is valid tf after its edge for even m and ts for odd m,
q1 the reverse, so that every word holds early decisions after late ones and late after
early on both inputs; the deck reads three words and prints des8_ok.

Margins (decisions 18 to 47, alternating 0, 1, ...): ten steps of three decisions, each
step at one arrival per input; steps 0-4 search the hold side (q earlier than tf by x),
steps 5-9 the setup side (q later than ts by x), each input its own bisection of x over
[X_MIN, X_MAX] ps. A step passes for an input when the first stage-1 latch that closed
after each of the step's first two decisions holds that decision (its third decision is
the second one's successor at the same arrival). The deck prints the largest x that
passed (X_MIN if none did; X_MAX - (X_MAX - X_MIN)/32 means 'at least that').
The edges of each step come from its own node (vx0_k, vx1_k), set while the run is
stopped between the step's edges and the previous step's, so that no edge ever moves
once drawn.
"""
B = [1, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1]   # b(m), sa0, m = 0..17
C = [1, 1, 1, 0, 0, 1, 1, 0, 0, 1, 0, 1, 0, 1, 0, 1, 1, 1]   # c(m), sa1
N_WORDS_DEC = len(B)      # decisions of the word part; the margin part starts here
STEPS = 10                # 5 hold, 5 setup
PER_STEP = 3
X_MIN, X_MAX = -8.0, 48.0
T_READ = 80.0             # a capture is read this long after the next rise of ck
EDGE = 8.0                # q's edges (ps, 0 to 100 %)
T_POWER = (500.0, 2000.0)   # power window: three periods of ck2 inside the word part


def r(m):
    return 5.0 + 125.0 * m


def arrival_range(k, tf, ts):
    """The earliest and latest arrival (ps after the deciding edge) of step k's decisions."""
    if k < STEPS // 2:
        return tf - X_MAX, tf - X_MIN
    return ts + X_MIN, ts + X_MAX


def word_sources(tf, ts):
    """PWL sources q0w, q1w of the word part (levels held after decision 17)."""
    out = []
    for name, node, bits, base, first in (("Vq0w", "q0w", B, 0.0, tf), ("Vq1w", "q1w", C, 62.5, ts)):
        other = ts if first == tf else tf
        pts = [f"0 {{{bits[0]}*vdd}}"]
        for m in range(1, len(bits)):
            if bits[m] != bits[m - 1]:
                t = r(m) + base + (first if m % 2 == 0 else other)
                pts.append(f"{t - EDGE / 2:.2f}p {{{bits[m - 1]}*vdd}} {t + EDGE / 2:.2f}p {{{bits[m]}*vdd}}")
        out.append(f"{name} {node} 0 pwl({' '.join(pts)})")
    return out


def margin_sources():
    """Each input: its word PWL plus the margin part's alternating edges, each edge
    a ramp on its step's node (which holds the arrival, in seconds)."""
    out = [".func rmp(u) {max(0, min(1, u/%gp + 0.5))}" % EDGE]
    for s in (0, 1):
        for k in range(STEPS):
            out.append(f"Vx{s}_{k} vx{s}_{k} 0 1e-6    ; step {k}'s arrival, set while stopped")
    for s, base in ((0, 0.0), (1, 62.5)):
        terms = []
        for j in range(STEPS * PER_STEP):
            k = j // PER_STEP
            sign = "-" if j % 2 == 0 else "+"
            terms.append(f"{sign} rmp(time - v(vx{s}_{k}) - {r(N_WORDS_DEC + j) + base:g}p)")
        out.append(f"Bq{s} q{s} q{s}w V = {{vdd}}*(")
        out += [f"+ {t}" for t in terms]
        out.append("+ )")
    return out


def expected(m):
    """The bit of margin decision m (the word part ends with b = c = 1)."""
    return (m - N_WORDS_DEC) % 2


def events(tf, ts):
    """The stops of the margin search: (time ps, kind, step, input or decision)."""
    ev = []
    for k in range(STEPS):
        m = N_WORDS_DEC + PER_STEP * k
        if k > 0:
            for s, base in ((0, 0.0), (1, 62.5)):
                lo_prev, hi_prev = arrival_range(k - 1, tf, ts)
                lo, hi = arrival_range(k, tf, ts)
                lower = max(r(m - 1) + base + hi_prev + EDGE / 2 + 1, r(m - 1) + T_READ + 2)
                upper = r(m) + base + lo - EDGE / 2 - 1
                if upper - lower < 6:
                    raise ValueError(f"des8 deck: no room to set step {k} of input q{s} "
                                     f"({lower:.1f} to {upper:.1f} ps; tf {tf}, ts {ts})")
                ev.append(((lower + upper) / 2, "set", k, s))
        for i in (0, 1):
            ev.append((r(m + i + 1) + T_READ, "read", k, m + i))
    ev.sort()
    # step 0 is set before the run: its earliest edges must follow the word part's last
    lo0 = arrival_range(0, tf, ts)[0]
    if r(N_WORDS_DEC) + lo0 - EDGE / 2 < r(N_WORDS_DEC - 1) + max(tf, ts) + EDGE / 2 + 2:
        raise ValueError("des8 deck: step 0's edges overlap the word part's last")
    return ev


def margin_control(tf, ts):
    """Control lines: the bisections, run inside the one transient; the results are kept
    in the variables hold0, hold1, setup0, setup1 (ps; vectors do not outlive the plot)."""
    L = [f"let tfv = {tf:.4f}e-12", f"let tsv = {ts:.4f}e-12",
         f"let xlo0 = {X_MIN:g}e-12", f"let xhi0 = {X_MAX:g}e-12",
         f"let xlo1 = {X_MIN:g}e-12", f"let xhi1 = {X_MAX:g}e-12"]

    def arrival(k, s):
        # x: the middle of this input's interval; hold side: earlier than tf, setup: later than ts
        sign, ref = ("-", "tfv") if k < STEPS // 2 else ("+", "tsv")
        return [f"let xm{s} = (xlo{s} + xhi{s})/2", f"let av = {ref} {sign} xm{s}",
                f"alter vx{s}_{k} dc = $&av", f"let ok{s} = 1"]

    def restart(k):
        return [f"let xlo0 = {X_MIN:g}e-12", f"let xhi0 = {X_MAX:g}e-12",
                f"let xlo1 = {X_MIN:g}e-12", f"let xhi1 = {X_MAX:g}e-12"] if k == STEPS // 2 else []

    L += ["* step 0 (hold side)"] + arrival(0, 0) + arrival(0, 1)
    ev = events(tf, ts)
    first = True
    for t, kind, k, a in ev:
        if first:
            L += [f"stop when time > {t:.2f}e-12", "tran 2p @TSTOP@p 0 2p"]
            first = False
        else:
            L += ["delete all", f"stop when time > {t:.2f}e-12", "resume"]
        if kind == "set":
            L += [f"* step {k}, q{a}" + (" (setup side)" if k >= STEPS // 2 else " (hold side)")]
            L += arrival(k, a)
        else:
            m = a
            L += [f"* step {k}: decision {m} (expected {expected(m)})",
                  "let nn = length(time) - 1",
                  "if v(xr0.c4d)[nn] gt vh",
                  "  let g0 = v(xr0.ar1)[nn]", "  let g1 = v(xr0.br1)[nn]",
                  "else",
                  "  let g0 = v(xr0.af1)[nn]", "  let g1 = v(xr0.bf1)[nn]",
                  "end"]
            for s in (0, 1):
                L += [f"if (g{s} gt vh) ne {expected(m)}", f"  let ok{s} = 0", "end"]
            if m == N_WORDS_DEC + PER_STEP * k + 1:
                # the step's second capture: update both bisections, keep the result at a phase's end
                L += ["let e0 = xm0*1e12", "let e1 = xm1*1e12",
                      f'echo "des8 step {k}: q0 x $&e0 ps ok $&ok0, q1 x $&e1 ps ok $&ok1"']
                for s in (0, 1):
                    L += [f"if ok{s} gt 0.5", f"  let xlo{s} = xm{s}", "else", f"  let xhi{s} = xm{s}", "end"]
                if k == STEPS // 2 - 1:
                    L += ["let hold0 = xlo0*1e12", "let hold1 = xlo1*1e12",
                          'set hold0 = "$&hold0"', 'set hold1 = "$&hold1"'] + restart(STEPS // 2)
                if k == STEPS - 1:
                    L += ["let setup0 = xlo0*1e12", "let setup1 = xlo1*1e12",
                          'set setup0 = "$&setup0"', 'set setup1 = "$&setup1"']
    return L + ["delete all", "resume"]


def tstop(tf, ts):
    return events(tf, ts)[-1][0] + 5


def fields(tf, ts):
    """The deck's fields beyond @HEADER@, @NETLIST@, @ROOT@."""
    return {"CQ_FAST": f"{tf:.4f}", "CQ_SLOW": f"{ts:.4f}",
            "SOURCES": "\n".join(word_sources(tf, ts) + margin_sources()),
            "MARGIN": "\n".join(margin_control(tf, ts)).replace("@TSTOP@", f"{tstop(tf, ts):.0f}"),
            "P0": f"{T_POWER[0]:g}", "P1": f"{T_POWER[1]:g}", "TREAD": f"{T_READ:g}"}
