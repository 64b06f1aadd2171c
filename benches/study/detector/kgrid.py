"""Canceller grid at ff_cold with the amplifier"""
import itertools
from multiprocessing import Pool
import resize


def job(a):
    mis, mks, mke = a
    s = {"MIS": mis, "MIR": mis, "MKS": (mks, 0.5, 1), "MKR": (mks, 0.5, 1), "MKE": (mke, 0.5, 1), "MKF": (mke, 0.5, 1)}
    k = [resize.kk((s, "ff_cold", d))[0] for d in (1, -1)]
    return a, max(k)


if __name__ == "__main__":
    import sys
    mis = tuple(float(x) for x in sys.argv[1].split(","))
    mis = (mis[0], mis[1], int(mis[2]))
    vals = [float(x) for x in sys.argv[2].split(",")]
    with Pool(4) as p:
        for a, k in p.map(job, [(mis, x, y) for x, y in itertools.product(vals, vals)]):
            print(a, round(k, 2), flush=True)
