"""Thresholds with target wiring of a compact, mirrored layout"""
import json
import sys
from multiprocessing import Pool

import fd
import resize
import study
import wired

# seb and sed keep the figures they had as shared nets, now on each comparator's own pair
TARGET_FF = {"a": 6, "b": 6, "p": 4, "q": 4, "t": 6, "u": 5, "vr": 10, "f": 8, "h": 8, "seb": 10, "sed": 12}
SHARED_FF = {"nval": 5}


def caps(scale=1.0):
    out = {f"{n}_{s}": v * 1e-15 * scale for n, v in TARGET_FF.items() for s in ("bl", "blb")}
    out |= {n: v * 1e-15 * scale for n, v in SHARED_FF.items()}
    return out


def th(a):
    sizes, corner, side, scale = a
    return fd.run(wired.with_wiring(resize.resized(sizes), caps(scale)), study.HERE / "th.sp", corner, None, {"side": side}).get("th_mv")


if __name__ == "__main__":
    sizes = {k: tuple(v) for k, v in json.loads(sys.argv[1]).items()}
    scale = float(sys.argv[2]) if len(sys.argv) > 2 else 1.0
    corners = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
    with Pool(4) as p:
        t = p.map(th, [(sizes, c, 1, scale) for c in corners])
    print(scale, sys.argv[1], " ".join(f"{c} {x}" for c, x in zip(corners, t)), flush=True)
