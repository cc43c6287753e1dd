"""Bench `channel`: the package trace (bench/channel.sp) between 50 ohm ports.

Runs from the project root; works in $SIGNOFF_DIR when set, else in a folder
of its own under the system's temporary directory. Two ngspice runs:

1. .op, a dense .ac (0 to 200 GHz in 20 MHz steps) and one .ac point at
   1 MHz of the trace alone: an ideal source through 50 ohm into port a,
   port b into 50 ohm, S21 = 2 V(b)/V(src). Prints loss_db (8 GHz),
   loss16_db (16 GHz), rdc_ohm (from the .op), delay_ps (phase delay of S21
   at 8 GHz) and dc_gain (|S21| at 1 MHz: the share of this end's own drive
   that the far 50 ohm termination keeps, which the architecture's
   signalling takes as 1). Beside it, the trace with this end's pad cell
   (a listed cell, from $SIGNOFF_NETLIST) at each end between the same
   ports: loss_pads_db at 8 GHz (the rows judge the trace alone).
2. .tran, at 0.5 ps steps (the lane's step), of two copies of the trace
   between the same ports:
   - one bit: a 0.7 V trapezoid, 62.5 ps wide at half height with 1.5 ps
     edges. It is compared with the inverse FFT of S21 times the same
     trapezoid's spectrum. Both share the source's time origin: the .ac
     phase holds the T lines' delay just as the transient does, so neither
     is shifted. Prints pulse_err_pct (largest |difference| over 0-3 ns as
     % of the pulse peak), pulse_peak_mv (peak at port b), pulse_h0 (the
     peak of 2 V(b) over the source amplitude, i.e. the pulse response of
     S21) and peak_delay_ps (pulse peak after the source pulse's centre).
   - a step: 0 to 0.7 V in 25 ps (linear, from t = 0) from the ideal 50 ohm
     source into port a, port b into 50 ohm. Prints echo_tail_mv: the
     near-end (port a) voltage at 1.5 ns minus its value 30 ps after the
     step's 50 % point (12.5 ps), i.e. how far this end's own echo creeps
     after the first Z0 divider. The one-tap replica of the echo cancels
     the divider, not this creep.

With KD_PLOTS=1 it also writes doc/img/channel.png, after every figure is
printed; the plot reads the same arrays and changes none of them.
Any failed simulation raises kd.SimError and the bench exits non-zero.
"""
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kd  # noqa: E402

DF = 20e6          # .ac step: the inverse FFT repeats every 1/DF = 50 ns
NF = 10001         # 0 .. 200 GHz
VS = 0.7           # source amplitude: the lane's 0.7 V swing
TR = 1.5e-12       # pulse edges, 0-100 %
TD = 20e-12        # pulse start
PW = kd.UI - TR    # flat top: 62.5 ps at half height
TE = 25e-12        # echo step's edge, 0-100 % from t = 0
T_EARLY = TE / 2 + 30e-12   # 30 ps after the step's 50 % point
T_LATE = 1.5e-9
F_DC = 1e6         # dc_gain is |S21| here
TSTOP = 3e-9
TSTEP = 0.5e-12
TC = TD + TR + PW / 2  # the trapezoid's centre

PORTS = """\
.include @ROOT@/bench/channel.sp
* the trace alone: its return on this deck's ground
Rs src a 50
Xch a b 0 channel
Rl b 0 50
"""

AC_DECK = f"""channel: S21 of the trace between 50 ohm ports
.include @HEADER@
.include @NETLIST@
{PORTS}Vs src 0 dc 1 ac 1
* the trace with this end's pad cell at each end (the listed cell: 150 fF x
* cscale, its strap), between the same 50 ohm ports
Vsp srcp 0 dc 0 ac 1
Rsp srcp cpa 50
Xpa pa cpa 0 pad
Xchp pa pb 0 channel
Xpb pb cpb 0 pad
Rlp cpb 0 50
.control
set wr_singlescale
set wr_vecnames
op
let rdc = 50/v(b) - 100
echo "rdc = $&rdc"
ac lin {NF} 0 {DF * (NF - 1):g}
let vr = real(v(b))
let vi = imag(v(b))
wrdata s21.txt vr vi
ac lin 1 {F_DC:g} {F_DC:g}
let g1 = 2*mag(v(b))
echo "dcgain = $&g1"
ac lin 1 8e9 8e9
let lp = -20*log10(2*mag(v(cpb)))
echo "losspads = $&lp"
echo KD_DONE
.endc
.end
"""

TRAN_DECK = f"""channel: one bit and one step through the trace between 50 ohm ports
{PORTS}Vs src 0 pulse(0 {VS:g} {TD:g} {TR:g} {TR:g} {PW:g} 1)
* the echo step: a second copy of the trace between the same ports
Vse srce 0 pwl(0 0 {TE:g} {VS:g})
Rse srce ae 50
Xche ae be 0 channel
Rle be 0 50
.control
set wr_singlescale
set wr_vecnames
tran {TSTEP:g} {TSTOP:g} 0 {TSTEP:g}
wrdata pulse.txt v(src) v(b) v(ae)
echo KD_DONE
.endc
.end
"""


def workdir():
    d = os.environ.get("SIGNOFF_DIR")
    if d:
        return Path(d)
    return Path(tempfile.gettempdir()) / "kd-channel"


def trapezoid_spectrum(f):
    """Fourier transform of the source pulse (amplitude 1, centre TC)."""
    w = PW + TR                                    # width at half height
    return w * np.sinc(f * w) * np.sinc(f * TR) * np.exp(-2j * np.pi * f * TC)


def main():
    work = workdir()
    work.mkdir(parents=True, exist_ok=True)

    # ---- 1: .op and .ac ----
    wac = work / "ac"
    figs, _ = kd.run(kd.render(AC_DECK, wac), wac, "channel_ac")
    d = kd.read_wrdata(wac / "s21.txt")
    f = d["frequency"]
    s21 = 2 * (d["vr"] + 1j * d["vi"])
    if (len(f) != NF or not np.all(np.isfinite(s21)) or "rdc" not in figs
            or "dcgain" not in figs or "losspads" not in figs):
        raise kd.SimError("channel_ac: incomplete .ac or .op data")
    if not np.allclose(f, np.arange(NF) * DF, rtol=0, atol=1.0):
        raise kd.SimError("channel_ac: unexpected frequency grid")
    i8, i16 = round(8e9 / DF), round(16e9 / DF)
    loss8 = -20 * np.log10(abs(s21[i8]))
    loss16 = -20 * np.log10(abs(s21[i16]))
    phase = np.unwrap(np.angle(s21))
    delay8 = -phase[i8] / (2 * np.pi * f[i8])

    # ---- 2: one bit, transient against the inverse FFT of S21 ----
    wtr = work / "tran"
    kd.run(kd.render(TRAN_DECK, wtr), wtr, "channel_tran")
    p = kd.read_wrdata(wtr / "pulse.txt")
    t, vb, va = p["time"], p["v(b)"], p["v(ae)"]
    if t[-1] < TSTOP * 0.999 or not (np.all(np.isfinite(vb)) and np.all(np.isfinite(va))):
        raise kd.SimError("channel_tran: the transient did not reach its end")
    h_tran = 2 * vb / VS                           # the response of S21

    # Inverse FFT: Y(f) = S21 X(f) on 0..200 GHz, zero above; sampled every
    # 0.25 ps over one period of 1/DF, then read at the transient's points.
    dt = 0.25e-12
    n = int(round(1 / (DF * dt)))
    spec = np.zeros(n // 2 + 1, complex)
    spec[:NF] = s21 * trapezoid_spectrum(f)
    y = np.fft.irfft(spec, n) * n * DF
    ty = np.arange(n) * dt
    h_fft = np.interp(t, ty, y)

    peak = h_fft.max()
    err = 100 * np.max(np.abs(h_tran - h_fft)) / peak
    ipk = int(np.argmax(h_tran))
    pulse_peak_mv = 1e3 * vb[ipk]
    h0 = h_tran[ipk]
    peak_delay = t[ipk] - TC
    echo_tail = np.interp(T_LATE, t, va) - np.interp(T_EARLY, t, va)

    print(f"loss_db = {loss8:.4f}")
    print(f"loss16_db = {loss16:.4f}")
    print(f"loss_pads_db = {figs['losspads']:.4f}")
    print(f"rdc_ohm = {figs['rdc']:.4f}")
    print(f"delay_ps = {delay8 * 1e12:.3f}")
    print(f"pulse_err_pct = {err:.4f}")
    print(f"pulse_peak_mv = {pulse_peak_mv:.3f}")
    print(f"pulse_h0 = {h0:.4f}")
    print(f"peak_delay_ps = {peak_delay * 1e12:.3f}")
    print(f"dc_gain = {figs['dcgain']:.5f}")
    print(f"echo_tail_mv = {echo_tail * 1e3:.3f}")
    sys.stdout.flush()

    if os.environ.get("KD_PLOTS") == "1":
        plot(f, s21, t, h_tran, h_fft, va)


def plot(f, s21, t, h_tran, h_fft, va):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out = kd.ROOT / "doc/img/channel.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    m = f <= 30e9
    fig, (a1, a2, a3) = plt.subplots(1, 3, figsize=(9.5, 3), dpi=90)
    a1.plot(f[m] / 1e9, 20 * np.log10(np.abs(s21[m])), lw=1.2)
    a1.axvline(8, color="0.6", lw=0.8, ls="--")
    a1.set_xlabel("frequency (GHz)")
    a1.set_ylabel("|S21| (dB)")
    a1.set_title("trace, 50 ohm ports", fontsize=9)
    a1.grid(True, lw=0.3)
    k = (t >= 0) & (t <= 400e-12)
    a2.plot(t[k] * 1e12, h_fft[k], lw=1.8, color="0.7", label="IFFT of S21")
    a2.plot(t[k] * 1e12, h_tran[k], lw=1.0, color="C3", label="transient")
    a2.set_xlabel("time (ps)")
    a2.set_ylabel("pulse response (of S21)")
    a2.set_title("one 62.5 ps bit", fontsize=9)
    a2.grid(True, lw=0.3)
    a2.legend(fontsize=7, frameon=False)
    k = t <= 1.6e-9
    a3.plot(t[k] * 1e9, va[k] * 1e3, lw=1.2, color="C2")
    a3.axhline(VS / 2 * 1e3, color="0.6", lw=0.8, ls="--")
    for tm in (T_EARLY, T_LATE):
        a3.plot(tm * 1e9, np.interp(tm, t, va) * 1e3, "o", ms=3, color="k")
    a3.set_ylim(VS / 2 * 1e3 - 10, VS / 2 * 1e3 + 60)
    a3.set_xlabel("time (ns)")
    a3.set_ylabel("port a (mV)")
    a3.set_title("near end, 0.7 V step via 50 ohm", fontsize=9)
    a3.grid(True, lw=0.3)
    for a in (a1, a2, a3):
        a.tick_params(labelsize=7)
        a.xaxis.label.set_size(8)
        a.yaxis.label.set_size(8)
    fig.text(0.5, 0.01, "Written by bench/channel.py (KD_PLOTS=1): "
             "the package trace of bench/channel.sp", ha="center", fontsize=7)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out, dpi=90)
    plt.close(fig)


if __name__ == "__main__":
    main()
