"""Threshold spread by device group, on the cell's netlist"""
import json
import statistics
import sys
from multiprocessing import Pool

import fd
import study

# Each comparator has its own SE drivers, so they are a group apart from the AOI and ISVALID driver.
GROUPS = {"inputs": ("MIS", "MIR"), "nlatch": ("MLN",), "platch": ("MLP",), "ref": ("MSR", "MHR", "MC_"),
          "cancel": ("MK", "MU"), "pre": ("MPA", "MPB", "MPP", "MPQ", "MPT", "MEQ"), "tail": ("MT_",),
          "out": ("MOP", "MON"), "drivers": ("MSB", "MSD"), "logic": ("MX", "MV")}
SEEDS = range(1, 15)


def only(group):
    keep = GROUPS[group]
    out = []
    for line in study.NETLIST.read_text().splitlines():
        if line.startswith("X") and not line[1:].startswith(keep):
            line += " mm_ok=0"
        out.append(line)
    return "\n".join(out) + "\n"


def job(a):
    group, seed = a
    r = fd.run(only(group), study.HERE / "th.sp", "tt", seed, {"side": 1})
    if "th_mv" not in r and "th: " not in r["_log"]:
        raise RuntimeError(f"th.sp printed neither a threshold nor a reason: group {group} seed {seed}")
    return r.get("th_mv")


if __name__ == "__main__":
    out = {}
    with Pool(fd.WORKERS) as p:
        for group in sys.argv[1:] or GROUPS:
            th = p.map(job, [(group, s) for s in SEEDS])
            v = [x for x in th if x is not None]
            out[group] = dict(devices=GROUPS[group], th_mv=th, n=len(v), of=len(th),
                              mean=statistics.mean(v), sigma=statistics.stdev(v))
            print(group, len(v), "of", len(th), "mean %.2f sigma %.2f" % (out[group]["mean"], out[group]["sigma"]), flush=True)
    if not sys.argv[1:]:
        (study.HERE / "results").mkdir(exist_ok=True)
        (study.HERE / "results" / "groups.json").write_text(json.dumps(out, indent=1) + "\n")
