"""Schematic study harness for pk_fault_detector"""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import sa  # noqa: E402
import forms  # noqa: E402

ROOT = sa.ROOT
RUNS = Path(os.environ.get("FD_RUNS", ROOT / "build" / "study" / "detector"))
PINS = "BL BLB VPRE SE VDD VSS ISVALID X_BL X_BLB X_DOUT X_DOUTB X_ISVALID"
NETLIST = ROOT / "netlist" / "pk_fault_detector.spice"
# Another study shares cores 2 to 7, so three ngspice runs at a time at most.
WORKERS = 3


def se_drivers(side, delayed=True):
    """SE buffers of one comparator: seb early, sed one inverter later."""
    s = side
    dev = {
        f"MSBP{s}": ("p", f"seb{s}", "SE", "VDD", "VDD"),
        f"MSBN{s}": ("n", f"seb{s}", "SE", "VSS", "VSS"),
    }
    if delayed:
        dev[f"MSDP{s}"] = ("p", f"sed{s}", f"seb{s}", "VDD", "VDD")
        dev[f"MSDN{s}"] = ("n", f"sed{s}", f"seb{s}", "VSS", "VSS")
    return dev


def comparator_tail(side, sig):
    """One comparator on a tail switch: (type, d, g, s, b) by name; side is _bl or _blb."""
    s = side
    return {
        f"MT{s}": ("n", f"t{s}", f"sed{s}", "VSS", "VSS"),
        f"MIS{s}": ("n", f"p{s}", sig, f"t{s}", "VSS"),
        f"MIR{s}": ("n", f"q{s}", f"vr{s}", f"t{s}", "VSS"),
        f"MLNA{s}": ("n", f"a{s}", f"b{s}", f"p{s}", "VSS"),
        f"MLNB{s}": ("n", f"b{s}", f"a{s}", f"q{s}", "VSS"),
        f"MLPA{s}": ("p", f"a{s}", f"b{s}", "VDD", "VDD"),
        f"MLPB{s}": ("p", f"b{s}", f"a{s}", "VDD", "VDD"),
        f"MPA{s}": ("p", f"a{s}", "SE", "VDD", "VDD"),
        f"MPB{s}": ("p", f"b{s}", "SE", "VDD", "VDD"),
        f"MPP{s}": ("p", f"p{s}", "SE", "VDD", "VDD"),
        f"MPQ{s}": ("p", f"q{s}", "SE", "VDD", "VDD"),
        f"MSR{s}": ("p", f"vr{s}", "SE", "VPRE", "VDD"),
        f"MHR{s}": ("n", "VSS", f"vr{s}", "VSS", "VSS"),
        f"MC{s}": ("p", f"seb{s}", f"vr{s}", f"seb{s}", f"seb{s}"),
        # kick cancellers on both inputs, driven by the tail's gate
        f"MKS{s}": ("n", f"sed{s}", sig, f"sed{s}", "VSS"),
        f"MKR{s}": ("n", f"sed{s}", f"vr{s}", f"sed{s}", "VSS"),
        f"MOPF{s}": ("p", f"f{s}", f"b{s}", "VDD", "VDD"),
        f"MONF{s}": ("n", f"f{s}", f"b{s}", "VSS", "VSS"),
        f"MOPH{s}": ("p", f"h{s}", f"a{s}", "VDD", "VDD"),
        f"MONH{s}": ("n", f"h{s}", f"a{s}", "VSS", "VSS"),
    }


def comparator_drain(side, sig):
    """One comparator switched at the inputs' drains: (type, d, g, s, b) by name."""
    s = side
    dev = {
        # inputs with sources on VSS; SE reaches them through drain switches
        f"MIS{s}": ("n", f"p2{s}", sig, "VSS", "VSS"),
        f"MIR{s}": ("n", f"q2{s}", f"vr{s}", "VSS", "VSS"),
        f"MWA{s}": ("n", f"p{s}", f"sed{s}", f"p2{s}", "VSS"),
        f"MWB{s}": ("n", f"q{s}", f"sed{s}", f"q2{s}", "VSS"),
        f"MLNA{s}": ("n", f"a{s}", f"b{s}", f"p{s}", "VSS"),
        f"MLNB{s}": ("n", f"b{s}", f"a{s}", f"q{s}", "VSS"),
        f"MLPA{s}": ("p", f"a{s}", f"b{s}", "VDD", "VDD"),
        f"MLPB{s}": ("p", f"b{s}", f"a{s}", "VDD", "VDD"),
        f"MPA{s}": ("p", f"a{s}", "SE", "VDD", "VDD"),
        f"MPB{s}": ("p", f"b{s}", "SE", "VDD", "VDD"),
        f"MPP{s}": ("p", f"p{s}", "SE", "VDD", "VDD"),
        f"MPQ{s}": ("p", f"q{s}", "SE", "VDD", "VDD"),
        # reference sampled from VPRE while SE is low, held on a bitline-sized capacitor
        f"MSR{s}": ("p", f"vr{s}", "SE", "VPRE", "VDD"),
        f"MHR{s}": ("n", "VSS", f"vr{s}", "VSS", "VSS"),
        # step capacitor from SEB onto the reference, accumulation mode in its own well
        f"MC{s}": ("p", f"seb{s}", f"vr{s}", f"seb{s}", f"seb{s}"),
        # F from the reference side's node, H from the bitline side's
        f"MOPF{s}": ("p", f"f{s}", f"b{s}", "VDD", "VDD"),
        f"MONF{s}": ("n", f"f{s}", f"b{s}", "VSS", "VSS"),
        f"MOPH{s}": ("p", f"h{s}", f"a{s}", "VDD", "VDD"),
        f"MONH{s}": ("n", f"h{s}", f"a{s}", "VSS", "VSS"),
    }
    return dev


def comparator_header(side, sig):
    """Inputs with sources on VSS, latch fired from VDD by a header; nodes reset low while SE is low."""
    s = side
    return {
        f"MH{s}": ("p", f"s{s}", f"seb{s}", "VDD", "VDD"),
        f"MLPA{s}": ("p", f"a{s}", f"b{s}", f"s{s}", "VDD"),
        f"MLPB{s}": ("p", f"b{s}", f"a{s}", f"s{s}", "VDD"),
        f"MLNA{s}": ("n", f"a{s}", f"b{s}", f"p{s}", "VSS"),
        f"MLNB{s}": ("n", f"b{s}", f"a{s}", f"q{s}", "VSS"),
        f"MIS{s}": ("n", f"p{s}", sig, "VSS", "VSS"),
        f"MIR{s}": ("n", f"q{s}", f"vr{s}", "VSS", "VSS"),
        f"MRA{s}": ("n", f"a{s}", f"seb{s}", "VSS", "VSS"),
        f"MRB{s}": ("n", f"b{s}", f"seb{s}", "VSS", "VSS"),
        f"MSR{s}": ("p", f"vr{s}", "SE", "VPRE", "VDD"),
        f"MHR{s}": ("n", "VSS", f"vr{s}", "VSS", "VSS"),
        f"MC{s}": ("p", f"vr{s}", f"seb{s}", f"vr{s}", "VDD"),
        # F = a and H = b through skewed buffers that rise only on a resolved node
        f"MB1PF{s}": ("p", f"fn{s}", f"a{s}", "VDD", "VDD"),
        f"MB1NF{s}": ("n", f"fn{s}", f"a{s}", "VSS", "VSS"),
        f"MB2PF{s}": ("p", f"f{s}", f"fn{s}", "VDD", "VDD"),
        f"MB2NF{s}": ("n", f"f{s}", f"fn{s}", "VSS", "VSS"),
        f"MB1PH{s}": ("p", f"hn{s}", f"b{s}", "VDD", "VDD"),
        f"MB1NH{s}": ("n", f"hn{s}", f"b{s}", "VSS", "VSS"),
        f"MB2PH{s}": ("p", f"h{s}", f"hn{s}", "VDD", "VDD"),
        f"MB2NH{s}": ("n", f"h{s}", f"hn{s}", "VSS", "VSS"),
    }


def netlist_devices(path=NETLIST):
    """Instances of the drawn netlist: {name: ((type, d, g, s, b), (w, l, ng))}."""
    out = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("X"):
            continue
        f = line.split()
        kind = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}[f[5]]
        size = dict(x.split("=") for x in f[6:])
        out[f[0][1:]] = ((kind, *f[1:5]), (float(size["w"].rstrip("u")), float(size["l"].rstrip("u")), int(size["ng"])))
    return out


def comparator_drawn(side, sig):
    """One comparator exactly as the drawn netlist connects it, with its own SE drivers."""
    return {n: c for n, (c, _) in netlist_devices().items() if n.endswith(side.upper())}


def drawn_sizes():
    """Sizes of the drawn netlist by name, suffix and all."""
    return {n: size for n, (_, size) in netlist_devices().items()}


TOPOLOGY = {"tail": comparator_tail, "drain": comparator_drain, "header": comparator_header,
            "drawn": comparator_drawn}


def detector_devices(conn=None, topology="tail"):
    dev = {}
    for side, sig in (("_bl", "BL"), ("_blb", "BLB")):
        dev |= TOPOLOGY[topology](side, sig)
        if topology != "drawn":
            dev |= se_drivers(side, delayed=topology != "header")
    dev |= forms.valid_gate()
    dev |= (conn or {})
    return dev


def pair_names(dev):
    return {n[:-3] if n.endswith("_bl") else n[:-4] if n.endswith("_blb") else n for n in dev}


def size_of(table, name):
    for key in (name, re.sub(r"_blb?$", "", name)):
        if key in table:
            return table[key]
    raise KeyError(name)


def cell(table, conn=None, drop=(), mm_off=(), extra="", topology="tail"):
    dev = detector_devices(conn, topology)
    lines = [f".subckt pk_fault_detector {PINS}"]
    for name, (kind, d, g, s, b) in dev.items():
        if name in drop:
            continue
        w, l, ng = size_of(table, name)
        off = " mm_ok=0" if any(name.startswith(m) for m in mm_off) else ""
        lines.append(f"X{name} {d} {g} {s} {b} sg13_lv_{'nmos' if kind == 'n' else 'pmos'} "
                     f"w={w:g}u l={l:g}u ng={ng}{off}")
    lines.append(extra)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run(dut, bench, corner="tt", seed=None, params=None, keep=False):
    over = "".join(f".param {k}={v}\n" for k, v in {"vdd": sa.CORNERS[corner]["vdd"], **(params or {})}.items())
    text = (f"* detector study {corner} seed={seed}\n" + sa.header(corner, seed) + dut
            + sa.bench_body(bench) + "\n" + over + ".end\n")
    d = sa.folder("fd", RUNS)
    (d / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=sa.PDK_ROOT)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, cwd=d, env=env)
    (d / "run.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice failed in {d} (exit {r.returncode}):\n{(r.stdout + r.stderr)[-2000:]}")
    out = sa.parse(r.stdout)
    out["_dir"] = str(d)
    out["_log"] = r.stdout
    if not keep:
        shutil.rmtree(d, ignore_errors=True)
    return out
