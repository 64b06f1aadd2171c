"""Second-read threshold against sampler and hold sizes"""
import json
import sys
from multiprocessing import Pool
import cand
import fd
import try1


def th(a):
    over, corner, first = a
    t = dict(cand.CAND) | over
    return fd.run(fd.cell(t, cand.CONN), try1.HERE / "th.sp", corner, None, {"side": 1, "first": first}).get("th_mv")


if __name__ == "__main__":
    variants = [json.loads(v) for v in sys.argv[1:]]
    jobs = [({k: tuple(x) for k, x in v.items()}, c, f) for v in variants for c in ("ss_cold", "ff_hot") for f in (0, -1, 1)]
    with Pool(4) as p:
        out = p.map(th, jobs)
    for j, o in zip(jobs, out):
        print(j, o)
