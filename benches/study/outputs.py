"""Output pull-down study of pk_sense_amp"""
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from picketcells import crossings as x  # noqa: E402

RUNS = ROOT / "build" / "study" / "outputs"
COMMAND = "build/venv/bin/python benches/study/outputs.py"
MON_UM = (1.0, 1.3, 1.6, 1.9)
DVIN = (0.05, 0.025)
VDD = {"ff_cold": 1.32, "fs": 1.2}
JOBS = 4


def drawn(path=ROOT / "sizes.toml"):
    """Width in um and fingers of MON_1 and MON_2 as the sizes file gives them."""
    try:
        sizes = tomllib.loads(Path(path).read_text())["pk_sense_amp"]
        pair = [(float(sizes[n]["w_um"]), int(sizes[n]["ng"])) for n in ("MON_1", "MON_2")]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as err:
        raise x.CrossingError(f"{path}: no size of MON_1 and MON_2 ({err})") from err
    if pair[0] != pair[1]:
        raise x.CrossingError(f"{path}: MON_1 and MON_2 differ ({pair[0]} and {pair[1]})")
    return pair[0]


def pull_downs(text, total_um, drawn_um, fingers):
    """MON_1 and MON_2 (nmos with drain DOUT or DOUTB) at another total width each."""
    found = 0
    lines = []
    finger = drawn_um / fingers
    for line in text.splitlines():
        tokens = line.split()
        # Magic numbers the devices anew in each extraction, so the pull-downs are found by net and model.
        if tokens[:1] and tokens[0].startswith("X") and "sg13_lv_nmos" in tokens and \
                any(t.split("__")[0] in ("DOUT", "DOUTB") for t in tokens[1:4:2]):
            line, count = re.subn(rf" w={finger:g}u", f" w={total_um / fingers:g}u", line)
            found += count
        lines.append(line)
    if found != 2 * fingers:
        raise x.CrossingError(f"found {found} output pull-down fingers of {finger:g} um, not {2 * fingers}")
    return "\n".join(lines) + "\n"


def with_dvin(run_sp, dvin):
    text, count = re.subn(r"^\.param dvin=\S+$", f".param dvin={dvin:g}", run_sp, flags=re.M)
    if count != 1:
        raise x.CrossingError(f"the read deck holds {count} '.param dvin' lines, not one")
    return text


def rerun(folder, tag, cells, dvin, spiceinit):
    dest = RUNS / "runs" / tag
    source = RUNS / "decks" / tag
    source.mkdir(parents=True, exist_ok=True)
    (source / "run.sp").write_text(with_dvin((folder / "run.sp").read_text(), dvin))
    (source / "cells.spice").write_text(cells)
    return x.figures(x.rerun(source, dest, spiceinit, lambda text: text), x.READ_KEYS, dest)


def losing(figs, direction, corner):
    return figs["doutb_top" if direction == 1 else "dout_top"] / VDD[corner]


def main():
    drawn_um, fingers = drawn()
    print(f"outputs: MON_1 and MON_2 drawn at {drawn_um:g} um in {fingers} fingers", flush=True)
    widths = sorted(set(MON_UM) | {drawn_um})
    spec = x.signoff_sim(["read"], ["ff_cold", "fs", "ss_hot"], RUNS / "sim", jobs=JOBS)
    spiceinit = spec.parent / "spice" / ".spiceinit"
    names = [c.name for pair in x.read_corners() for c in pair]
    found = x._pick(spec, "read", names)
    editors = x.wiring_editors(spec.parent / "cells" / x.AMP, ROOT / "build" / "gds" / f"{x.AMP}.gds",
                               RUNS / "wiring")

    # Rerun every deck with the pull-downs resized
    work = []
    for width in widths:
        for corner in VDD:
            for direction in (1, -1):
                folder = found[(corner, direction)]
                cells = pull_downs((folder / "cells.spice").read_text(), width, drawn_um, fingers)
                work += [((width, corner, direction, dvin), folder, cells, dvin) for dvin in DVIN]
        for direction in (1, -1):
            folder = found[("ss_hot", direction)]
            cells = editors["wcs"](pull_downs((folder / "cells.spice").read_text(), width, drawn_um, fingers))
            work.append(((width, "ss_hot", direction, 0.05), folder, cells, 0.05))
    with ThreadPoolExecutor(JOBS) as pool:
        figs = dict(zip([w[0] for w in work], pool.map(
            lambda w: rerun(w[1], "_".join(map(str, w[0])), w[2], w[3], spiceinit), work)))

    # The drawn width at 50 mV repeats signoff's own runs
    for corner in VDD:
        for direction in (1, -1):
            own = x.figures(x.run_log(found[(corner, direction)]), x.READ_KEYS, found[(corner, direction)])
            again = figs[(drawn_um, corner, direction, 0.05)]
            for key in ("delay_ps", "dout_top", "doutb_top"):
                if abs(own[key] - again[key]) > 1e-6 * max(1.0, abs(own[key])):
                    raise x.CrossingError(f"{corner} dir {direction}: the rerun gives {key} {again[key]}, "
                                          f"signoff {own[key]}")
    print(f"outputs: reruns at {drawn_um:g} um and 50 mV give signoff's figures", flush=True)

    print(f"\n# Output pull-downs ({COMMAND})\n")
    print("| MON um | losing output / VDD at 25 mV, worst of ff_cold and fs | at | at 50 mV "
          "| ss_hot delay ps at wcs wiring, slower direction |\n|---|---|---|---|---|")
    for width in widths:
        at25 = {(c, d): losing(figs[(width, c, d, 0.025)], d, c) for c in VDD for d in (1, -1)}
        at50 = max(losing(figs[(width, c, d, 0.05)], d, c) for c in VDD for d in (1, -1))
        worst = max(at25, key=at25.get)
        delay = max(figs[(width, "ss_hot", d, 0.05)]["delay_ps"] for d in (1, -1))
        print(f"| {width:g} | {at25[worst]:.3f} | {worst[0]} dir {worst[1]:+d} | {at50:.3f} | {delay:.2f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except x.CrossingError as err:
        print(f"outputs: FAILED: {err}", file=sys.stderr)
        sys.exit(1)
