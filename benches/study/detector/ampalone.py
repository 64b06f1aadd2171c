"""Kick of the amplifier alone and with the detector, schematic"""
import json
from multiprocessing import Pool
from pathlib import Path

import fd
import kick
import study

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
STUB = (".subckt pk_fault_detector BL BLB VPRE SE VDD VSS ISVALID X_BL X_BLB X_DOUT X_DOUTB X_ISVALID\n"
        "R1 ISVALID VSS 1g\n.ends\n")


def job(a):
    corner, ladder, alone = a
    dut = kick.AMP + (STUB if alone else study.NETLIST.read_text())
    worst = 0.0
    for d in (1, -1):
        r = fd.run(dut, kick.BENCH, corner, None, {"dir": d, "ladder": ladder})
        worst = max(worst, r["kick_bl_mv"], r["kick_blb_mv"])
    return worst


if __name__ == "__main__":
    jobs = [(c, l, a) for l in (0, 1) for a in (True, False) for c in CORNERS]
    rows = []
    with Pool(fd.WORKERS) as p:
        for (c, l, a), k in zip(jobs, p.imap(job, jobs)):
            print("ladder" if l else "pi", "amplifier alone" if a else "with detector", c, round(k, 2), flush=True)
            rows.append(dict(corner=c, load="ladder" if l else "pi", detector=not a, kick_mv=k))
    results = Path(__file__).resolve().parent / "results"
    results.mkdir(exist_ok=True)
    (results / "kick.json").write_text(json.dumps(rows, indent=1) + "\n")
