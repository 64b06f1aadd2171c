"""Threshold spread by device group, on the cell's netlist"""
import statistics
import sys
from multiprocessing import Pool

import fd
import study
import try1

GROUPS = {"inputs": ("MIS", "MIR"), "nlatch": ("MLN",), "platch": ("MLP",), "ref": ("MSR", "MHR", "MC_"),
          "cancel": ("MK", "MU"), "pre": ("MPA", "MPB", "MPP", "MPQ", "MPT", "MEQ"), "tail": ("MT_",),
          "out": ("MOP", "MON"), "shared": ("MS", "MX", "MV")}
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
    return fd.run(only(group), try1.HERE / "th.sp", "tt", seed, {"side": 1}).get("th_mv")


if __name__ == "__main__":
    with Pool(2) as p:
        for group in sys.argv[1:] or GROUPS:
            v = [x for x in p.map(job, [(group, s) for s in SEEDS]) if x is not None]
            print(group, len(v), "mean %.2f sigma %.2f" % (statistics.mean(v), statistics.stdev(v)), flush=True)
