"""The back-to-back bench (benches/backtoback.sp): a 50 mV read after a read of opposite data.

Runs the deck as signoff assembles it (benches/study/sa.py) on the study's chosen sizing e1 at
tt, one thread a run. The least SE-low time of e1 at tt is 149 ps on schematic
(docs/sizing.md, `python3 se_low.py e1 tt`); 400 ps is the time the interface states.
"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))
import sa  # noqa: E402
from candidates import CANDIDATES  # noqa: E402

BENCH = ROOT / "benches" / "backtoback.sp"
E1 = CANDIDATES["e1"]

pytestmark = pytest.mark.usefixtures("ngspice")


def second_read(d, t_low):
    return sa.read(E1["sizes"], "tt", d, params={"t_low": t_low}, conn=E1["conn"], drop=E1["drop"],
                   bench=BENCH)


@pytest.mark.parametrize("d", (1, -1))
def test_stated_se_low_time_reads_both_polarities(d):
    r = second_read(d, "400p")
    assert r.get("ok") == 1, r
    assert abs(r["dv_se_mv"] - 50.0) <= 0.5


@pytest.mark.parametrize("d", (1, -1))
def test_too_short_se_low_time_fails(d):
    # 20 ps is far under the least 149 ps: the old data's output is still high at the new SE.
    r = second_read(d, "20p")
    assert r.get("ok") == 0, r


def test_both_ends_settle_before_a_short_se_low_time_ends():
    # Held at both ends, the second differential is 50 mV even after only 100 ps of SE low.
    r = second_read(1, "100p")
    assert abs(r["dv_se_mv"] - 50.0) <= 0.5


def test_missing_load_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sa, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError, match="bitline_load.spice is missing"):
        sa.folder()
