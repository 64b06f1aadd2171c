"""Tail and early cancellers fired by SE itself"""
import sys
import json
from multiprocessing import Pool
import fd
import kick
import resize
import target
import try1
import wired

B = {"MOPF": (1.2, 0.13, 1), "MOPH": (1.2, 0.13, 1), "MSDP": (4.0, 0.13, 4), "MSDN": (2.0, 0.13, 2), "MSBP": (6.0, 0.13, 6), "MSBN": (3.0, 0.13, 3)}


def se_tail(text, cancel=True):
    for s in ("bl", "blb"):
        text = text.replace(f"t_{s} sed VSS VSS", f"t_{s} SE VSS VSS")
    if cancel:
        text = text.replace("XMKE_BL sed BL sed", "XMKE_BL SE BL SE").replace("XMKE_BLB sed BLB sed", "XMKE_BLB SE BLB SE")
        text = text.replace("XMKF_BL sed vr_bl sed", "XMKF_BL SE vr_bl SE").replace("XMKF_BLB sed vr_blb sed", "XMKF_BLB SE vr_blb SE")
    return text


def net(sizes, scale):
    return wired.with_wiring(se_tail(resize.resized(B | sizes)), target.caps(scale))


def th(a):
    sizes, c, s = a
    return fd.run(net(sizes, s), try1.HERE / "th.sp", c, None, {"side": 1}).get("th_mv")


def kk(a):
    sizes, c, d = a
    r = fd.run(kick.AMP + net(sizes, 2.0), kick.BENCH, c, None, {"dir": d})
    return max(r.get("kick_bl_mv"), r.get("kick_blb_mv")), r.get("valid")


if __name__ == "__main__":
    sizes = {k: tuple(v) for k, v in json.loads(sys.argv[1]).items()}
    corners = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
    with Pool(4) as p:
        t = p.map(th, [(sizes, c, 2.0) for c in corners])
        k = p.map(kk, [(sizes, c, d) for c in corners for d in (1, -1)])
    print(sys.argv[1])
    print("th x2  ", " ".join(f"{c} {x}" for c, x in zip(corners, t)))
    print("kick x2", " ".join(f"{c} {max(k[2*i][0], k[2*i+1][0]):.1f}/{k[2*i][1]:.0f}{k[2*i+1][1]:.0f}" for i, c in enumerate(corners)), flush=True)
