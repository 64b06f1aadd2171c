"""The cell's netlist with each net's extracted wiring as one capacitor to VSS"""
import collections
import json
import re
import sys
from pathlib import Path
from multiprocessing import Pool

import fd
import resize
import study

SKIP = {"VSS", "VDD", "X_DOUT", "X_DOUTB", "X_ISVALID", "X_BL", "X_BLB", "SE", "VPRE", "BL", "BLB", "ISVALID"}


def wiring(path):
    cap = collections.Counter()
    for line in open(path).read().splitlines():
        t = line.split()
        if t and t[0][0] in "Cc" and len(t) >= 4:
            m = re.match(r"([0-9.eE+-]+)([a-zA-Z]*)", t[3])
            x = float(m.group(1)) * {"f": 1e-15, "p": 1e-12, "a": 1e-18}.get(m.group(2).lower()[:1], 1)
            for n in t[1:3]:
                cap[n.split("__")[0]] += x
    return {n: c for n, c in cap.items() if n not in SKIP and c > 0.5e-15}


def with_wiring(text, caps):
    lines = "".join(f"Cw_{n} {n} VSS {c:.4g}\n" for n, c in caps.items())
    return text.replace(".ends", lines + ".ends")


# Wiring of the first drawn layout, as extracted by signoff (fF per net); `python3 wired.py --from
# build/signoff/readpath/netlists/pk_fault_detector.spice` writes a later extraction's instead.
FIRST = Path(__file__).resolve().parent / "results" / "wiring_first_layout.json"
CAPS = {n: c * 1e-15 for n, c in json.loads(FIRST.read_text()).items()}


def th(a):
    sizes, corner, side = a
    return fd.run(with_wiring(resize.resized(sizes), CAPS), study.HERE / "th.sp", corner, None, {"side": side}).get("th_mv")


if __name__ == "__main__":
    if sys.argv[1] == "--from":
        caps = {n: round(c * 1e15, 3) for n, c in sorted(wiring(sys.argv[2]).items())}
        FIRST.write_text(json.dumps(caps, indent=1) + "\n")
        sys.exit(0)
    sizes = {k: tuple(v) for k, v in json.loads(sys.argv[1]).items()}
    corners = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
    with Pool(4) as p:
        t = p.map(th, [(sizes, c, 1) for c in corners])
    print(sys.argv[1], " ".join(f"{c} {x}" for c, x in zip(corners, t)))
