"""Precharge level against delay and kick, on schematic"""
import sys
from multiprocessing import Pool

import sa
from candidates import CANDIDATES

STEPS = ("0", "0.05", "0.10")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def one(job):
    name, corner, step = job
    c = CANDIDATES[name]
    return job, sa.read(c["sizes"], corner, 1, params={"vpre": f"{{vdd-{step}}}"}, conn=c["conn"], drop=c["drop"])


if __name__ == "__main__":
    name = sys.argv[1]
    with Pool(4) as p:
        res = dict(p.map(one, [(name, c, s) for c in CORNERS for s in STEPS]))
    print("| vdd - vpre (V) | " + " | ".join(f"{c} delay_ps / kick_mv" for c in CORNERS) + " |")
    print("|---" * (len(CORNERS) + 1) + "|")
    for s in STEPS:
        cells = []
        for c in CORNERS:
            r = res[(name, c, s)]
            cells.append(f"{r.get('delay_ps', float('nan')):.1f} / {max(r['kick_bl_mv'], r['kick_blb_mv']):.1f}")
        print(f"| {s} | " + " | ".join(cells) + " |")
