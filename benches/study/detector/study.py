"""Threshold table of one mechanism"""
import json
import re
import statistics
import sys
from multiprocessing import Pool
from pathlib import Path

import fd

HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
SEEDS = range(1, 41)

NETLIST = fd.NETLIST
# sizing alone: MIR narrower than MIS with its gate on VPRE; no sampler, step or vr cancellers
SIZED_DROP = ("MSR", "MHR", "MC", "MKR", "MKF")


def sized(text, w_um):
    out = []
    for line in text.splitlines():
        name = line.split()[0][1:] if line.startswith("X") else ""
        if name.rsplit("_", 1)[0] in SIZED_DROP:
            continue
        if name.startswith("MIR_"):
            f = line.split()
            f[2] = "VPRE"
            line = " ".join(f)
            line = re.sub(r" w=\S+", f" w={w_um}u", line)
        out.append(line)
    return "\n".join(out) + "\n"


MECHANISMS = {
    "step": lambda over: NETLIST.read_text(),
    "sized": lambda over: sized(NETLIST.read_text(), over.get("mir_w_um", 1.82)),
}


def dut(m, over):
    return MECHANISMS[m](over)


def threshold(a):
    m, over, corner, seed, side, first = a
    r = fd.run(dut(m, over), HERE / "th.sp", corner, seed, {"side": side, "first": first})
    # count a run as undecided only when the bench says so
    if "th_mv" not in r and "th: " not in r["_log"]:
        raise RuntimeError(f"th.sp printed neither a threshold nor a reason: {m} {corner} seed {seed} side {side}")
    return r.get("th_mv")


def idle(a):
    m, over, corner = a
    r = fd.run(dut(m, over), HERE / "idle.sp", corner)
    return r["i_vdd_na"], r["i_vpre_na"]


def stats(v):
    ok = [x for x in v if x is not None]
    return dict(n=len(ok), of=len(v), mean=statistics.mean(ok), sigma=statistics.stdev(ok), low=min(ok), high=max(ok))


if __name__ == "__main__":
    m = sys.argv[1]
    over = json.loads(sys.argv[2] if len(sys.argv) > 2 else "{}")
    quick = len(sys.argv) > 3 and sys.argv[3] == "quick"
    out = {"mechanism": m, "over": over}
    with Pool(fd.WORKERS) as p:
        for side, name in ((1, "bl"), (-1, "blb")):
            th = p.map(threshold, [(m, over, c, None, side, 0) for c in CORNERS])
            out[f"corners_{name}"] = dict(zip(CORNERS, th))
            print(m, name, "corners", out[f"corners_{name}"], flush=True)
            if quick:
                continue
            for corner in ("tt", "ss_cold", "ff_hot"):
                out[f"mc_{corner}_{name}"] = stats(p.map(threshold, [(m, over, corner, s, side, 0) for s in SEEDS]))
                print(m, name, "mc", corner, out[f"mc_{corner}_{name}"], flush=True)
            out[f"second_ss_cold_{name}"] = stats(p.map(threshold, [(m, over, "ss_cold", s, side, -1) for s in SEEDS]))
            print(m, name, "second read ss_cold", out[f"second_ss_cold_{name}"], flush=True)
        out["idle_na"] = dict(zip(CORNERS, p.map(idle, [(m, over, c) for c in CORNERS])))
        print(m, "idle nA", out["idle_na"], flush=True)
    if not quick:
        res = HERE / "results"
        res.mkdir(exist_ok=True)
        (res / f"{m}.json").write_text(json.dumps(out, indent=1) + "\n")
