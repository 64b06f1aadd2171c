"""Read bench over mismatch samples"""
import sys
from multiprocessing import Pool

import sa
from candidates import CANDIDATES


def one(job):
    name, corner, seed, d = job
    c = CANDIDATES[name]
    return job, sa.read(c["sizes"], corner, d, seed=seed, conn=c["conn"], drop=c["drop"])


def run(name, n, corners):
    jobs = [(name, corner, s, d) for corner in corners for s in range(1, n + 1) for d in (1, -1)]
    with Pool(4) as p:
        res = p.map(one, jobs)
    out = {}
    for (nm, corner, seed, d), r in res:
        vdd = sa.CORNERS[corner]["vdd"]
        lo_top = (r.get("doutb_top") if d == 1 else r.get("dout_top"), 1e9)[0] / vdd
        o = out.setdefault(corner, dict(fail=[], glitch=(0, None), margin=(1e9, None), delay=(0, None), kick=(0, None)))
        if r.get("ok") != 1:
            o["fail"].append((seed, d))
        o["glitch"] = max(o["glitch"], (lo_top, (seed, d)))
        o["margin"] = min(o["margin"], (r.get("margin_mv", -1e9), (seed, d)))
        o["delay"] = max(o["delay"], (r.get("delay_ps", 1e9), (seed, d)))
        o["kick"] = max(o["kick"], (max(r.get("kick_bl_mv", 1e9), r.get("kick_blb_mv", 1e9)), (seed, d)))
    return out


if __name__ == "__main__":
    name = sys.argv[1]
    n = int(sys.argv[2]) if len(sys.argv) > 2 else 40
    corners = sys.argv[3:] or list(sa.CORNERS)
    out = run(name, n, corners)
    print(f"candidate {name}, {n} samples x dir +1/-1")
    print("| corner | ok failures | worst losing output / VDD | least margin_mv | most delay_ps | most kick_mv |")
    print("|---|---|---|---|---|---|")
    for corner, o in out.items():
        print(f"| {corner} | {len(o['fail'])} {o['fail'][:4]} | {o['glitch'][0]:.2f} (seed, dir {o['glitch'][1]}) | "
              f"{o['margin'][0]:.0f} | {o['delay'][0]:.1f} {o['delay'][1]} | {o['kick'][0]:.1f} |")
