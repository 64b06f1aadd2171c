"""Lumped wiring with every latch pair made equal"""
import json
import sys
from multiprocessing import Pool

import fd
import resize
import study
import wired

PAIRS = [("p", "q"), ("a", "b"), ("f", "h")]


def symmetric(caps):
    out = dict(caps)
    for side in ("bl", "blb"):
        for x, y in PAIRS:
            m = max(caps.get(f"{x}_{side}", 0), caps.get(f"{y}_{side}", 0))
            out[f"{x}_{side}"] = out[f"{y}_{side}"] = m
    return out


CAPS = symmetric(wired.CAPS)


def th(a):
    sizes, corner, side = a
    return fd.run(wired.with_wiring(resize.resized(sizes), CAPS), study.HERE / "th.sp", corner, None, {"side": side}).get("th_mv")


if __name__ == "__main__":
    sizes = {k: tuple(v) for k, v in json.loads(sys.argv[1]).items()}
    corners = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
    with Pool(4) as p:
        t = p.map(th, [(sizes, c, 1) for c in corners])
    print(sys.argv[1], " ".join(f"{c} {x}" for c, x in zip(corners, t)))
