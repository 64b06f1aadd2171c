"""First look at the sampled comparator over the corners"""
import sys
from multiprocessing import Pool
from pathlib import Path
import fd

HERE = Path(__file__).resolve().parent
DRAIN = {
    "MIS": (2.0, 0.5, 2), "MIR": (2.0, 0.5, 2), "MWA": (3.0, 0.13, 3), "MWB": (3.0, 0.13, 3),
    "MLNA": (1.5, 0.2, 1), "MLNB": (1.5, 0.2, 1), "MLPA": (1.0, 0.13, 1), "MLPB": (1.0, 0.13, 1),
    "MPA": (0.5, 0.13, 1), "MPB": (0.5, 0.13, 1), "MPP": (0.5, 0.13, 1), "MPQ": (0.5, 0.13, 1),
    "MSR": (4.0, 0.13, 4), "MHR": (8.0, 3.6, 4), "MC": (6.0, 0.4, 6),
    "MOPF": (0.3, 0.13, 1), "MONF": (0.6, 0.13, 1), "MOPH": (0.3, 0.13, 1), "MONH": (0.6, 0.13, 1),
    "MSBP": (3.0, 0.13, 3), "MSBN": (2.0, 0.13, 2), "MSDP": (1.2, 0.13, 1), "MSDN": (0.6, 0.13, 1),
    "MXN1": (0.6, 0.13, 1), "MXN2": (0.6, 0.13, 1), "MXN3": (0.6, 0.13, 1), "MXN4": (0.6, 0.13, 1),
    "MXP1": (0.6, 0.13, 1), "MXP2": (0.6, 0.13, 1), "MXP3": (0.6, 0.13, 1), "MXP4": (0.6, 0.13, 1),
    "MVP": (0.6, 0.13, 1), "MVN": (0.3, 0.13, 1),
}
BASE = {
    "MT": (2.0, 0.13, 2), "MIS": (2.0, 0.5, 2), "MIR": (2.0, 0.5, 2),
    "MLNA": (2.0, 0.6, 2), "MLNB": (2.0, 0.6, 2), "MLPA": (2.0, 0.3, 2), "MLPB": (2.0, 0.3, 2),
    "MPA": (0.5, 0.13, 1), "MPB": (0.5, 0.13, 1), "MPP": (0.5, 0.13, 1), "MPQ": (0.5, 0.13, 1),
    "MSR": (4.0, 0.13, 4), "MHR": (8.0, 3.6, 4), "MC": (4.0, 0.4, 4), "MKS": (1.0, 0.4, 1), "MKR": (1.0, 0.4, 1),
    "MOPF": (0.3, 0.13, 1), "MONF": (0.6, 0.13, 1), "MOPH": (0.3, 0.13, 1), "MONH": (0.6, 0.13, 1),
    "MSBP": (3.0, 0.13, 3), "MSBN": (2.0, 0.13, 2), "MSDP": (1.2, 0.13, 1), "MSDN": (0.6, 0.13, 1),
    "MXN1": (0.6, 0.13, 1), "MXN2": (0.6, 0.13, 1), "MXN3": (0.6, 0.13, 1), "MXN4": (0.6, 0.13, 1),
    "MXP1": (0.6, 0.13, 1), "MXP2": (0.6, 0.13, 1), "MXP3": (0.6, 0.13, 1), "MXP4": (0.6, 0.13, 1),
    "MVP": (0.6, 0.13, 1), "MVN": (0.3, 0.13, 1),
}
DROP = ()
# step capacitor: a PMOS in the VDD well, inverted when SEB falls
CONN = {f"MC{s}": ("p", f"vr{s}", f"seb{s}", f"vr{s}", "VDD") for s in ("_bl", "_blb")}


def job(args):
    table, corner, side, seed, first, conn = args
    r = fd.run(fd.cell(table, CONN | (conn or {}), DROP), HERE / "th.sp", corner, seed, {"side": side, "first": first})
    return r.get("th_mv")


if __name__ == "__main__":
    corners = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
    with Pool(4) as p:
        th = p.map(job, [(BASE, c, 1, None, 0, None) for c in corners])
    for c, t in zip(corners, th):
        print(c, t)
