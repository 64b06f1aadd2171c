"""Pi load against a 32-section ladder."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "study" / "pi_vs_ladder.sp"
LOAD = ROOT / "benches" / "bitline_load.spice"
RUN_DIR = ROOT / "build" / "pi_ladder"
KICK_TOL = 0.10
T50_TOL = 0.05
KEYS = ("rbl_ohm", "cbl_ff", "kick_pi_mv", "kick_rc4_mv", "kick_ladder_mv",
        "t50_pi_ps", "t50_rc4_ps", "t50_ladder_ps")


@pytest.fixture(scope="module")
def figures():
    ngspice = shutil.which("ngspice")
    if not ngspice:
        pytest.fail("ngspice is not on PATH")
    for path in (DECK, LOAD):
        if not path.is_file():
            pytest.fail(f"{path} does not exist")
    if RUN_DIR.exists():
        shutil.rmtree(RUN_DIR)
    RUN_DIR.mkdir(parents=True)
    proc = subprocess.run([ngspice, "-b", str(DECK)], cwd=RUN_DIR, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (RUN_DIR / "ngspice.log").write_text(proc.stdout + proc.stderr)
    assert proc.returncode == 0, f"ngspice failed; see {RUN_DIR / 'ngspice.log'}"
    values = {}
    for key in KEYS:
        m = re.search(rf"^pk_{key} ([-+0-9.eE]+)\s*$", proc.stdout, re.MULTILINE)
        assert m, f"ngspice printed no pk_{key} line; see {RUN_DIR / 'ngspice.log'}"
        values[key] = float(m.group(1))
    lines = [f"# written by tests/test_pi_ladder.py from {DECK.relative_to(ROOT)}"]
    lines += [f"{key} = {values[key]:.4g}" for key in KEYS]
    (RUN_DIR / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return values


def test_deck_read_the_load_file(figures):
    param = re.search(r"^\.param rbl=(\S+) cbl_min=(\S+)f cbl_max=(\S+)f$", LOAD.read_text(), re.MULTILINE)
    assert param, f"{LOAD} has no .param line"
    assert figures["rbl_ohm"] == pytest.approx(float(param.group(1)), rel=1e-3)
    assert figures["cbl_ff"] == pytest.approx(float(param.group(2)), rel=1e-3)


def test_pi_fifty_mv_time_holds(figures):
    assert figures["t50_pi_ps"] == pytest.approx(figures["t50_ladder_ps"], rel=T50_TOL)


# A listed miss ("Review table", row L4): the locked read bench uses the pi, which reads a
# 20 ps kick about half low against the ladder on the drawn load (53 %, "Bitline load", section
# Pi against a ladder). The case stays in and is expected to fail while the bench keeps the pi.
@pytest.mark.xfail(strict=True, reason="listed miss: the pi load understates a 20 ps kick")
def test_pi_kick_holds(figures):
    assert figures["kick_pi_mv"] == pytest.approx(figures["kick_ladder_mv"], rel=KICK_TOL), (
        f"pi kick {figures['kick_pi_mv']:.2f} mV against ladder {figures['kick_ladder_mv']:.2f} mV")


def test_rc4_candidate_holds(figures):
    assert figures["kick_rc4_mv"] == pytest.approx(figures["kick_ladder_mv"], rel=KICK_TOL)
    assert figures["t50_rc4_ps"] == pytest.approx(figures["t50_ladder_ps"], rel=T50_TOL)
