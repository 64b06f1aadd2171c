"""Offset of the amplifier over mismatch, on schematic."""
import statistics
import sys
from multiprocessing import Pool

import sa
from candidates import CANDIDATES

GROUPS = {"inputs": ("MI_",), "nlatch": ("MLN_",), "platch": ("MLP_",), "pre": ("MPRE_", "MEQ"),
          "out": ("MOP_", "MON_"), "cancel": ("MK",), "tail": ("MTAIL",), "buf": ("MB",)}


def bisect(candidate, seed, mm_off=()):
    """Offset (mV) of one sample: 7 steps over +-64 mV, as the offset bench does."""
    lo, hi = -0.064, 0.064
    for _ in range(7):
        mid = (lo + hi) / 2
        r = sa.read(candidate["sizes"], "tt", 1, seed=seed, params={"dvin": f"{mid:.6f}"}, mm_off=mm_off,
                    conn=candidate["conn"], drop=candidate["drop"])
        if r["dout_rd"] > sa.CORNERS["tt"]["vdd"] / 2:
            hi = mid
        else:
            lo = mid
    # At dir +1 BLB sits dvin below BL, so dvin is BL - BLB; DOUT reads 1 above the offset.
    return (lo + hi) / 2 * 1e3


def vos(job):
    name, seed, only = job
    c = CANDIDATES[name]
    mm_off = () if not only else tuple(n for n in c["sizes"] if not n.startswith(GROUPS[only]))
    return bisect(c, seed, mm_off)


def flip_by_sweep(netlist, seed, start_mv, stop_mv, corner="tt"):
    """Flip point (mV) of one sample by 1 mV steps of the read bench, or None if DOUT never flips."""
    vdd = sa.CORNERS[corner]["vdd"]
    last = None
    for step_mv in range(int(start_mv), int(stop_mv) + 1):
        r = sa.read(None, corner, 1, seed=seed, params={"dvin": f"{step_mv / 1e3:.6f}"}, netlist=netlist)
        if "dout_rd" not in r:
            raise RuntimeError(f"read bench printed no dout_rd at {step_mv} mV; see its log")
        one = r["dout_rd"] > vdd / 2
        print(f"sweep seed {seed}: dvin {step_mv:+d} mV, DOUT {int(one)}", flush=True)
        if last is False and one:
            return step_mv - 0.5
        last = one
    return None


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
