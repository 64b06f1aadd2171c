"""Detector threshold bench."""
import math
import sys
from pathlib import Path

import pytest

from decks import patched, assert_plain_deck

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study" / "detector"))
import fd  # noqa: E402

BENCH = ROOT / "benches" / "detector.sp"
NETLIST = ROOT / "netlist" / "pk_fault_detector.spice"
SIDES = ("bl", "blb")

# A missing ngspice fails these tests (tests/conftest.py); it never skips them.
pytestmark = pytest.mark.usefixtures("ngspice")




def detector():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing: the detector bench has nothing to measure")
    return NETLIST.read_text()


def thresholds(bench=BENCH, params=None, label="as drawn"):
    run = fd.run(detector(), bench, "tt", params=params)
    found = {side: run.get(f"th_{side}_mv") for side in SIDES}
    print(f"detector bench, {label}: th_bl_mv {found['bl']}, th_blb_mv {found['blb']}", flush=True)
    return run


@pytest.fixture(scope="module")
def drawn():
    return thresholds()


def test_deck_has_title_and_control():
    assert_plain_deck(BENCH)


def test_prints_both_thresholds(drawn):
    for side in SIDES:
        assert f"th_{side}_mv" in drawn, f"no th_{side}_mv printed"
        assert 5 < drawn[f"th_{side}_mv"] < 120


def test_bisection_agrees_with_a_step_sweep(drawn):
    # The sweep's first F lies within 1 mV above the threshold, so compare with its bracket's middle.
    low = math.floor(min(drawn["th_bl_mv"], drawn["th_blb_mv"])) - 2
    high = math.ceil(max(drawn["th_bl_mv"], drawn["th_blb_mv"])) + 2
    swept = fd.run(detector(), BENCH, "tt",
                   params={"sweep": 1, "sweep_from": f"{low / 1e3:.3f}", "sweep_to": f"{high / 1e3:.3f}"})
    for side in SIDES:
        first = swept.get(f"th_{side}_swept_mv")
        print(f"detector sweep {low} to {high} mV: {side} first reads F at {first} mV", flush=True)
        assert first is not None, f"the {side} comparator never read F over {low} to {high} mV"
        assert first > low, f"the {side} comparator already read F at {low} mV, so the sweep holds no bracket"
        assert abs(drawn[f"th_{side}_mv"] - (first - 0.5)) <= 1.0


@pytest.mark.parametrize("shift_mv", [-10, 10])
def test_threshold_follows_the_vpre_pin(tmp_path, drawn, shift_mv):
    # The comparator samples its reference from the VPRE pin, so moving the pin by s against the
    # bitlines' precharge moves the bitline level that reads F by s; the bench reports -s.
    bench = patched(tmp_path, BENCH, "detector_vpre_shifted.patch")
    run = thresholds(bench, {"vpre_shift": f"{shift_mv / 1e3:.3f}"}, f"VPRE pin {shift_mv:+} mV")
    for side in SIDES:
        assert run[f"th_{side}_mv"] - drawn[f"th_{side}_mv"] == pytest.approx(-shift_mv, abs=2)


@pytest.mark.parametrize("shift_mv", [-200, 100])
def test_a_decision_that_never_changes_prints_nothing(tmp_path, shift_mv):
    # VPRE 200 mV low: no bitline level in the range reads F. VPRE 100 mV high: every level reads F.
    bench = patched(tmp_path, BENCH, "detector_vpre_shifted.patch")
    run = thresholds(bench, {"vpre_shift": f"{shift_mv / 1e3:.3f}"}, f"VPRE pin {shift_mv:+} mV")
    for side in SIDES:
        assert f"th_{side}_mv" not in run, f"th_{side}_mv printed with no change of decision in the range"
        assert f"the {side.upper()} comparator never changed its decision" in run["_log"]


def test_one_stuck_comparator_leaves_the_other_printed(tmp_path, drawn):
    run = thresholds(patched(tmp_path, BENCH, "detector_bl_tied_to_vpre.patch"), label="BL pin on VPRE")
    assert "th_bl_mv" not in run
    assert "the BL comparator never changed its decision" in run["_log"]
    assert run["th_blb_mv"] == pytest.approx(drawn["th_blb_mv"], abs=1)


def test_an_undecided_comparator_prints_nothing(tmp_path):
    # Read 50 ps after SE: neither output has risen, so no threshold may be reported.
    run = thresholds(patched(tmp_path, BENCH, "detector_read_too_early.patch"), label="read 50 ps after SE")
    for side in SIDES:
        assert f"th_{side}_mv" not in run, f"th_{side}_mv printed although neither output had risen"
        assert "under half VDD at the read time" in run["_log"]
