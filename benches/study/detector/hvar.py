"""Header comparator: corners, kick and a short Monte Carlo"""
import json
import statistics
import sys
from multiprocessing import Pool

import fd
import kick
import try1

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
STUB = ".subckt pk_sense_amp BL BLB SE VDD VSS DOUT DOUTB X_BL X_BLB X_DOUT X_DOUTB\nR1 DOUT VSS 1g\nR2 DOUTB VSS 1g\n.ends\n"
HEADER = {
    "MH": (2.0, 0.13, 2), "MLPA": (2.0, 0.3, 2), "MLPB": (2.0, 0.3, 2), "MLNA": (2.0, 0.6, 2), "MLNB": (2.0, 0.6, 2),
    "MIS": (2.0, 0.5, 2), "MIR": (2.0, 0.5, 2), "MRA": (0.5, 0.13, 1), "MRB": (0.5, 0.13, 1),
    "MSR": (4.0, 0.13, 4), "MHR": (8.0, 3.6, 4), "MC": (4.0, 0.4, 4),
    "MB1PF": (1.0, 0.13, 1), "MB1NF": (0.3, 0.13, 1), "MB2PF": (0.6, 0.13, 1), "MB2NF": (0.3, 0.13, 1),
    "MB1PH": (1.0, 0.13, 1), "MB1NH": (0.3, 0.13, 1), "MB2PH": (0.6, 0.13, 1), "MB2NH": (0.3, 0.13, 1),
    "MSBP": (3.0, 0.13, 3), "MSBN": (2.0, 0.13, 2),
    "MXN1": (0.6, 0.13, 1), "MXN2": (0.6, 0.13, 1), "MXN3": (0.6, 0.13, 1), "MXN4": (0.6, 0.13, 1),
    "MXP1": (0.6, 0.13, 1), "MXP2": (0.6, 0.13, 1), "MXP3": (0.6, 0.13, 1), "MXP4": (0.6, 0.13, 1),
    "MVP": (0.6, 0.13, 1), "MVN": (0.3, 0.13, 1),
}


def th(a):
    table, corner, seed, side, first = a
    return fd.run(fd.cell(table, topology="header"), try1.HERE / "th.sp", corner, seed, {"side": side, "first": first}).get("th_mv")


def kk(a):
    table, corner, amp, d = a
    r = fd.run((kick.AMP if amp else STUB) + fd.cell(table, topology="header"), kick.BENCH, corner, None, {"dir": d})
    return (round(1e3 * (r["bl_max"] - r["bl_pre"]), 1), round(1e3 * (r["bl_min"] - r["bl_pre"]), 1),
            round(r.get("isvalid_rd_pct", -1), 1), round(r.get("isvalid_peak_pct", -1), 1))


if __name__ == "__main__":
    table = dict(HEADER) | {k: tuple(v) for k, v in json.loads(sys.argv[1]).items()}
    n = int(sys.argv[2]) if len(sys.argv) > 2 else 0
    with Pool(4) as p:
        print("th", " ".join(f"{c} {t}" for c, t in zip(CORNERS, p.map(th, [(table, c, None, 1, 0) for c in CORNERS]))), flush=True)
        print("kick", " ".join(f"{c} {t}" for c, t in zip(["tt", "ff_cold", "ff_hot", "ss_cold"], p.map(kk, [(table, c, False, 2) for c in ["tt", "ff_cold", "ff_hot", "ss_cold"]]))), flush=True)
        if n:
            v = [x for x in p.map(th, [(table, "tt", s, 1, 0) for s in range(1, n + 1)]) if x is not None]
            print("mc n", len(v), "of", n, "mean %.2f sigma %.2f" % (statistics.mean(v), statistics.stdev(v)), flush=True)
