"""Drain-switched comparator: corners, kick and a short Monte Carlo"""
import json
import statistics
import sys
from multiprocessing import Pool

import fd
import kick
import try1

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
STUB = ".subckt pk_sense_amp BL BLB SE VDD VSS DOUT DOUTB X_BL X_BLB X_DOUT X_DOUTB\nR1 DOUT VSS 1g\nR2 DOUTB VSS 1g\n.ends\n"
CONN = {f"MC{s}": ("p", f"vr{s}", f"seb{s}", f"vr{s}", "VDD") for s in ("_bl", "_blb")}


def th(a):
    table, corner, seed = a
    return fd.run(fd.cell(table, CONN, topology="drain"), try1.HERE / "th.sp", corner, seed, {"side": 1}).get("th_mv")


def kk(a):
    table, corner = a
    r = fd.run(STUB + fd.cell(table, CONN, topology="drain"), kick.BENCH, corner, None, {"dir": 2})
    return round(1e3 * (r["bl_max"] - r["bl_pre"]), 1), round(1e3 * (r["bl_min"] - r["bl_pre"]), 1)


if __name__ == "__main__":
    table = dict(try1.DRAIN) | {k: tuple(v) for k, v in json.loads(sys.argv[1]).items()}
    n = int(sys.argv[2]) if len(sys.argv) > 2 else 0
    with Pool(4) as p:
        print("th", " ".join(f"{c} {t}" for c, t in zip(CORNERS, p.map(th, [(table, c, None) for c in CORNERS]))), flush=True)
        print("kick", " ".join(f"{c} {t}" for c, t in zip(["tt", "ff_cold", "ff_hot"], p.map(kk, [(table, c) for c in ["tt", "ff_cold", "ff_hot"]]))), flush=True)
        if n:
            v = [x for x in p.map(th, [(table, "tt", s) for s in range(1, n + 1)]) if x is not None]
            print("mc n", len(v), "mean %.2f sigma %.2f" % (statistics.mean(v), statistics.stdev(v)), flush=True)
