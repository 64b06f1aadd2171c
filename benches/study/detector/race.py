"""Where the two comparators resolve furthest apart"""
import json
import sys
from multiprocessing import Pool
from pathlib import Path

import fd
import kick
import study

HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]


def decided(r, side):
    times = [r[k] for k in (f"t_f_{side}", f"t_h_{side}") if k in r]
    return min(times) if times else None


def job(a):
    corner, seed, d = a
    r = fd.run(kick.AMP + study.NETLIST.read_text(), HERE / "race.sp", corner, seed, {"dir": d})
    if any(r.get(k) is None for k in ("valid", "kick_bl_mv", "kick_blb_mv", "isvalid_peak_pct")):
        raise RuntimeError(f"race.sp printed no valid, kick or ISVALID peak: {corner} seed {seed} dir {d}")
    t_bl, t_blb = decided(r, "bl"), decided(r, "blb")
    gap = None if t_bl is None or t_blb is None else 1e12 * abs(t_bl - t_blb)
    return dict(corner=corner, seed=seed, dir=d, gap_ps=gap, t_se50=r.get("t_se50"),
                t_bl=t_bl, t_blb=t_blb, valid=r.get("valid"), isvalid_rd_pct=r.get("isvalid_rd_pct"),
                isvalid_peak_pct=r.get("isvalid_peak_pct"), kick_bl_mv=r.get("kick_bl_mv"), kick_blb_mv=r.get("kick_blb_mv"),
                dout_bit=r.get("dout_bit"))


if __name__ == "__main__":
    n = int(sys.argv[1]) if len(sys.argv) > 1 else 40
    jobs = [(c, s, d) for c in CORNERS for s in range(1, n + 1) for d in (2, 0)]
    out = []
    with Pool(fd.WORKERS) as p:
        for o in p.imap(job, jobs):
            out.append(o)
            if len(out) % 40 == 0:
                print(f"{len(out)} of {len(jobs)} reads", flush=True)
    worst = max((o for o in out if o["gap_ps"] is not None), key=lambda o: o["gap_ps"])
    print("furthest apart:", worst, flush=True)
    with Pool(fd.WORKERS) as p:
        reads = p.map(job, [(worst["corner"], worst["seed"], d) for d in (1, -1, 0, 2)])
    for r in reads:
        print(r, flush=True)

    # reads where ISVALID rose above 10 % of VDD, by corner and direction
    high = [o for o in out if o["isvalid_peak_pct"] > 10]
    where = {}
    for o in high:
        where[f"{o['corner']} dir {o['dir']}"] = where.get(f"{o['corner']} dir {o['dir']}", 0) + 1
    print("ISVALID above 10 % of VDD:", len(high), "of", len(out), where, flush=True)
    (HERE / "results").mkdir(exist_ok=True)
    (HERE / "results" / "race.json").write_text(
        json.dumps(dict(all=out, worst=worst, reads=reads, isvalid_above_10pct=where), indent=1) + "\n")
    print("undecided:", sum(o["gap_ps"] is None for o in out), "of", len(out))
