"""Second-read threshold against sampler and hold sizes"""
import json
import sys
from multiprocessing import Pool

import fd
import resize
import study

FIRST = {0: "one read", -1: "after the other bitline fell", 1: "after the same bitline fell"}


def th(a):
    over, corner, side, first = a
    r = fd.run(resize.resized(over), study.HERE / "th.sp", corner, None, {"side": side, "first": first})
    if "th_mv" not in r and "th: " not in r["_log"]:
        raise RuntimeError(f"th.sp printed neither a threshold nor a reason: {over} {corner} side {side} first {first}")
    return r.get("th_mv")


if __name__ == "__main__":
    variants = [json.loads(v) for v in sys.argv[1:]] or [{}]
    jobs = [({k: tuple(x) for k, x in v.items()}, c, side, f)
            for v in variants for c in ("ss_cold", "ff_hot") for side in (1, -1) for f in FIRST]
    rows = []
    with Pool(fd.WORKERS) as p:
        for (over, c, side, f), t in zip(jobs, p.imap(th, jobs)):
            print(over or "as drawn", c, "BL" if side > 0 else "BLB", FIRST[f], t, flush=True)
            rows.append(dict(over={k: list(v) for k, v in over.items()}, corner=c, side=side, first=f, th_mv=t))
    if not sys.argv[1:]:
        (study.HERE / "results").mkdir(exist_ok=True)
        (study.HERE / "results" / "second.json").write_text(json.dumps(rows, indent=1) + "\n")
