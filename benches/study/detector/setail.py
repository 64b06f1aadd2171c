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


def swap(text, old, new):
    if old not in text:
        raise ValueError(f"setail: {old!r} is not in the netlist")
    return text.replace(old, new)


def se_tail(text, cancel=True):
    for s in ("bl", "blb"):
        text = swap(text, f"t_{s} sed_{s} VSS VSS", f"t_{s} SE VSS VSS")
        if cancel:
            pin = s.upper()
            text = swap(text, f"XMKE_{pin} sed_{s} {pin} sed_{s}", f"XMKE_{pin} SE {pin} SE")
            text = swap(text, f"XMKF_{pin} sed_{s} vr_{s} sed_{s}", f"XMKF_{pin} SE vr_{s} SE")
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
