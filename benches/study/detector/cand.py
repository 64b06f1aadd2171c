"""Candidate check: thresholds, kick with the amplifier, Monte Carlo"""
import json
import os
import statistics
import sys
from multiprocessing import Pool

import fd
import kick
import split
import try1

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
CAND = dict(try1.BASE) | {"MIS": (1.0, 0.5, 1), "MIR": (1.0, 0.5, 1), "MKS": (0.4, 0.5, 1), "MKR": (0.4, 0.5, 1),
                          "MKE": (0.4, 0.5, 1), "MKF": (0.4, 0.5, 1)}
CONN = try1.CONN | split.SPLIT
# tail node precharged, so that t and u are reset within the SE-low time
MPT = {f"MPT{s}": ("p", f"t{s}", "SE", "VDD", "VDD") for s in ("_bl", "_blb")}
# a and b equalised while SE is low, so that the last decision leaves no imbalance
MEQ = {f"MEQ{s}": ("p", f"a{s}", "SE", f"b{s}", "VDD") for s in ("_bl", "_blb")}
if os.environ.get("MPT", "1") == "1":
    CONN = CONN | MPT | MEQ
    CAND["MPT"] = (0.5, 0.13, 1)
    CAND["MEQ"] = (0.5, 0.13, 1)
CAND |= {"MLNA": (2.0, 0.3, 2), "MLNB": (2.0, 0.3, 2), "MLPA": (2.0, 0.15, 2), "MLPB": (2.0, 0.15, 2)}


def th(a):
    table, corner, seed, side, first = a
    return fd.run(fd.cell(table, CONN), try1.HERE / "th.sp", corner, seed, {"side": side, "first": first}).get("th_mv")


def kk(a):
    table, corner, d, ladder = a
    r = fd.run(kick.AMP + fd.cell(table, CONN), kick.BENCH, corner, None, {"dir": d, "ladder": ladder})
    return r.get("kick_bl_mv"), r.get("kick_blb_mv"), r.get("valid"), r.get("isvalid_peak_pct")


if __name__ == "__main__":
    table = CAND | {k: tuple(v) for k, v in json.loads(sys.argv[1] if len(sys.argv) > 1 else "{}").items()}
    n = int(sys.argv[2]) if len(sys.argv) > 2 else 0
    with Pool(5) as p:
        print("th_bl ", " ".join(f"{c} {t}" for c, t in zip(CORNERS, p.map(th, [(table, c, None, 1, 0) for c in CORNERS]))), flush=True)
        res = p.map(kk, [(table, c, d, 0) for c in CORNERS for d in (1, -1)])
        print("kick  ", " ".join(f"{c} {max(max(a[0], a[1]), max(b[0], b[1])):.1f}" for c, a, b in zip(CORNERS, res[::2], res[1::2])), flush=True)
        print("valid ", " ".join(f"{c} {a[2]:.0f}{b[2]:.0f}" for c, a, b in zip(CORNERS, res[::2], res[1::2])), flush=True)
        if n:
            v = [x for x in p.map(th, [(table, "tt", s, 1, 0) for s in range(1, n + 1)]) if x is not None]
            print("mc n", len(v), "of", n, "mean %.2f sigma %.2f min %.1f max %.1f" % (statistics.mean(v), statistics.stdev(v), min(v), max(v)), flush=True)
