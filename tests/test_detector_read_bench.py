"""Amplifier and detector read bench."""
import sys
import tomllib
from pathlib import Path

import pytest

from decks import assert_plain_deck

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study" / "detector"))
import fd  # noqa: E402

BENCH = ROOT / "benches" / "detector_read.sp"
AMPLIFIER = ROOT / "netlist" / "pk_sense_amp.spice"
DETECTOR = ROOT / "netlist" / "pk_fault_detector.spice"
FIGURES = ("kick_bl_mv", "kick_blb_mv", "dv_se_mv", "valid", "isvalid_rd_pct", "isvalid_peak_pct",
           "dout_bit", "doutb_bit")

# A missing ngspice fails these tests (tests/conftest.py); it never skips them.
pytestmark = pytest.mark.usefixtures("ngspice")


def cells(*netlists):
    text = ""
    for netlist in netlists:
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing: the detector read bench has nothing to measure")
        text += netlist.read_text()
    return text


def read(direction, netlists=(AMPLIFIER, DETECTOR)):
    run = fd.run(cells(*netlists), BENCH, "tt", params={"dir": direction})
    shown = ", ".join(f"{name} {run.get(name)}" for name in ("valid", "isvalid_peak_pct", "dout_bit", "kick_bl_mv"))
    print(f"detector read bench, dir {direction}: {shown}", flush=True)
    return run


@pytest.fixture(scope="module")
def runs():
    return {direction: read(direction) for direction in (1, -1, 0, 2)}


def test_deck_has_title_and_control():
    assert_plain_deck(BENCH)


@pytest.mark.parametrize("direction", (1, -1, 0, 2))
def test_prints_every_figure(runs, direction):
    for name in FIGURES:
        assert name in runs[direction], f"dir {direction}: {name} not printed"


def test_differential_at_se(runs):
    for direction in (1, -1):
        assert abs(runs[direction]["dv_se_mv"] - 50.0) <= 0.5
    for direction in (0, 2):
        assert abs(runs[direction]["dv_se_mv"]) <= 0.5


def test_each_polarity_is_valid_and_reads_its_data(runs):
    # dir +1: BLB fell, DOUT reads 1; dir -1: BL fell, DOUT reads 0.
    assert runs[1]["valid"] == 1 and runs[1]["dout_bit"] == 1 and runs[1]["doutb_bit"] == 0
    assert runs[-1]["valid"] == 1 and runs[-1]["dout_bit"] == 0 and runs[-1]["doutb_bit"] == 1


def test_both_falling_is_not_valid(runs):
    assert runs[0]["valid"] == 0
    assert runs[0]["isvalid_peak_pct"] < 10


def test_neither_falling_stays_low(runs):
    assert runs[2]["valid"] == 0
    assert runs[2]["isvalid_peak_pct"] < 10


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        cells(AMPLIFIER, tmp_path / "pk_fault_detector.spice")
    # Without the detector's subcircuit ngspice stops, and the run fails with no figure
    with pytest.raises(RuntimeError, match="unknown subckt") as failed:
        fd.run(cells(AMPLIFIER), BENCH, "tt", params={"dir": 1})
    printed = [name for name in FIGURES if f"\n{name} " in str(failed.value)]
    print(f"detector read bench without the detector: {len(printed)} figures printed", flush=True)
    assert not printed, f"{printed} printed without the detector"


def test_rows_name_printed_figures():
    config = tomllib.loads((ROOT / "signoff" / "readpath.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "readpath.limits.toml").read_text())
    decks = {bench["name"]: ROOT / bench["deck"] for bench in config["bench"]}
    rows = [row for row in config["spec"] + limits["spec"] if row["figure"].split(".")[0] in ("detector", "detector_read")]
    assert {row["figure"].split(".")[0] for row in rows} == {"detector", "detector_read"}
    for row in rows:
        bench, figure = row["figure"].split(".")
        assert f"print {figure}\n" in decks[bench].read_text(), f"{row['name']}: {bench} never prints {figure}"
