"""Least SE-low time between two reads"""
import sys
from multiprocessing import Pool

import sa
from candidates import CANDIDATES

BENCH = sa.ROOT / "benches" / "backtoback.sp"


def least(job):
    name, corner, d = job
    c = CANDIDATES[name]
    lo, hi = 5.0, 405.0
    ok_hi = sa.read(c["sizes"], corner, d, params={"t_low": f"{hi}p"}, conn=c["conn"], drop=c["drop"],
                    bench=BENCH).get("ok")
    if ok_hi != 1:
        return job, None
    for _ in range(8):
        mid = (lo + hi) / 2
        r = sa.read(c["sizes"], corner, d, params={"t_low": f"{mid}p"}, conn=c["conn"], drop=c["drop"], bench=BENCH)
        if r.get("ok") == 1:
            hi = mid
        else:
            lo = mid
    return job, hi


if __name__ == "__main__":
    name = sys.argv[1]
    corners = sys.argv[2:] or ["ss_cold"]
    with Pool(4) as p:
        res = p.map(least, [(name, c, d) for c in corners for d in (1, -1)])
    for (nm, corner, d), t in res:
        print(f"{nm} {corner} dir {d:+d}: least SE-low time {t if t is None else round(t, 1)} ps")
