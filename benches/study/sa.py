"""Schematic study harness for pk_sense_amp"""
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "read.sp"
LIMITS = ROOT / "signoff" / "readpath.limits.toml"
RUNS = Path(os.environ.get("SA_RUNS", Path(__file__).resolve().parents[2] / "build" / "study"))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

CORNERS = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}

# Instance: (type, drain, gate, source, body). Sizes: w total um, l um, ng.
PINS = "BL BLB SE VDD VSS DOUT DOUTB X_BL X_BLB X_DOUT X_DOUTB"
# In the order of the first study's xschem netlist (with the SE buffer), so that a seed drew the
# same mismatch sample for each device as signoff's run did. The chosen candidates turn MBN_2
# into the pass device that the schematic names MKPASS and lists after MK_BLB, so their samples
# are not signoff's samples; their sigma and yield figures are of the same statistics.
DEVICES = {
    "MLP_1": ("p", "sn", "snb", "VDD", "VDD"),
    "MLP_2": ("p", "snb", "sn", "VDD", "VDD"),
    "MPRE_1": ("p", "sn", "SE", "VDD", "VDD"),
    "MPRE_2": ("p", "snb", "SE", "VDD", "VDD"),
    "MEQ": ("p", "sn", "SE", "snb", "VDD"),
    "MLN_1": ("n", "sn", "snb", "tail", "VSS"),
    "MLN_2": ("n", "snb", "sn", "tail", "VSS"),
    "MI_BL": ("n", "sn", "BL", "tail", "VSS"),
    "MI_BLB": ("n", "snb", "BLB", "tail", "VSS"),
    "MD_1": ("n", "VSS", "VSS", "VSS", "VSS"),
    "MD_2": ("n", "VSS", "VSS", "VSS", "VSS"),
    "MTAIL": ("n", "tail", "SE", "VSS", "VSS"),
    "MK_BL": ("n", "sek", "BL", "sek", "VSS"),
    "MK_BLB": ("n", "sek", "BLB", "sek", "VSS"),
    "MOP_1": ("p", "DOUT", "sn", "VDD", "VDD"),
    "MON_1": ("n", "DOUT", "sn", "VSS", "VSS"),
    "MOP_2": ("p", "DOUTB", "snb", "VDD", "VDD"),
    "MON_2": ("n", "DOUTB", "snb", "VSS", "VSS"),
    "MBP_1": ("p", "seb", "SE", "VDD", "VDD"),
    "MBN_1": ("n", "seb", "SE", "VSS", "VSS"),
    "MBP_2": ("p", "sek", "seb", "VDD", "VDD"),
    "MBN_2": ("n", "sek", "seb", "VSS", "VSS"),
}

# The first study's sizes (the draft of docs/sizing.md, section 1).
DRAFT = {
    "MTAIL": (4, 0.13, 4), "MI_BL": (2, 0.4, 2), "MI_BLB": (2, 0.4, 2),
    "MD_1": (1, 0.4, 1), "MD_2": (1, 0.4, 1),
    "MLN_1": (2, 0.3, 2), "MLN_2": (2, 0.3, 2), "MLP_1": (8, 0.2, 8), "MLP_2": (8, 0.2, 8),
    "MPRE_1": (0.5, 0.13, 1), "MPRE_2": (0.5, 0.13, 1), "MEQ": (0.5, 0.13, 1),
    "MOP_1": (2, 0.13, 2), "MON_1": (0.3, 0.13, 1), "MOP_2": (2, 0.13, 2), "MON_2": (0.3, 0.13, 1),
    "MBP_1": (1, 0.13, 1), "MBN_1": (0.5, 0.13, 1), "MBP_2": (2, 0.13, 2), "MBN_2": (1, 0.13, 1),
    "MK_BL": (2, 0.4, 2), "MK_BLB": (2, 0.4, 2),
}

# Pairs that share a size: setting the first name of a pair sets both.
PAIRS = {"MI": ("MI_BL", "MI_BLB"), "MLN": ("MLN_1", "MLN_2"), "MLP": ("MLP_1", "MLP_2"),
         "MPRE": ("MPRE_1", "MPRE_2"), "MOP": ("MOP_1", "MOP_2"), "MON": ("MON_1", "MON_2"),
         "MK": ("MK_BL", "MK_BLB"), "MD": ("MD_1", "MD_2")}


def sizes(base=None, **change):
    """A full size table: base (default DRAFT) with changes; a pair name (MI, MLP, ...) sets both."""
    table = dict(base or DRAFT)
    for name, value in change.items():
        for inst in PAIRS.get(name, (name,)):
            table[inst] = tuple(value)
    return table


def cell(table, mm_off=(), extra="", drop=(), conn=None):
    """pk_sense_amp as a subcircuit. mm_off: instances whose mismatch is turned off (mm_ok=0).
    drop: instances left out (the study replaces them with ideal sources in extra).
    conn: changed or added instances, {name: (type, d, g, s, b)}, for topology candidates."""
    lines = [f".subckt pk_sense_amp {PINS}"]
    for name, (kind, d, g, s, b) in (DEVICES | (conn or {})).items():
        if name in drop:
            continue
        w, l, ng = table[name]
        off = " mm_ok=0" if name in mm_off else ""
        lines.append(f"X{name} {d} {g} {s} {b} sg13_lv_{'nmos' if kind == 'n' else 'pmos'} "
                     f"w={w:g}u l={l:g}u ng={ng}{off}")
    lines.append(extra)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def models(c, seed=None):
    """Model sections, seed and temperature of one corner's table (process, res, cap, temp)."""
    tail = "_mismatch" if seed else ""
    return (f".lib cornerMOSlv.lib mos_{c['process']}{tail}\n"
            f".lib cornerRES.lib res_{c.get('res', 'typ')}{tail}\n"
            f".lib cornerCAP.lib cap_{c.get('cap', 'typ')}{tail}\n"
            f".option seed={seed or 1} reltol=1e-4\n.temp {c['temp']}\n")


def header(corner, seed=None):
    return models(CORNERS[corner], seed) + f".param vdd={CORNERS[corner]['vdd']}\n"


def bench_body(bench=BENCH):
    """The bench less its title and .end, as signoff reads it."""
    lines = Path(bench).read_text().split("\n")[1:]
    return "\n".join(l for l in lines if l.strip().lower() != ".end")


def folder(tag="run", runs=None):
    runs = Path(runs or RUNS)
    runs.mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix=tag + "_", dir=runs))
    shutil.copy(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", d / ".spiceinit")
    with open(d / ".spiceinit", "a") as f:
        f.write("set num_threads=1\n")
    load = ROOT / "benches" / "bitline_load.spice"
    if not load.is_file():
        raise FileNotFoundError(f"{load} is missing: run `make load` (python -m picketcells.load)")
    (d / "bitline_load.spice").write_text(load.read_text())
    return d


def parse(text):
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text, re.M):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return out


def run_deck(text, where=None, keep=False):
    d = Path(where) if where else folder()
    (d / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, cwd=d, env=env)
    (d / "run.log").write_text(r.stdout + r.stderr)
    out = parse(r.stdout)
    out["_dir"] = str(d)
    if not keep and where is None:
        shutil.rmtree(d, ignore_errors=True)
    return out


def read(table, corner="tt", dir=1, seed=None, params=None, mm_off=(), bench=BENCH, keep=False, where=None,
         extra="", drop=(), conn=None, netlist=None):
    """One run of the read bench (or another bench). netlist: a subcircuit file used in place of table."""
    # signoff appends vdd and the parameters after the deck, so they win over its defaults.
    over = "".join(f".param {k}={v}\n" for k, v in {"vdd": CORNERS[corner]["vdd"], "dir": dir, **(params or {})}.items())
    dut = Path(netlist).read_text() if netlist else cell(table, mm_off, extra, drop, conn)
    text = (f"* read study {corner} dir={dir} seed={seed}\n" + header(corner, seed) + dut
            + bench_body(bench) + "\n" + over + ".end\n")
    return run_deck(text, where, keep)
