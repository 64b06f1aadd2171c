"""Offset-storage study runs"""
import argparse
import json
import os
import shutil
import subprocess
import sys
import time
import tomllib
from multiprocessing import Pool
from pathlib import Path

import forms

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import sa  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = forms.ROOT
RESULTS = HERE / "results"
RUNS = Path(os.environ.get("FD_RUNS", ROOT / "build" / "study" / "storage"))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
AMP = ROOT / "netlist" / "pk_sense_amp.spice"
LOAD = ROOT / "benches" / "bitline_load.spice"
WORKERS = int(os.environ.get("FD_WORKERS", "3"))
LOCKED = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
SEEDS = range(1, 41)
MC_CORNERS = ("ss_cold", "ff_hot")
EMPTY_DETECTOR = f".subckt pk_fault_detector {forms.PINS}\n.ends pk_fault_detector\n"


class RunError(RuntimeError):
    pass


def corners():
    """Locked corners and the crossings, by name."""
    out = {}
    for path in (ROOT / "signoff" / "readpath.limits.toml", ROOT / "signoff" / "crossings.toml"):
        if not path.is_file():
            raise RunError(f"{path} is missing")
        for c in tomllib.loads(path.read_text()).get("corner", []):
            out[c["name"]] = c
    return out


CORNERS = corners()
CROSSINGS = [c for c in CORNERS if c not in LOCKED]


def header(corner, seed=None):
    return sa.models(CORNERS[corner], seed)


def folder(tag):
    if not LOAD.is_file():
        raise RunError(f"{LOAD} is missing: run `make load`")
    return sa.folder(tag, RUNS)


def deck(bench, dut, corner, seed=None, params=None):
    if not AMP.is_file():
        raise RunError(f"{AMP} is missing: run `make netlist`")
    over = {"vdd": CORNERS[corner]["vdd"], **(params or {})}
    body = Path(bench).read_text().split("\n")[1:]
    body = "\n".join(l for l in body if l.strip().lower() != ".end")
    return (f"* storage study {Path(bench).stem} {corner} seed={seed}\n" + header(corner, seed)
            + AMP.read_text() + dut + body + "\n"
            + "".join(f".param {k}={v}\n" for k, v in over.items()) + ".end\n")


def run(bench, dut, corner, seed=None, params=None, keep=False):
    """One ngspice run; its figures, log and wall time. A failed run raises."""
    d = folder(Path(bench).stem)
    (d / "deck.sp").write_text(deck(bench, dut, corner, seed, params))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    start = time.perf_counter()
    r = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, cwd=d, env=env)
    wall = time.perf_counter() - start
    log = r.stdout + r.stderr
    (d / "run.log").write_text(log)
    if r.returncode != 0 or "simulation interrupted" in log or "doAnalyses: TRAN:  Timestep too small" in log:
        raise RunError(f"ngspice failed in {d} (exit {r.returncode}):\n{log[-1500:]}")
    out = sa.parse(r.stdout)
    out["_log"] = r.stdout
    out["_wall_s"] = wall
    if not keep:
        shutil.rmtree(d, ignore_errors=True)
    return out


# ---------------------------------------------------------------- items

def window(job):
    form, corner, seed, first = job
    r = run(HERE / "window.sp", forms.netlist(form), corner, seed, {"first": first})
    out = {}
    for side in ("bl", "blb"):
        key = f"th_{side}_mv"
        if key in r:
            out[side] = r[key]
        elif f"window: {side} " in r["_log"]:
            out[side] = None
        else:
            raise RunError(f"window.sp printed neither {key} nor a reason: {form} {corner} seed {seed}")
    return dict(form=form, corner=corner, seed=seed, first=first, **out)


READ_KEYS = ("kick_bl_mv", "kick_blb_mv", "valid", "isvalid_rd_pct", "isvalid_peak_pct",
             "f_bl_pct", "h_bl_pct", "f_blb_pct", "h_blb_pct", "dout_bit")


def reads(job):
    form, corner, dir1, dir2 = job
    r = run(HERE / "reads.sp", forms.netlist(form), corner, None, {"dir1": dir1, "dir2": dir2})
    missing = [k for k in READ_KEYS if k not in r]
    if missing:
        raise RunError(f"reads.sp printed no {', '.join(missing)}: {form} {corner} dir1 {dir1} dir2 {dir2}")
    return dict(form=form, corner=corner, dir1=dir1, dir2=dir2, **{k: r[k] for k in READ_KEYS})


def amp_alone(job):
    corner, dir2 = job
    r = run(HERE / "reads.sp", EMPTY_DETECTOR, corner, None, {"dir2": dir2})
    if "kick_bl_mv" not in r or "kick_blb_mv" not in r:
        raise RunError(f"reads.sp printed no kick for the amplifier alone: {corner} dir {dir2}")
    return dict(corner=corner, dir2=dir2, kick_bl_mv=r["kick_bl_mv"], kick_blb_mv=r["kick_blb_mv"])


def idle(job):
    form, corner = job
    r = run(HERE / "idle_storage.sp", forms.netlist(form), corner)
    for k in ("i_vdd_ua", "i_vpre_ua"):
        if k not in r:
            raise RunError(f"idle_storage.sp printed no {k}: {form} {corner}")
    return dict(form=form, corner=corner, i_vdd_ua=r["i_vdd_ua"], i_vpre_ua=r["i_vpre_ua"],
                **{k: r[k] for k in ("i_bias_ua", "v_bias") if k in r})


TIMING = """
.control
tran 2p 3n
let half = v(vdd)[0] / 2
meas tran t_se50 when v(se)=$&half rise=1
meas tran t_con when v(xfd.{gate})=$&half fall=1
meas tran t_fire when v(xfd.dl3)=$&half rise=1
let connect_ps = 1e12 * (t_con - t_se50)
let fire_ps = 1e12 * (t_fire - t_se50)
print connect_ps
print fire_ps
.endc
"""


def timing(job):
    """When the bitline switch closes and when the latch fires, after SE's 50 % point."""
    form, corner = job
    gate = "bg" if form.startswith("autozero") else "blon_b"
    bench = Path(RUNS) / f"timing_{form}_{corner}.sp"
    RUNS.mkdir(parents=True, exist_ok=True)
    text = (HERE / "reads.sp").read_text()
    text = text[:text.index(".control")] + TIMING.format(gate=gate) + ".end\n"
    bench.write_text(text)
    r = run(bench, forms.netlist(form), corner, None, {"dir2": 1})
    if "connect_ps" not in r or "fire_ps" not in r:
        raise RunError(f"timing printed no connect_ps or fire_ps: {form} {corner}")
    return dict(corner=corner, connect_ps=r["connect_ps"], fire_ps=r["fire_ps"])


def cost(form, repeats=3):
    """Least wall time of one read, detector and amplifier, against the amplifier alone."""
    both = min(run(HERE / "reads.sp", forms.netlist(form), "tt", None, {"dir2": 1})["_wall_s"] for _ in range(repeats))
    alone = min(run(HERE / "reads.sp", EMPTY_DETECTOR, "tt", None, {"dir2": 1})["_wall_s"] for _ in range(repeats))
    return dict(both_s=both, alone_s=alone, ratio=both / alone)


# ---------------------------------------------------------------- driver

def save(form, item, data):
    RESULTS.mkdir(exist_ok=True)
    path = RESULTS / f"storage_{form}.json"
    table = json.loads(path.read_text()) if path.is_file() else {}
    table[item] = data
    path.write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")
    print(f"storage: wrote {item} of {form} to {path.relative_to(ROOT)}", flush=True)


def pool_map(fn, jobs, label):
    out = []
    with Pool(WORKERS) as p:
        for i, o in enumerate(p.imap(fn, jobs), 1):
            out.append(o)
            if i % 10 == 0 or i == len(jobs):
                print(f"storage: {label} {i}/{len(jobs)}", flush=True)
    return out


ITEMS = ("window", "settle", "reads", "idle", "cost", "timing")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="storage.py")
    ap.add_argument("form", choices=["step4", *forms.FORMS])
    ap.add_argument("items", nargs="*", help="default: every item but cost, which wants an idle core")
    ap.add_argument("--samples", type=int, default=len(SEEDS))
    a = ap.parse_args(argv)
    if not a.items:
        a.items = [i for i in ITEMS if i != "cost" and not (i == "timing" and a.form == "step4")]
    for item in a.items:
        if item not in ITEMS:
            raise SystemExit(f"storage.py: unknown item {item!r}; items are {', '.join(ITEMS)}")
    f = a.form
    if "window" in a.items:
        jobs = [(f, c, None, 0) for c in LOCKED + CROSSINGS]
        jobs += [(f, c, s, 0) for c in MC_CORNERS for s in range(1, a.samples + 1)]
        save(f, "window", pool_map(window, jobs, f"window of {f}"))
    if "settle" in a.items:
        jobs = [(f, c, None, first) for c in MC_CORNERS for first in (0, 1, -1)]
        save(f, "settle", pool_map(window, jobs, f"settling of {f}"))
    if "reads" in a.items:
        jobs = [(f, c, 9, d) for c in LOCKED for d in (1, -1, 0, 2)]
        jobs += [(f, c, d1, d2) for c in MC_CORNERS for d1 in (1, -1) for d2 in (0, 2, d1)]
        save(f, "reads", pool_map(reads, jobs, f"reads of {f}"))
        save(f, "amp_alone", pool_map(amp_alone, [("ff_cold", d) for d in (1, -1)], "amplifier alone"))
    if "idle" in a.items:
        save(f, "idle", pool_map(idle, [(f, c) for c in LOCKED + CROSSINGS], f"idle of {f}"))
    if "cost" in a.items:
        save(f, "cost", cost(f))
    if "timing" in a.items:
        if f == "step4":
            raise SystemExit("storage.py: the step-4 comparator has no bitline switch to time")
        save(f, "timing", pool_map(timing, [(f, c) for c in LOCKED], f"timing of {f}"))


if __name__ == "__main__":
    sys.exit(main())
