#!/usr/bin/env python3
"""Study bench `reflection`: the far pad's reflection of this end's own edges,
as it reaches this end's slicer input (the line node), far end idle.

Why: the architecture (§2 Signalling) bounds the echo that the one-tap replica
cannot cancel, own edges reflected from the far pad and back about 2.1 UI
later, by slew-limiting own edges to 20-30 ps; its §7 Budgets give that part
4 mV of the 12 mV residual-echo design (amplitude 3, edge 4, far-pad reflection
4, supply 1 mV; limit 25 mV peak at the decision point after calibration, far
end idle). A second review of the plan holds that at ss the reflection is about
four times that: 150 fF across a matched 50 ohm (tau = 25 ohm x 150 fF =
3.75 ps) reflects 18 % at 8 GHz, a 0101 pattern's ~190 mV at 8 GHz comes back
through the 8 dB round trip as ~14 mV (~16 mV after an isolated edge), about
2.1 UI after the own edge, and the echo codes ec and ee, which shape only the
current bit, cannot remove it. This bench measures that reflection.

What it simulates (one ngspice run, two copies of one circuit side by side):
  ideal complementary NRZ din/dinb (0..VDD, 8-9 ps linear edges, 16 Gb/s; idle
  tied low) -> predrv -> drv -> line (this end's core-side pad node, with the
  lane's 1 fF wire and the two slicer inputs' 5 fF wires) -> pad cell (150 fF
  x cscale, 0.2 ohm x rscale strap) -> dpad -> the package trace
  (bench/channel.sp) -> the far pad, idle: an ideal VDD/2 source through
  50 ohm. Copy A has 150 fF at the far pad, copy B none; the far end does not
  move with the die's corner (fixed 50 ohm and 150 fF). Everything else is
  identical, so v(line_A) - v(line_B) is the far pad's reflection alone: this
  end's own edge, its own pad and the trace's loss and creep are common to
  both and cancel, as does whatever the replica cancels (it is the same for
  both copies). The slicers, the replica and the supply network are not in
  the deck: the line is read directly.

Bit sequence (one transient): 8 zeros, 24 ones (an isolated rising edge),
48 bits of 0101 (8 GHz), then PRBS7 (x^7 + x^6 + 1, seed all ones) for
16 + 127 bits; figures over PRBS7 take its last 127 bits, a whole period with
PRBS history before it.

Figures ('name = number'):
  refl_edge_mv          peak |difference| in the 24 bits after the isolated edge
  refl_edge_delay_ui    time of that peak after the own edge's 50 % crossing at
                        the line (of copy B), in UI of 62.5 ps
  refl_edge_fwhm_ps     width of that peak at half its height
  refl_0101_mv          peak |difference| over 0101, its first 8 bits left out
  refl_prbs_mv          peak |difference| over the PRBS7 period
  refl_prbs_rms_mv      rms of the difference over the PRBS7 period
  refl_at_centre_mv     peak |difference| sampled at every UI boundary's own-
                        transition instant (the boundary plus the isolated
                        edge's din-to-line delay) over the PRBS7 period: where
                        this end's slicers decide, since the far end is
                        launched so that own transitions sit at the far eye's
                        centre
  refl_at_centre_3ps_mv the same, worst over sampling instants moved -3..+3 ps
                        (the coded phase's allowed distance from the centre)
  refl_own_delay_ps     din boundary to the own edge's 50 % crossing at the line
  refl_p<m>_mv          the reflection's own-bit pulse response at the
                        sampling instants, lag m = 1..4 UI (least squares over
                        the 127 samples: diff_k = c + sum_m p_m d_(k-m), with
                        own bits d in 0/1 and VDD/2 of own swing a bit)
  refl_fit_resid_mv     peak of what that fit leaves (its check: small means
                        the samples are a linear response to own bits)
  refl_tap2_mv, refl_after_tap2_mv
                        the best single tap on own data 2 UI late (a d_(k-2),
                        with its offset) and the peak it leaves at the centres
  refl_edgetap2_mv, refl_after_edgetap2_mv
                        the best tap on own transitions 2 UI late
                        (a (d_(k-2) - d_(k-3)), with its offset) and the peak
                        it leaves at the centres
  sim_bits, cpu_s       simulated bits and the CPU seconds of the run

Runs at the corner of its environment (SIGNOFF_CORNER, or KD_CORNER by hand)
and works in $SIGNOFF_DIR when set, else /tmp/kd/reflection_<corner>. Any
failed simulation raises kd.SimError; the bench then exits non-zero and
prints no figure.
"""
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kd  # noqa: E402

UI = kd.UI
TEDGE = 8e-12            # din/dinb edges, 0-100 % (linear; 9 ps on odd boundaries)
N_ZERO, N_ONE, N_0101, N_PRE, N_PRBS = 8, 24, 48, 16, 127
SETTLE_0101 = 8          # bits of 0101 left out before its peak is read
TAIL = 4                 # bits simulated after the last one
TSTEP = 1e-12
SHIFT = 3e-12            # sampling-instant spread for refl_at_centre_3ps_mv
LAGS = (1, 2, 3, 4)      # pulse-response lags fitted at the sampling instants


def prbs7(n, seed=0x7F):
    """x^7 + x^6 + 1 from a non-zero seed (the project's PRBS7)."""
    s, out = seed & 0x7F, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


def sequence():
    bits = [0] * N_ZERO + [1] * N_ONE + [0, 1] * (N_0101 // 2) + prbs7(N_PRE + N_PRBS)
    return np.array(bits, dtype=int)


def pwl(bits, hi):
    """PWL points of an NRZ wave: bit k spans k*UI .. (k+1)*UI, edges centred
    on the boundaries. Every point sits on a whole picosecond (an edge on a
    half-picosecond boundary is widened to 9 ps): a PWL point at a half step
    of the 1 ps maximum step stops ngspice 45 with 'timestep too small'."""
    pts = [(0.0, hi * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = k * UI * 1e12
            pts.append((math.floor(t - TEDGE * 1e12 / 2) * 1e-12, hi * bits[k - 1]))
            pts.append((math.ceil(t + TEDGE * 1e12 / 2) * 1e-12, hi * bits[k]))
    return pts


def pwl_text(name, node, pts):
    lines = [f"{name} {node} 0 pwl("]
    for i in range(0, len(pts), 4):
        lines.append("+ " + " ".join(f"{round(t * 1e12):d}p {v:.6g}" for t, v in pts[i:i + 4]))
    lines.append("+ )")
    return "\n".join(lines)


COPY = """\
* ---- copy {X}: far pad {CF} ----
xp{X} din dinb idle pu{X} pd{X} vdd 0 predrv
Cw_pu{X} pu{X} 0 {{1f*cscale}}
Cw_pd{X} pd{X} 0 {{1f*cscale}}
xd{X} pu{X} pd{X} {Z} line{X} vdd 0 drv
* the lane's wires on the line: 1 fF between blocks, 5 fF on each slicer input
Cw_line{X} line{X} 0 {{11f*cscale}}
xpad{X} dpad{X} line{X} 0 pad
xch{X} dpad{X} far{X} 0 channel
* far end idle: fixed 50 ohm to VDD/2 (not the die's corner)
Rfar{X} fmid far{X} 50
"""

DECK = """kapok-duplex study: far-pad reflection at this end's line (copies A and B)
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/channel.sp

Vdd vdd 0 {vdd}
Vmid fmid 0 {vdd/2}
Vidle idle 0 0
@DIN@
@DINB@

@COPYA@
Cfar farA 0 150f
@COPYB@
* copy B: no capacitance at the far pad

.tran 1p @TSTOP@ 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata refl.txt v(linea) v(lineb) v(din)
echo KD_DONE
.endc
.end
"""


def workdir(cname):
    d = os.environ.get("SIGNOFF_DIR")
    return Path(d) if d else Path(f"/tmp/kd/reflection_{cname}")


def fwhm(t, y, i):
    """Width at half height of the peak of |y| at index i."""
    a = np.abs(y)
    h = a[i] / 2
    lo = i
    while lo > 0 and a[lo] > h:
        lo -= 1
    hi = i
    while hi < len(a) - 1 and a[hi] > h:
        hi += 1
    if lo == 0 or hi == len(a) - 1:
        raise kd.SimError("reflection: the edge's peak has no half-height crossings")
    tl = np.interp(h, [a[lo], a[lo + 1]], [t[lo], t[lo + 1]])
    th = np.interp(h, [a[hi], a[hi - 1]], [t[hi], t[hi - 1]])
    return th - tl


def main():
    c = kd.corner()
    work = workdir(c["name"])
    work.mkdir(parents=True, exist_ok=True)
    vdd = c["vdd"]
    # drv at the corner's impedance code: the blocks bench's drv deck picks it (bench/lane.py)
    import lane
    z = lane.z_nets(int(lane.block_deck(work, "drv", c)[1]["drv_z_code"]))
    bits = sequence()
    nb = len(bits)
    tstop = math.ceil((nb + TAIL) * UI * 1e12) * 1e-12   # a whole picosecond, as the PWL
    deck = kd.render(DECK, work,
                     DIN=pwl_text("Vdin", "din", pwl(bits, vdd)),
                     DINB=pwl_text("Vdinb", "dinb", pwl(1 - bits, vdd)),
                     COPYA=COPY.format(X="A", CF="150 fF", Z=z),
                     COPYB=COPY.format(X="B", CF="0 fF", Z=z),
                     TSTOP=f"{round(tstop * 1e12):d}p")
    kd.run(deck, work, "reflection")
    d = kd.read_wrdata(work / "refl.txt")
    t, la, lb = d["time"], d["v(linea)"], d["v(lineb)"]
    if t[-1] < tstop * 0.999 or not (np.all(np.isfinite(la)) and np.all(np.isfinite(lb))):
        raise kd.SimError("reflection: the transient did not reach its end")
    diff = la - lb

    def span(k0, k1):
        return (t >= k0 * UI) & (t < k1 * UI)

    # ---- 1: the isolated rising edge ----
    k_edge = N_ZERO
    pre = np.interp((k_edge - 1) * UI, t, lb)
    post = np.interp((k_edge + 1.5) * UI, t, lb)   # before the far end's reply
    m = span(k_edge - 0.5, k_edge + 1.5)
    tm, vm = t[m], lb[m]
    j = np.nonzero((vm[:-1] < (pre + post) / 2) & (vm[1:] >= (pre + post) / 2))[0]
    if len(j) != 1:
        raise kd.SimError("reflection: no single 50 % crossing of the own edge at the line")
    j = j[0]
    t50 = np.interp((pre + post) / 2, vm[j:j + 2], tm[j:j + 2])
    tdelay = t50 - k_edge * UI                    # din boundary to line 50 %
    m = span(k_edge, k_edge + N_ONE)
    idx = np.nonzero(m)[0]
    ipk = idx[np.argmax(np.abs(diff[m]))]
    refl_edge = abs(diff[ipk])
    refl_edge_delay = (t[ipk] - t50) / UI
    refl_edge_fwhm = fwhm(t, diff, ipk)

    # ---- 2: 0101 ----
    k0 = N_ZERO + N_ONE
    refl_0101 = np.max(np.abs(diff[span(k0 + SETTLE_0101, k0 + N_0101)]))

    # ---- 3: PRBS7, its last whole period ----
    kp = N_ZERO + N_ONE + N_0101 + N_PRE
    m = span(kp, kp + N_PRBS)
    refl_prbs = np.max(np.abs(diff[m]))
    refl_prbs_rms = np.sqrt(np.mean(np.interp(np.arange(kp * UI, (kp + N_PRBS) * UI, TSTEP),
                                              t, diff) ** 2))
    ks = np.arange(kp, kp + N_PRBS)
    ts = ks * UI + tdelay
    y = np.interp(ts, t, diff)
    refl_centre = np.max(np.abs(y))
    refl_centre_3 = max(np.max(np.abs(np.interp(ts + s, t, diff)))
                        for s in np.arange(-SHIFT, SHIFT + 0.1e-12, 0.5e-12))

    # own bits at the sampling instants: sample k follows own edge k (its own
    # transition), so d_(k-m) is the own bit m UI before the current one
    def own(m):
        return bits[ks - m].astype(float)

    a = np.column_stack([np.ones(len(ks))] + [own(m) for m in LAGS])
    p, *_ = np.linalg.lstsq(a, y, rcond=None)
    fit_resid = np.max(np.abs(y - a @ p))
    a2 = np.column_stack([np.ones(len(ks)), own(2)])
    q2, *_ = np.linalg.lstsq(a2, y, rcond=None)
    after2 = np.max(np.abs(y - a2 @ q2))
    e2 = np.column_stack([np.ones(len(ks)), own(2) - own(3)])
    r2, *_ = np.linalg.lstsq(e2, y, rcond=None)
    aftere2 = np.max(np.abs(y - e2 @ r2))

    figs = {
        "refl_edge_mv": 1e3 * refl_edge,
        "refl_edge_delay_ui": refl_edge_delay,
        "refl_edge_fwhm_ps": 1e12 * refl_edge_fwhm,
        "refl_0101_mv": 1e3 * refl_0101,
        "refl_prbs_mv": 1e3 * refl_prbs,
        "refl_prbs_rms_mv": 1e3 * refl_prbs_rms,
        "refl_at_centre_mv": 1e3 * refl_centre,
        "refl_at_centre_3ps_mv": 1e3 * refl_centre_3,
        "refl_own_delay_ps": 1e12 * tdelay,
    }
    for i, m in enumerate(LAGS):
        figs[f"refl_p{m}_mv"] = 1e3 * p[i + 1]
    figs.update({
        "refl_fit_resid_mv": 1e3 * fit_resid,
        "refl_tap2_mv": 1e3 * q2[1],
        "refl_after_tap2_mv": 1e3 * after2,
        "refl_edgetap2_mv": 1e3 * r2[1],
        "refl_after_edgetap2_mv": 1e3 * aftere2,
        "sim_bits": tstop / UI,
    })
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    figs["cpu_s"] = ru.ru_utime + ru.ru_stime
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except kd.SimError as e:
        print(f"reflection: {e}", file=sys.stderr)
        sys.exit(1)
