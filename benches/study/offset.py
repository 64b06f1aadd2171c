"""Offset sigma of a candidate by Monte Carlo at tt, with the read bench.

python3 benches/study/offset.py CANDIDATE [samples] [only=GROUP]
Each sample (seed 1..N, the kit's _mismatch section) bisects dvin, the signed BL - BLB
differential, over +-64 mV in 7 steps, as the specification's offset bench does; the decision
is DOUT above VDD/2 at the read time. vos_mv is the differential at which DOUT flips.
only=GROUP keeps mismatch on the devices of that group alone (mm_ok=0 on all others):
inputs (MI_*), nlatch (MLN_*), platch (MLP_*), pre (MPRE_*, MEQ), out (MOP_*, MON_*),
cancel (MK_*), tail (MTAIL), buf (MB*). Prints the samples, mean and sigma.
"""
import statistics
import sys
from multiprocessing import Pool

import sa
from candidates import CANDIDATES

GROUPS = {"inputs": ("MI_",), "nlatch": ("MLN_",), "platch": ("MLP_",), "pre": ("MPRE_", "MEQ"),
          "out": ("MOP_", "MON_"), "cancel": ("MK",), "tail": ("MTAIL",), "buf": ("MB",)}


def vos(job):
    name, seed, only = job
    c = CANDIDATES[name]
    table = c["sizes"]
    mm_off = () if not only else tuple(n for n in table if not n.startswith(GROUPS[only]))
    lo, hi = -0.064, 0.064
    for _ in range(7):
        mid = (lo + hi) / 2
        r = sa.read(table, "tt", 1, seed=seed, params={"dvin": f"{mid:.6f}"}, mm_off=mm_off,
                    conn=c["conn"], drop=c["drop"])
        if r["dout_rd"] > sa.CORNERS["tt"]["vdd"] / 2:
            hi = mid
        else:
            lo = mid
    # At dir +1 BLB sits dvin below BL, so dvin is BL - BLB; DOUT reads 1 above the offset.
    return (lo + hi) / 2 * 1e3


def sigma(name, n=40, only=None):
    with Pool(4) as p:
        v = p.map(vos, [(name, s, only) for s in range(1, n + 1)])
    return statistics.mean(v), statistics.stdev(v), v


if __name__ == "__main__":
    name = sys.argv[1]
    n = int(sys.argv[2]) if len(sys.argv) > 2 else 40
    only = sys.argv[3].split("=")[1] if len(sys.argv) > 3 else None
    m, s, v = sigma(name, n, only)
    print(f"{name} samples {n} only {only}: vos mean {m:.2f} mV sigma {s:.2f} mV")
    print(" ".join(f"{x:.1f}" for x in v))
