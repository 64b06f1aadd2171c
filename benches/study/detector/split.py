"""Kick cancellers split between sed and u"""
import sys
from multiprocessing import Pool
import fd
import kick
import kconn
import try1

STUB = ".subckt pk_sense_amp BL BLB SE VDD VSS DOUT DOUTB X_BL X_BLB X_DOUT X_DOUTB\nR1 DOUT VSS 1g\nR2 DOUTB VSS 1g\n.ends\n"
kconn.use((4.0, 0.13, 4), (1.0, 0.13, 1))
SPLIT = {}
for s in ("_bl", "_blb"):
    sig = "BL" if s == "_bl" else "BLB"
    SPLIT[f"MKE{s}"] = ("n", f"sed{s}", sig, f"sed{s}", "VSS")
    SPLIT[f"MKF{s}"] = ("n", f"sed{s}", f"vr{s}", f"sed{s}", "VSS")


def one(a):
    mis, mku, mke, amp, corner = a
    t = dict(try1.BASE) | {"MIS": mis, "MIR": mis, "MKS": mku, "MKR": mku, "MKE": mke, "MKF": mke}
    r = fd.run((kick.AMP if amp else STUB) + fd.cell(t, try1.CONN | SPLIT), kick.BENCH, corner, None, {"dir": 1})
    return a, round(1e3 * (r["bl_max"] - r["bl_pre"]), 1), round(1e3 * (r["bl_min"] - r["bl_pre"]), 1), round(r.get("kick_blb_mv"), 1)


if __name__ == "__main__":
    jobs = [((2.0, 0.5, 2), (0.8, 0.5, 1), (0.8, 0.5, 1), False, "ff_cold"),
            ((2.0, 0.5, 2), (1.0, 0.5, 1), (0.6, 0.5, 1), False, "ff_cold"),
            ((2.0, 0.5, 2), (0.6, 0.5, 1), (1.0, 0.5, 1), False, "ff_cold"),
            ((1.0, 0.5, 1), (0.4, 0.5, 1), (0.4, 0.5, 1), False, "ff_cold")]
    with Pool(4) as p:
        for r in p.map(one, jobs):
            print(r, flush=True)
