"""Canceller grid for the SE-fired tail"""
import itertools
from multiprocessing import Pool
import setail


def job(a):
    mks, mke = a
    sizes = {"MC": (5.6, 0.4, 4), "MKS": (mks, 0.5, 1), "MKR": (mks, 0.5, 1), "MKE": (mke, 0.5, 1), "MKF": (mke, 0.5, 1)}
    worst = max(setail.kk((sizes, c, d))[0] for c in ("ff_cold", "ff_hot") for d in (1, -1))
    return a, worst


if __name__ == "__main__":
    with Pool(4) as p:
        for a, w in p.map(job, list(itertools.product((0.3, 0.45, 0.6, 0.8), (0.15, 0.3, 0.45, 0.6)))):
            print(a, round(w, 2), flush=True)
