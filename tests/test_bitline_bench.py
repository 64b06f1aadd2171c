"""Bitline bench against the load file"""

import csv
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from picketcells import load

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bitline.sp"
CONFIG = ROOT / "signoff" / "readpath.toml"
RUN = ROOT / "build" / "bitline_bench"
TOL = 0.05
CORNERS = [corner.name for corner in load.CORNERS]

# Corners the bench cannot hold, each with its measured numbers; such a case stays as an xfail.
MISSES = {}

CORNER_LINE = re.compile(r"^\* corner (\S+)" + r" (\S+)" * 13 + r"$", re.MULTILINE)


def _config_copy(deck: Path) -> Path:
    """signoff/readpath.toml with the bitline bench pointing at the deck beside its fresh load file."""
    text = CONFIG.read_text()
    wanted = str(deck.relative_to(ROOT))
    benches = tomllib.loads(text).get("bench", [])
    existing = [bench["deck"] for bench in benches if bench.get("name") == "bitline"]
    if existing:
        text = text.replace(f'deck = "{existing[0]}"', f'deck = "{wanted}"', 1)
    else:
        text += f'\n[[bench]]\nname = "bitline"\ndeck = "{wanted}"\n'
    path = RUN / "readpath.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def runs():
    for tool in ("signoff", "ngspice", "magic"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH: the bitline bench cannot run")
    if RUN.exists():
        shutil.rmtree(RUN)
    (RUN / "benches").mkdir(parents=True)

    # Load file and deck side by side, as in benches/
    print("\nbitline bench: generating the load file", flush=True)
    load_file = RUN / "benches" / "bitline_load.spice"
    assert load.main(["--out", str(load_file), "--build", str(RUN / "load")]) == 0
    deck = RUN / "benches" / "bitline.sp"
    shutil.copy(DECK, deck)
    config = _config_copy(deck)

    # Seven corners in one signoff run
    print("bitline bench: signoff sim at every corner", flush=True)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "bitline", "-j", "2",
               "--out", str((RUN / "sim").relative_to(ROOT))]
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (RUN / "signoff.log").write_text(proc.stdout + proc.stderr)
    print(proc.stdout, flush=True)
    assert proc.returncode == 0, f"signoff sim failed; see {RUN / 'signoff.log'}"

    measured = {}
    with open(RUN / "sim" / "spec" / "values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            measured[(row["row"], row["where"])] = float(row["value"])
    expected = {}
    for m in CORNER_LINE.finditer(load_file.read_text()):
        expected[m.group(1)] = {"c_ff": float(m.group(13)), "r_ohm": float(m.group(14))}
    assert sorted(expected) == sorted(CORNERS), "the load file lacks a corner line"
    return measured, expected


def _corner_cases():
    return [pytest.param(name, marks=pytest.mark.xfail(reason=MISSES[name], strict=True))
            if name in MISSES else name for name in CORNERS]


@pytest.mark.parametrize("corner", _corner_cases())
def test_bench_holds_the_load_file(runs, corner):
    measured, expected = runs
    for figure, row in (("c_ff", "bitline_c"), ("r_ohm", "bitline_r")):
        assert (row, corner) in measured, f"the bench printed no {figure} at {corner}"
        value, target = measured[(row, corner)], expected[corner][figure]
        print(f"bitline bench {corner}: {figure} {value:.2f}, load file {target:.2f} "
              f"({(value / target - 1) * 100:+.2f} %)", flush=True)
        assert value == pytest.approx(target, rel=TOL), f"{figure} at {corner}"


def test_quoted_metal3_sheet_resistance_is_the_kits():
    itf = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    if not itf.is_file():
        pytest.fail(f"{itf} does not exist")
    kit_line = next((" ".join(line.split()) for line in itf.read_text().splitlines()
                     if line.split()[:2] == ["CONDUCTOR", "Metal3"]), None)
    assert kit_line, f"{itf} has no CONDUCTOR Metal3 line"
    deck = DECK.read_text()
    quoted = [" ".join(line.lstrip("*").split()) for line in deck.splitlines() if "CONDUCTOR Metal3" in line]
    assert quoted == [kit_line]
    rpsq = re.search(r"RPSQ=([0-9.]+)", kit_line).group(1)
    assert f".param rsheet_metal3={rpsq}\n" in deck
