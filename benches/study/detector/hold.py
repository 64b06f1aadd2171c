"""Detector supply current with SE high after resolution and with SE low"""
import json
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
    return dict(corner=corner, dir=d, i_hold_na=r["i_hold_na"], i_idle_na=r["i_idle_na"])


if __name__ == "__main__":
    out = []
    with Pool(fd.WORKERS) as p:
        for r in p.imap(job, [(c, d) for c in CORNERS for d in (1, -1)]):
            print(r["corner"], r["dir"], "SE high %.1f nA, SE low %.1f nA" % (r["i_hold_na"], r["i_idle_na"]), flush=True)
            out.append(r)
    (HERE / "results").mkdir(exist_ok=True)
    (HERE / "results" / "hold.json").write_text(json.dumps(out, indent=1) + "\n")
