"""Wiring corner probes of pk_sense_amp"""
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from picketcells import crossings as x  # noqa: E402

SIM = ROOT / "build" / "crossings" / "pk_sense_amp" / "sim"
RUNS = ROOT / "build" / "study" / "wiring"
COMMAND = "build/venv/bin/python benches/study/wiring.py"
TAIL_FINGERS = 4
FINGER_UM = (1.1, 1.25, 1.4)
JOBS = 4


def run(tag, source, text, keys):
    folder = RUNS / tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "run.sp", folder)
    shutil.copy(SIM / "spice" / ".spiceinit", folder)
    (folder / "cells.spice").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise x.CrossingError(f"ngspice failed in {folder}")
    return tag, x.figures(done.stdout, keys, folder)


def tail_fingers(text, width_um):
    """The tail switch's fingers (1.1 um, gate SE) at another width; the extracted drains stay as drawn."""
    found = 0
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        # Magic numbers the devices anew in each extraction, so the fingers are found by gate and width.
        if tokens[:1] and tokens[0].startswith("X") and len(tokens) > 3 and tokens[2].split("__")[0] == "SE":
            line, count = re.subn(r" w=1\.1u", f" w={width_um:g}u", line)
            found += count
        lines.append(line)
    if found != TAIL_FINGERS:
        raise x.CrossingError(f"found {found} tail fingers of 1.1 um, not {TAIL_FINGERS}")
    return "\n".join(lines) + "\n"


def keep_nominal(nominal, styled, test):
    return "\n".join(a if test(a) else b for a, b in zip(nominal.splitlines(), styled.splitlines())) + "\n"


def main():
    if not (SIM / "spec").is_dir():
        print(f"wiring: {SIM} is missing: run `make crossings` first", file=sys.stderr)
        return 1
    editors = x.wiring_editors(SIM / "cells" / x.AMP, ROOT / "build" / "gds" / f"{x.AMP}.gds", RUNS / "wiring")
    slow = SIM / "spec" / "read" / "ss_hot_dir_-1"
    nominal = (slow / "cells.spice").read_text()
    styled = editors["wcs"](nominal)

    # Put one net's resistors back at nominal
    nets = sorted({node.split("__")[0] for line in nominal.splitlines() if line.startswith("Rw")
                   for node in line.split()[1:3]})
    work = [("wcs", slow, styled), ("wcs_r_nominal", slow, keep_nominal(nominal, styled, lambda l: l.startswith("Rw"))),
            ("wcs_c_nominal", slow, keep_nominal(nominal, styled, lambda l: l.startswith("Cw")))]
    work += [(f"wcs_r_nominal_{net}", slow, keep_nominal(
        nominal, styled, lambda l, net=net: l.startswith("Rw") and l.split()[1].split("__")[0] == net))
        for net in nets]

    # Widen the tail at the slow corner and at the kick corner
    for width in FINGER_UM:
        work.append((f"tail_{width:g}_ss_hot_wcs", slow, tail_fingers(styled, width)))
        for direction in (1, -1):
            kick = SIM / "spec" / "read" / f"ff_cold_dir_{direction}"
            work.append((f"tail_{width:g}_ff_cold_bcs_dir_{direction}", kick,
                         tail_fingers(editors["bcs"]((kick / "cells.spice").read_text()), width)))
    with ThreadPoolExecutor(JOBS) as pool:
        found = dict(pool.map(lambda item: run(*item, x.READ_KEYS), work))
    base = found["wcs"]["delay_ps"]
    print(f"# Wiring probes ({COMMAND})\n")
    print("| ss_hot, dir -1, wires at wcs but | delay ps | change ps |\n|---|---|---|")
    for tag, figs in found.items():
        if tag.startswith("wcs"):
            what = tag[4:].replace("_", " ") or "none"
            print(f"| {what} | {figs['delay_ps']:.2f} | {figs['delay_ps'] - base:+.2f} |")

    # Losing output over the fs samples with a wider tail
    spec = x.signoff_sim(["read"], ["fs"], RUNS / "fs", samples=x.SAMPLES, jobs=JOBS, config=x.CONFIG)
    samples = x._pick(spec, "read", ["fs"], sample=True)
    work = [(f"fs_{d}_{s}_{width:g}", folder, tail_fingers((folder / "cells.spice").read_text(), width))
            for (_, d, s), folder in samples.items() for width in FINGER_UM]
    with ThreadPoolExecutor(JOBS) as pool:
        losing = dict(pool.map(lambda item: run(*item, x.READ_KEYS), work))
    print("\n| tail finger um | tail um | ss_hot wcs delay ps, dir -1 | ff_cold bcs kick mV | fs losing output, "
          "most of 80 samples x VDD | fs not ok |\n|---|---|---|---|---|---|")
    for width in FINGER_UM:
        kick = max(found[f"tail_{width:g}_ff_cold_bcs_dir_{d}"][k] for d in (1, -1) for k in ("kick_bl_mv", "kick_blb_mv"))
        runs = {tag: figs for tag, figs in losing.items() if tag.endswith(f"_{width:g}")}
        peak = max(figs["doutb_top" if tag.split("_")[1] == "1" else "dout_top"] for tag, figs in runs.items()) / 1.2
        print(f"| {width:g} | {4 * width:g} | {found[f'tail_{width:g}_ss_hot_wcs']['delay_ps']:.2f} | {kick:.2f} "
              f"| {peak:.3f} | {sum(figs['ok'] != 1 for figs in runs.values())} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
