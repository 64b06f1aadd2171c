"""Detector supply current with SE high after resolution and with SE low"""
from multiprocessing import Pool
from pathlib import Path
import fd
import kick
import study

HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]


def job(a):
    corner, d = a
    r = fd.run(kick.AMP + study.NETLIST.read_text(), HERE / "hold.sp", corner, None, {"dir": d})
    return corner, d, r.get("i_hold_na"), r.get("i_idle_na")


if __name__ == "__main__":
    with Pool(2) as p:
        for r in p.map(job, [(c, d) for c in CORNERS for d in (1, -1)]):
            print(*r, flush=True)
