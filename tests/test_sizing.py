"""Sizing: kit minimums, the 5 nm grid, stamping into the schematic, nothing written on refusal."""

import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from picketcells import sizing
from picketcells.sizing import Device, SizingError

ROOT = Path(__file__).resolve().parent.parent


def _amp(**change):
    """The sense amplifier's table with one device changed."""
    name = change.pop("name")
    return [replace(d, **change) if d.name == name else d for d in sizing.SENSE_AMP]


def _detector(**change):
    """The fault detector's table with one device changed."""
    name = change.pop("name")
    return [replace(d, **change) if d.name == name else d for d in sizing.FAULT_DETECTOR]


def test_table_passes():
    sizing.check(sizing.SENSE_AMP)


def test_length_just_below_minimum_is_refused():
    with pytest.raises(SizingError, match=r"MTAIL: l 0.125 um is below the kit minimum 0.13 um"):
        sizing.check(_amp(name="MTAIL", l_um=0.125))


def test_length_at_minimum_passes():
    sizing.check(_amp(name="MTAIL", l_um=0.13))


def test_finger_width_just_below_minimum_is_refused():
    # 0.29 um over 2 fingers is 0.145 um a finger, 5 nm under the minimum.
    with pytest.raises(SizingError, match=r"MON_1: finger width 0.145 um is below"):
        sizing.check(_amp(name="MON_1", w_um=0.29, ng=2))


def test_off_grid_size_is_refused():
    with pytest.raises(SizingError, match=r"MI_BL: l 0.402 um is off the 5 nm grid"):
        sizing.check(_amp(name="MI_BL", l_um=0.402))


def test_off_grid_finger_is_refused():
    # 1.005 um is on the grid; 0.5025 um a finger is not.
    with pytest.raises(SizingError, match=r"MLN_1: finger width 0.5025 um is off the 5 nm grid"):
        sizing.check(_amp(name="MLN_1", w_um=1.005, ng=2))


def test_garbled_fingers_and_kind_are_refused():
    with pytest.raises(SizingError, match="ng 0 is not a whole number"):
        sizing.check(_amp(name="MEQ", ng=0))
    with pytest.raises(SizingError, match="kind 'nfet'"):
        sizing.check(_amp(name="MEQ", kind="nfet"))


def test_stamp_writes_literal_sizes():
    sch = (ROOT / "xschem" / "pk_sense_amp.sch").read_text()
    out = sizing.stamp(sch, _amp(name="MTAIL", w_um=3.0, ng=3))
    block = re.search(r"name=MTAIL\n(.*?)\}", out, re.S).group(1)
    assert "w=3u" in block and "l=0.13u" in block and "ng=3" in block


def test_stamp_refuses_a_device_missing_from_the_schematic():
    sch = (ROOT / "xschem" / "pk_sense_amp.sch").read_text()
    extra = sizing.SENSE_AMP + [Device("MNEW", "nmos", 1.0, 0.13, 1, "test")]
    with pytest.raises(SizingError, match="not in the schematic: MNEW"):
        sizing.stamp(sch, extra)


def test_stamp_refuses_an_unknown_instance():
    sch = (ROOT / "xschem" / "pk_sense_amp.sch").read_text()
    with pytest.raises(SizingError, match="MTAIL: in the schematic but not in the sizing table"):
        sizing.stamp(sch, [d for d in sizing.SENSE_AMP if d.name != "MTAIL"])


def test_refusal_writes_nothing(tmp_path, monkeypatch, capsys):
    (tmp_path / "xschem").mkdir()
    shutil.copy(ROOT / "xschem" / "pk_sense_amp.sch", tmp_path / "xschem")
    before = (tmp_path / "xschem" / "pk_sense_amp.sch").read_text()
    monkeypatch.setitem(sizing.CELLS, "pk_sense_amp", _amp(name="MTAIL", l_um=0.1))
    out = tmp_path / "out"
    assert sizing.main(["--root", str(tmp_path), "--out", str(out)]) == 1
    assert "MTAIL: l 0.1 um is below the kit minimum" in capsys.readouterr().err
    assert not out.exists()
    assert (tmp_path / "xschem" / "pk_sense_amp.sch").read_text() == before


def test_missing_schematic_fails(tmp_path, capsys):
    assert sizing.main(["--root", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "schematic missing" in capsys.readouterr().err


def test_committed_views_match_the_table(tmp_path):
    assert sizing.main(["--root", str(ROOT), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "sizes.toml").read_text() == (ROOT / "sizes.toml").read_text()
    for cell in sizing.CELLS:
        print(f"committed schematic of {cell}")
        assert (tmp_path / "xschem" / f"{cell}.sch").read_text() == (
            ROOT / "xschem" / f"{cell}.sch"
        ).read_text()


def test_hand_offset_of_the_input_pair():
    # sqrt(2) x 3.9 mV um / sqrt(2.0 um x 0.4 um) = 6.17 mV for the first sizes; recompute by hand.
    by = {d.name: d for d in sizing.SENSE_AMP}
    area = by["MI_BL"].w_um * by["MI_BL"].l_um
    hand = 1.41421356 * 3.9 / math.sqrt(area)
    assert sizing.hand_predictions(sizing.SENSE_AMP)["input_pair_sigma_mv"] == pytest.approx(hand, rel=1e-6)


# Fault detector
def test_detector_table_passes():
    sizing.check(sizing.FAULT_DETECTOR)


def test_detector_length_just_below_minimum_is_refused():
    with pytest.raises(SizingError, match=r"MT_BLB: l 0.125 um is below the kit minimum 0.13 um"):
        sizing.check(_detector(name="MT_BLB", l_um=0.125))


def test_detector_finger_width_just_below_minimum_is_refused():
    # 0.29 um over 2 fingers is 0.145 um a finger.
    with pytest.raises(SizingError, match=r"MVN: finger width 0.145 um is below"):
        sizing.check(_detector(name="MVN", w_um=0.29, ng=2))


def test_detector_off_grid_size_is_refused():
    with pytest.raises(SizingError, match=r"MHR_BL: l 3.602 um is off the 5 nm grid"):
        sizing.check(_detector(name="MHR_BL", l_um=3.602))


def test_detector_schematic_missing_a_device_is_refused():
    sch = (ROOT / "xschem" / "pk_fault_detector.sch").read_text()
    instance = r"^C \{sg13g2_pr/sg13_lv_nmos\.sym\} [^{]*\{name=MKR_BLB\n[^}]*\}\n"
    cut, removed = re.subn(instance, "", sch, flags=re.M)
    assert removed == 1
    with pytest.raises(SizingError, match="not in the schematic: MKR_BLB"):
        sizing.stamp(cut, sizing.FAULT_DETECTOR)


def test_detector_unknown_instance_is_refused():
    sch = (ROOT / "xschem" / "pk_fault_detector.sch").read_text()
    with pytest.raises(SizingError, match="MSDN_BLB: in the schematic but not in the sizing table"):
        sizing.stamp(sch, [d for d in sizing.FAULT_DETECTOR if d.name != "MSDN_BLB"])


def test_detector_refusal_writes_nothing(tmp_path, monkeypatch, capsys):
    (tmp_path / "xschem").mkdir()
    for cell in sizing.CELLS:
        shutil.copy(ROOT / "xschem" / f"{cell}.sch", tmp_path / "xschem")
    before = {p.name: p.read_text() for p in (tmp_path / "xschem").iterdir()}
    monkeypatch.setitem(sizing.CELLS, "pk_fault_detector", _detector(name="MIS_BL", l_um=0.1))
    out = tmp_path / "out"
    assert sizing.main(["--root", str(tmp_path), "--out", str(out)]) == 1
    assert "MIS_BL: l 0.1 um is below the kit minimum" in capsys.readouterr().err
    assert not out.exists()
    assert {p.name: p.read_text() for p in (tmp_path / "xschem").iterdir()} == before
