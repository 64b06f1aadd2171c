"""Offset bench."""
import sys
from pathlib import Path

import pytest

from decks import patched

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))
import offset  # noqa: E402
import sa  # noqa: E402

BENCH = ROOT / "benches" / "offset.sp"
NETLIST = ROOT / "netlist" / "pk_sense_amp.spice"
SEED = 7

pytestmark = pytest.mark.usefixtures("ngspice")




def vos(seed=None, netlist=NETLIST, bench=BENCH, params=None):
    run = sa.read(None, "tt", 1, seed=seed, netlist=netlist, bench=bench, params=params)
    print(f"offset bench seed {seed}: vos_mv {run.get('vos_mv')}", flush=True)
    return run


def test_bisection_agrees_with_a_step_sweep():
    run = vos(SEED)
    assert "vos_mv" in run, "the offset bench printed no vos_mv"
    swept = offset.flip_by_sweep(NETLIST, SEED, run["vos_mv"] - 6, run["vos_mv"] + 6)
    assert swept is not None, "DOUT never flipped in the sweep around the bisection's figure"
    assert abs(run["vos_mv"] - swept) <= 1.5


def test_a_wider_bl_input_moves_the_offset_negative(tmp_path):
    # A wider MI_BL pulls sn down harder, so DOUT reads 1 with BL below BLB.
    base = vos()["vos_mv"]
    wide = vos(netlist=patched(tmp_path, NETLIST, "offset_wide_bl_input.patch"))["vos_mv"]
    assert wide < base - 2


@pytest.mark.parametrize("shift_mv, found", [(60, True), (68, False), (-60, True), (-68, False)])
def test_only_a_bracketed_decision_prints(tmp_path, shift_mv, found):
    # Shifting BL up by s moves the flip point to about -s, near or past the search's end.
    bench = patched(tmp_path, BENCH, "offset_bl_shifted.patch")
    run = vos(bench=bench, params={"bl_shift": f"{shift_mv / 1e3:.3f}"})
    assert ("vos_mv" in run) == found
    if found:
        assert run["vos_mv"] == pytest.approx(-shift_mv, abs=3)
