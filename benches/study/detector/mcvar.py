"""Step capacitor variants over the corners"""
import sys
from multiprocessing import Pool
import fd
import try1

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
VARIANTS = {
    "pacc_seb_well": None,
    "pinv_vdd_well": {f"MC{s}": ("p", f"vr{s}", f"seb{s}", f"vr{s}", "VDD") for s in ("_bl", "_blb")},
    "ninv": {f"MC{s}": ("n", f"seb{s}", f"vr{s}", f"seb{s}", "VSS") for s in ("_bl", "_blb")},
}


def job(a):
    v, c, w = a
    t = dict(try1.BASE) | {"MC": w}
    return fd.run(fd.cell(t, VARIANTS[v]), try1.HERE / "th.sp", c, None, {"side": 1}).get("th_mv")


if __name__ == "__main__":
    w = tuple(float(x) for x in sys.argv[2:5]) if len(sys.argv) > 2 else (6.0, 0.4, 6)
    w = (w[0], w[1], int(w[2]))
    with Pool(4) as p:
        th = p.map(job, [(sys.argv[1], c, w) for c in CORNERS])
    print(sys.argv[1], w, " ".join(f"{c} {t}" for c, t in zip(CORNERS, th)))
