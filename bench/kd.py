"""Shared plumbing of the kapok-duplex benches: corners, decks and ngspice runs.

Under `signoff` the header (models, temperature, seed, corner parameters) and
the netlist of the listed cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
Run by hand (make lane, make blocks, or a block's own check) the same two files are written
here from signoff/lane.limits.toml and the [[cell]] list of signoff/lane.toml,
so that a bench never holds its own copy of a model or a cell.

Every run has its own folder with a .spiceinit (one thread, the BSIM-CMG OSDI
model), must reach the line KD_DONE that each deck echoes last, and is read
for 'name = number' lines. A run that does not end so raises SimError.
"""
import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK / "asap7/models/osdi/bsimcmg.osdi"
UI = 62.5e-12           # one bit at 16 Gb/s
TCK = 2 * UI            # the forwarded clock's period (8 GHz, half rate)

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIG = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUM})\s*$")


class SimError(RuntimeError):
    pass


# CPU seconds of every ngspice run of this process, by run folder and deck name
CPU_BY_RUN = {}
CPU_LOCK = threading.Lock()


# what signoff sets in a bench's environment: where any of these is set, the
# run is signoff's and a crossed corner (KD_CROSS) is never taken
SIGNOFF_VARS = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
CROSS_KEYS = ("name", "process", "vdd", "temp", "rscale", "cscale")


class CornerError(ValueError):
    pass


def locked_corners():
    """The locked corners of signoff/lane.limits.toml, as corner dicts."""
    lim = tomllib.loads((ROOT / "signoff/lane.limits.toml").read_text())
    return [{"name": c["name"], "process": c["process"], "vdd": float(c["vdd"]),
             "temp": float(c["temp"]), "rscale": float(c["params"]["rscale"]),
             "cscale": float(c["params"]["cscale"])} for c in lim["corner"]]


def crossed(text):
    """A crossed corner from KD_CROSS, by hand only (bench/crossed.py):
    'name=slow_cold,process=ss,vdd=0.665,temp=0,rscale=1.15,cscale=1.10'.
    Every key once, a process with models in the kit, each number inside the
    span of the locked corners (the specification's ranges), and a name that
    is none of theirs; anything else raises CornerError."""
    locked = locked_corners()
    got = {}
    for part in text.split(","):
        k, eq, v = part.partition("=")
        k, v = k.strip(), v.strip()
        if not eq or k not in CROSS_KEYS or k in got or not v:
            raise CornerError(f"KD_CROSS={text!r}: bad item {part!r} "
                              f"(want each of {', '.join(CROSS_KEYS)} once, as key=value)")
        got[k] = v
    if set(got) != set(CROSS_KEYS):
        raise CornerError(f"KD_CROSS={text!r}: missing {sorted(set(CROSS_KEYS) - set(got))}")
    if not re.fullmatch(r"[a-z][a-z0-9_]*", got["name"]) or \
            got["name"] in {c["name"] for c in locked}:
        raise CornerError(f"KD_CROSS: name {got['name']!r} must be lower-case letters, digits "
                          f"and _ and no locked corner's name")
    if got["process"] not in {c["process"] for c in locked}:
        raise CornerError(f"KD_CROSS: process {got['process']!r} is none of the locked corners'")
    c = {"name": got["name"], "process": got["process"]}
    for k in ("vdd", "temp", "rscale", "cscale"):
        try:
            x = float(got[k])
        except ValueError:
            raise CornerError(f"KD_CROSS: {k}={got[k]!r} is not a number") from None
        lo, hi = min(l[k] for l in locked), max(l[k] for l in locked)
        if not lo <= x <= hi:
            raise CornerError(f"KD_CROSS: {k}={x:g} lies outside the locked corners' {lo:g} to {hi:g}")
        c[k] = x
    return c


def corner():
    """The corner this run is at: signoff's environment; by hand KD_CORNER (tt
    if unset) or a crossed corner from KD_CROSS, which signoff never sees."""
    cross = os.environ.get("KD_CROSS")
    under_signoff = any(os.environ.get(v) for v in SIGNOFF_VARS)
    if cross is not None and under_signoff:
        import sys
        print("kd: KD_CROSS is ignored under signoff", file=sys.stderr)
    elif cross is not None:
        if os.environ.get("KD_CORNER"):
            raise CornerError("KD_CROSS and KD_CORNER are both set: say one corner")
        return crossed(cross)
    name = os.environ.get("SIGNOFF_CORNER", os.environ.get("KD_CORNER", "tt"))
    c = next((c for c in locked_corners() if c["name"] == name), None)
    if c is None:
        raise CornerError(f"no locked corner named {name!r}")
    return c


def listed_cells():
    cfg = tomllib.loads((ROOT / "signoff/lane.toml").read_text())
    return [(c["name"], ROOT / c["schematic"]) for c in cfg.get("cell", [])]


def header_and_netlist(work):
    """Paths of the header and the cells' netlist for this run."""
    h, n = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if h and n:
        return Path(h), Path(n)
    c = corner()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    hp, npath = work / "header.spice", work / "cells.spice"
    models = PDK / f"asap7/models/ngspice/7nm_{c['process'].upper()}.pm"
    if c["name"] in {l["name"] for l in locked_corners()}:
        title = f"* {c['name']} (written by bench/kd.py, by hand)\n"
    else:
        title = (f"* {c['name']}: {c['process']} devices, {c['vdd']:g} V, {c['temp']:g} C, "
                 f"rscale {c['rscale']:g}, cscale {c['cscale']:g} (written by bench/kd.py, "
                 f"by hand, a crossed corner from KD_CROSS)\n")
    hp.write_text(title +
                  f".include {models}\n.option seed=1\n.temp {c['temp']:g}\n"
                  f".param vdd={c['vdd']:g}\n.param rscale={c['rscale']:g}\n"
                  f".param cscale={c['cscale']:g}\n")
    cells = listed_cells()
    gone = [n for n, p in cells if not p.exists()]
    if gone:   # by hand only: under signoff a missing schematic fails the run
        import sys
        print(f"kd: not yet written, left out of this hand run: {gone}", file=sys.stderr)
    npath.write_text("* the listed cells (written by bench/kd.py, by hand)\n" +
                     "".join(p.read_text() + "\n" for _, p in cells if p.exists()))
    return hp, npath


def render(template, work, **subs):
    """A deck from a template: @HEADER@, @NETLIST@, @ROOT@ and any @KEY@ given."""
    text = Path(template).read_text() if isinstance(template, Path) else template
    h, n = header_and_netlist(work)
    subs = {"HEADER": h, "NETLIST": n, "ROOT": ROOT, **subs}
    for k, v in subs.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise SimError(f"deck has unfilled fields {sorted(set(left))}")
    return text


CIRC_INCLUDE = re.compile(r"^(circbyline\s+\.include\s+)(\S+)\s*$", re.I)


def local_includes(text, work):
    """A circuit built inside .control by circbyline has its lines lowercased by
    ngspice, .include paths too, so a path with capitals (a checkout or run
    folder's) is not found there. Each such include is read through a link in
    the run folder with a lowercase name (inc0.sp, inc1.sp, ...), relative to
    ngspice's working folder, the run folder."""
    links, out = {}, []
    for line in text.splitlines():
        m = CIRC_INCLUDE.match(line)
        if m:
            target = Path(m.group(2))
            if not target.is_absolute():
                target = Path(work) / target
            if str(target) not in links:
                link = Path(work) / f"inc{len(links)}.sp"
                if link.is_symlink() or link.exists():
                    link.unlink()
                link.symlink_to(target.resolve())
                links[str(target)] = link.name
            line = m.group(1) + links[str(target)]
        out.append(line)
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def run(deck_text, work, name="deck", timeout=3600):
    """Run one deck in its own folder; return its figures and the folder."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(local_includes(deck_text, work))
    # ngspice is waited for with wait4, so that its own CPU seconds are known
    # exactly even while other runs go on in other threads
    with open(work / f"{name}.out", "w+") as fo, open(work / f"{name}.err", "w+") as fe:
        p = subprocess.Popen(["ngspice", "-b", deck.name], cwd=work, stdout=fo, stderr=fe)
        killed = []
        timer = threading.Timer(timeout, lambda: (killed.append(1), p.kill()))
        timer.start()
        try:
            _, status, ru = os.wait4(p.pid, 0)
        finally:
            timer.cancel()
        p.returncode = os.waitstatus_to_exitcode(status)
        fo.seek(0)
        fe.seek(0)
        p.stdout, p.stderr = fo.read(), fe.read()
    (work / f"{name}.out").unlink()
    (work / f"{name}.err").unlink()
    cpu = ru.ru_utime + ru.ru_stime
    with CPU_LOCK:
        CPU_BY_RUN[str(work / name)] = cpu
    if killed:
        raise SimError(f"{name}: ngspice ran past {timeout} s")
    log.write_text(p.stdout + "\n--- stderr ---\n" + p.stderr + f"\n--- cpu_s = {cpu:.2f}\n")
    out = p.stdout
    # ngspice warns of a singular matrix during an operating point's gmin or
    # source stepping and goes on; an analysis that does not recover prints an
    # error ("... op failed", "timestep too small"), which fails the run here.
    bad = bad_lines(out + p.stderr)
    if p.returncode != 0 or bad or "KD_DONE" not in out:
        raise SimError(f"{name}: ngspice did not finish cleanly (rc {p.returncode}); "
                       f"see {log}: " + "; ".join(bad[:3]))
    figs = {}
    for line in out.splitlines():
        m = FIG.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs, work


def bad_lines(text):
    """The lines of an ngspice output that fail its run."""
    return [l for l in text.splitlines()
            if re.search(r"\berror\b|timestep too small|aborted|could not find"
                         r"|not a valid|, ignored",
                         l, re.I) and "no error" not in l.lower()]


def read_wrdata(path):
    """Columns of an ngspice 'wrdata' file (wr_singlescale, wr_vecnames)."""
    import numpy as np
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}
