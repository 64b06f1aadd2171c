"""Kick and threshold of the cell's netlist with some devices resized"""
import json
import re
import sys
from multiprocessing import Pool

import fd
import kick
import study


def resized(sizes):
    out = []
    for line in study.NETLIST.read_text().splitlines():
        if line.startswith("X"):
            base = line.split()[0][1:].rsplit("_", 1)[0] if re.search(r"_BLB?$", line.split()[0]) else line.split()[0][1:]
            if base in sizes:
                w, l, ng = sizes[base]
                line = re.sub(r" w=\S+ l=\S+ ng=\S+", f" w={w}u l={l}u ng={ng}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def kk(a):
    sizes, corner, d = a
    r = fd.run(kick.AMP + resized(sizes), kick.BENCH, corner, None, {"dir": d})
    return max(r["kick_bl_mv"], r["kick_blb_mv"]), r.get("valid")


def th(a):
    sizes, corner = a
    return fd.run(resized(sizes), study.HERE / "th.sp", corner, None, {"side": 1}).get("th_mv")


if __name__ == "__main__":
    sizes = {k: tuple(v) for k, v in json.loads(sys.argv[1]).items()}
    corners = ["ff_cold", "ff_hot", "tt", "ss_cold"]
    with Pool(3) as p:
        k = p.map(kk, [(sizes, c, d) for c in corners for d in (1, -1)])
        t = p.map(th, [(sizes, c) for c in corners])
    print(sys.argv[1])
    print("kick", " ".join(f"{c} {max(k[2*i][0], k[2*i+1][0]):.1f} v{k[2*i][1]:.0f}{k[2*i+1][1]:.0f}" for i, c in enumerate(corners)))
    print("th  ", " ".join(f"{c} {x}" for c, x in zip(corners, t)))
