"""Read bench at each corner, both polarities"""
import sys
from multiprocessing import Pool

import sa
from candidates import CANDIDATES

ALL = ["tt", "ss_cold", "ff_cold", "ss_hot", "ff_hot", "sf", "fs"]


def one(job):
    name, corner, d = job
    return job, sa.read(CANDIDATES[name]["sizes"], corner, d, conn=CANDIDATES[name]["conn"], drop=CANDIDATES[name]["drop"])


def table(name, corners):
    jobs = [(name, c, d) for c in corners for d in (1, -1)]
    with Pool(4) as p:
        res = dict(p.map(one, jobs))
    rows = []
    for c in corners:
        a, b = res[(name, c, 1)], res[(name, c, -1)]
        rows.append(dict(
            corner=c,
            delay_p=a.get("delay_ps", float("nan")), delay_m=b.get("delay_ps", float("nan")),
            ok=int(a.get("ok", 0) * b.get("ok", 0)),
            kick_bl=max(a.get("kick_bl_mv", 0), b.get("kick_bl_mv", 0)),
            kick_blb=max(a.get("kick_blb_mv", 0), b.get("kick_blb_mv", 0)),
            energy=max(a.get("energy_fj", 0), b.get("energy_fj", 0)),
            dv=min(a.get("dv_se_mv", 0), b.get("dv_se_mv", 0)),
            margin=min(a.get("margin_mv", -1e9), b.get("margin_mv", -1e9))))
    return rows


def show(name, rows):
    print(f"candidate {name}")
    print("| corner | delay_ps +1 | delay_ps -1 | ok | kick_bl_mv | kick_blb_mv | energy_fj | dv_se_mv |")
    print("|---|---|---|---|---|---|---|---|")
    for r in rows:
        print(f"| {r['corner']} | {r['delay_p']:.1f} | {r['delay_m']:.1f} | {r['ok']} | {r['kick_bl']:.1f} | "
              f"{r['kick_blb']:.1f} | {r['energy']:.0f} | {r['dv']:.2f} |")


if __name__ == "__main__":
    name = sys.argv[1]
    corners = sys.argv[2:] or ["tt", "ss_cold", "ff_cold"]
    if corners == ["all"]:
        corners = ALL
    show(name, table(name, corners))
