"""Threshold table of the study, in Markdown"""
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
NAMES = {"step": "sampled reference, capacitor step", "sized": "input sizing alone"}


def row(m, side, d):
    corners = " / ".join(f"{d[f'corners_{side}'][c]:.1f}" for c in CORNERS)
    tt = d[f"mc_tt_{side}"]
    worst = []
    for corner in ("ss_cold", "ff_hot"):
        s = d[f"mc_{corner}_{side}"]
        worst.append(f"{s['low']:.1f} to {s['high']:.1f}")
    second = d[f"second_ss_cold_{side}"]
    undecided = sum(d[k]["of"] - d[k]["n"] for k in d if k.endswith(f"_{side}") and isinstance(d[k], dict) and "n" in d[k])
    idle = max(v[0] for v in d["idle_na"].values())
    idle_vpre = max(v[1] for v in d["idle_na"].values())
    return (f"| {NAMES[m]} | {side.upper()} | {corners} | {tt['sigma']:.1f} | {worst[0]} | {worst[1]} | "
            f"{idle:.0f} / {idle_vpre:.0f} | {second['mean']:.1f} ({second['sigma']:.1f}) against {d[f'mc_ss_cold_{side}']['mean']:.1f} | {undecided} |")


if __name__ == "__main__":
    print("| mechanism | comparator | threshold at tt / ss_hot / ss_cold / ff_hot / ff_cold / sf / fs (mV) "
          "| sigma of 40 at tt (mV) | 40 at ss_cold, least to most (mV) | 40 at ff_hot (mV) "
          "| most current from VDD / VPRE, SE low (nA) | second read at ss_cold, mean (sigma) against one read (mV) "
          "| samples undecided |")
    print("|---|---|---|---|---|---|---|---|---|")
    for m in ("step", "sized"):
        path = HERE / "results" / f"{m}.json"
        if not path.is_file():
            sys.exit(f"table: {path} is missing; run study.py {m} first")
        d = json.loads(path.read_text())
        for side in ("bl", "blb"):
            print(row(m, side, d))
