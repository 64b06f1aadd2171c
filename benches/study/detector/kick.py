"""Amplifier and detector on one read, schematic"""
import json
import sys
from multiprocessing import Pool

import fd

import os
from pathlib import Path
AMP = (fd.ROOT / "netlist" / "pk_sense_amp.spice").read_text()
if os.environ.get("NOAMP"):
    AMP = ".subckt pk_sense_amp BL BLB SE VDD VSS DOUT DOUTB X_BL X_BLB X_DOUT X_DOUTB\nR1 DOUT VSS 1g\nR2 DOUTB VSS 1g\n.ends\n"
BENCH = Path(__file__).resolve().parent / "read_fd.sp"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
KEYS = ("kick_bl_mv", "kick_blb_mv", "valid", "isvalid_rd_pct", "isvalid_peak_pct", "dout_bit")


def job(a):
    table, conn, corner, d, ladder, seed = a
    r = fd.run(AMP + fd.cell(table, conn, topology="drawn"), BENCH, corner, seed, {"dir": d, "ladder": ladder})
    out = {k: r.get(k) for k in KEYS}
    if r.get("bl_pre") is not None:
        out["bl_up"] = 1e3 * (r["bl_max"] - r["bl_pre"])
        out["bl_dn"] = 1e3 * (r["bl_min"] - r["bl_pre"])
    return out


def table_of(over):
    """The drawn sizes; a name without suffix resizes both comparators' devices."""
    table = fd.drawn_sizes()
    for name, size in over.items():
        for key in [k for k in table if k == name or k.rsplit("_", 1)[0] == name]:
            table[key] = tuple(size)
    return table


if __name__ == "__main__":
    over = json.loads(sys.argv[1]) if len(sys.argv) > 1 else {}
    dirs = [int(x) for x in sys.argv[2].split(",")] if len(sys.argv) > 2 else [1, -1, 0, 2]
    ladder = int(sys.argv[3]) if len(sys.argv) > 3 else 0
    corners = sys.argv[4].split(",") if len(sys.argv) > 4 else CORNERS
    jobs = [(table_of(over), {}, c, d, ladder, None) for c in corners for d in dirs]
    with Pool(fd.WORKERS) as p:
        out = p.map(job, jobs)
    for (t, cn, c, d, l, s), r in zip(jobs, out):
        print(f"{c:8s} dir {d:2d} ladder {l}", " ".join(f"{k} {v if v is None else round(v, 2)}" for k, v in r.items()), flush=True)
