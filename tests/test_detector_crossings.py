"""Fault detector at the corner crossings"""
import math
import re
from pathlib import Path

import pytest

from picketcells import crossings as x

CASES = Path(__file__).resolve().parent / "cases"
DECIDED = (CASES / "detector_run_decided.txt").read_text()
BL_UNDECIDED = (CASES / "detector_run_bl_undecided.txt").read_text()
BL_LINE = DECIDED.splitlines()[-3]


def corner(name="ss_hot_bcs", wiring="bcs", locked=False):
    return x.Corner(name, "ss", 1.08, 125.0, wiring, locked)


def result(bl, blb, name="ss_hot_bcs", wiring="bcs", locked=False, nominal=None):
    styled = {"th_bl_mv": bl, "th_blb_mv": blb}
    return x.DetectorCorner(corner(name, wiring, locked), nominal or styled, styled)


# ---------------------------------------------------------------- the bench's figures

def test_both_thresholds_are_read():
    print("detector crossings: reading a decided run", flush=True)
    assert x.thresholds(DECIDED, "run") == {"th_bl_mv": 26.25, "th_blb_mv": 32.25}


def test_a_comparator_that_did_not_decide_reads_none():
    found = x.thresholds(BL_UNDECIDED, "run")
    assert found == {"th_bl_mv": None, "th_blb_mv": 32.25}
    assert x.window_margin(found["th_bl_mv"]) == -math.inf
    assert x.window_faults(found) == ["BL comparator not decided"]


@pytest.mark.parametrize("text, words", [
    ("", "0 'th_bl_mv' lines and 0 notes"),
    (DECIDED.replace(BL_LINE + "\n", ""), "0 'th_bl_mv' lines and 0 notes"),
    (DECIDED.replace(BL_LINE, BL_LINE + "\n" + BL_LINE), "2 'th_bl_mv' lines"),
    (BL_UNDECIDED.replace("th_blb_mv = 3.2250000000e+01", "th_bl_mv = 3.0e+01\nth_blb_mv = 3.2e+01"),
     "1 'th_bl_mv' lines and 1 notes"),
    (DECIDED.replace("th_blb_mv = 3.2250000000e+01", "th_blb_mv = nan"), "not finite"),
    (DECIDED.replace("th_blb_mv = 3.2250000000e+01", "th_blb_mv = high"), "not a number"),
    (DECIDED.splitlines()[0] + "\n", "0 'th_bl_mv' lines"),
])
def test_a_garbled_or_cut_run_log_fails(text, words):
    with pytest.raises(x.CrossingError, match=words):
        x.thresholds(text, "run")


def test_a_missing_run_log_fails(tmp_path):
    with pytest.raises(x.CrossingError, match="run.log does not exist"):
        x.thresholds(x.run_log(tmp_path), tmp_path)


# ---------------------------------------------------------------- the window

@pytest.mark.parametrize("value, fails", [
    (49.99, False), (50.0, True), (50.01, True), (0.01, False), (0.0, True), (-0.01, True)])
def test_a_threshold_just_past_an_edge_fails(value, fails):
    assert bool(x.window_faults({"th_bl_mv": value, "th_blb_mv": 30.0})) == fails
    assert bool(x.window_faults({"th_bl_mv": 30.0, "th_blb_mv": value})) == fails


def test_the_margin_is_to_the_nearer_edge():
    assert x.window_margin(x.HELD_KICK_MV) == pytest.approx(0.0)
    assert x.window_margin(29.5) == pytest.approx(20.5)
    assert x.window_margin(45.0) == pytest.approx(5.0)
    assert x.window_margin(5.0) == pytest.approx(-4.0)
    assert x._edge("th_bl_mv", 12.0) == "BL, kick"
    assert x._edge("th_blb_mv", 46.0) == "BLB, 50 mV"


def test_own_wiring_is_judged_only_where_it_differs():
    assert result(30.0, 31.0, nominal={"th_bl_mv": 30.0, "th_blb_mv": 51.0}).faults() == [
        "th_blb_mv 51.00 mV outside 0 to 50 mV on signoff's extraction"]
    assert result(None, 31.0, nominal={"th_bl_mv": 30.0, "th_blb_mv": 31.0}).faults() == [
        "BL comparator not decided at bcs wiring"]
    assert result(30.0, 31.0, wiring="nom").faults() == []


# ---------------------------------------------------------------- the least margin

@pytest.mark.parametrize("order", [(20.0, 45.0), (45.0, 20.0)])
def test_the_least_margin_is_picked_in_either_order(order):
    results = {"a": result(order[0], 30.0, "a"), "b": result(order[1], 30.0, "b")}
    margins = {name: r.margins() for name, r in results.items()}
    assert x.least(margins) == ("a" if order[0] == 45.0 else "b", "th_bl_mv", pytest.approx(5.0))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_a_comparator_that_did_not_decide_is_the_least(order):
    results = {"a": result(30.0, None, "a"), "b": result(10.0, 30.0, "b")}
    margins = {name: results[name].margins() for name in order}
    assert x.least(margins) == ("a", "th_blb_mv", -math.inf)


# ---------------------------------------------------------------- the table and exit

@pytest.fixture
def planted(monkeypatch, tmp_path):
    results = {"ss_cold_hv": result(25.75, 31.25, "ss_cold_hv", "wcs"),
               "ff_hot_lv": result(46.25, 33.0, "ff_hot_lv", "bcs"),
               "ss_hot": result(28.0, None, "ss_hot", "wcs", locked=True)}

    class Edit:
        ratios = {"C": (1.1, 1.0, 1.2), "R": (1.4,)}

    monkeypatch.setattr(x, "run_detector", lambda *args: (results, {"wcs": Edit()}))
    return results, tmp_path


def test_the_table_names_the_least_and_the_command_fails(planted, capsys):
    results, build = planted
    print("detector crossings: a planted run with one corner not decided", flush=True)
    assert x.main(["detector", "--build", str(build)]) == 1
    text = (build / "pk_fault_detector.md").read_text()
    assert "| ff_hot_lv | crossing | ss | 1.08 | 125 | bcs | 46.25 | 33.00 | 46.25 | 33.00 | 3.75 | BL, 50 mV |" in text
    assert "| crossings | 3.75 | ff_hot_lv | BL, 50 mV |" in text
    assert "| locked corners | not decided | ss_hot | BLB, not decided |" in text
    err = capsys.readouterr().err
    assert "FAILS: ss_hot: BLB comparator not decided on signoff's extraction" in err
    assert "FAILS: ss_hot: BLB comparator not decided at wcs wiring" in err


def test_a_clean_run_exits_zero(planted):
    results, build = planted
    results["ss_hot"] = result(28.0, 34.0, "ss_hot", "wcs", locked=True)
    assert x.main(["detector", "--build", str(build)]) == 0


# ---------------------------------------------------------------- pieces of a style's network

DEVICES = {"X1": ("a_1.t0", "n_2.t0", "n_3.t1", "vss.t0"), "X2": ("a_1.t1", "n_2.t1", "n_3.t0", "vss.t1")}
NOMINAL = [("n_3", "n_3.n0", 1.0), ("n_3.n0", "n_3.t0", 2.0), ("n_3.n0", "n_3.t1", 3.0)]


def test_terminal_pieces_take_their_nominal_names():
    # This style numbers n_3's two terminals the other way round
    style_devices = {"X1": ("a_1.t0", "n_2.t0", "n_3.t0", "vss.t0"), "X2": ("a_1.t1", "n_2.t1", "n_3.t1", "vss.t1")}
    style = [("n_3", "n_3.n0", 1.5), ("n_3.n0", "n_3.t1", 2.5), ("n_3.n0", "n_3.t0", 3.5)]
    assert x.align_pieces(NOMINAL, DEVICES, style, style_devices, "style") == [
        ("n_3", "n_3.n0", 1.5), ("n_3.n0", "n_3.t0", 2.5), ("n_3.n0", "n_3.t1", 3.5)]


@pytest.mark.parametrize("style, style_devices, words", [
    ([("n_3", "n_3.t0", 1.0), ("n_3.n0", "n_3.t0", 2.0), ("n_3.n0", "n_3.t1", 3.0)], DEVICES, "join other pieces"),
    (NOMINAL, {"X1": DEVICES["X1"]}, "devices differ"),
    (NOMINAL, dict(DEVICES, X2=("a_1.t1", "n_2.t1", "a_1.t0", "vss.t1")), "has a_1.t0 where"),
    (NOMINAL, dict(DEVICES, X2=("a_1.t1", "n_2.t1", "n_3.t1", "vss.t1")), "piece n_3.t1 is both"),
])
def test_a_style_unlike_the_nominal_pass_fails(style, style_devices, words):
    with pytest.raises(x.CrossingError, match=words):
        x.align_pieces(NOMINAL, DEVICES, style, style_devices, "style")


# ---------------------------------------------------------------- a port labelled at both ends

def layout(path, texts):
    import klayout.db as db
    top = db.Layout()
    cell = top.create_cell("top")
    for string, x_nm, y_nm in texts:
        cell.shapes(top.layer(30, 25)).insert(db.Text(string, db.Trans(x_nm, y_nm)))
    top.write(str(path))
    return path


def test_a_port_with_two_labels_takes_the_node_of_the_nominal_pass(tmp_path):
    own = layout(tmp_path / "own.gds", [("BL", 0, 0), ("BL", 0, 9000), ("VSS", 500, 0)])
    flat = layout(tmp_path / "flat.gds", [("label17x", 0, 0), ("label18x", 0, 9000), ("label0x", 500, 0)])
    assert x.label_names(flat, own, {"label17x", "label0x", "a_1"}) == {"BL": "label17x", "VSS": "label0x"}
    with pytest.raises(x.CrossingError, match=r"port BL has labels \['label17x', 'label18x'\], and nothing"):
        x.label_names(flat, own)
    with pytest.raises(x.CrossingError, match="none of them a node"):
        x.label_names(flat, own, {"label0x"})


# ---------------------------------------------------------------- signoff's exit

def test_only_the_rows_read_here_may_go_unmeasured_besides_the_pending(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "signoff"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho 'row detector_th_bl, not measured: 1 of 17 runs gave no value'\nexit 1\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:/usr/bin:/bin")
    out = tmp_path / "sim"
    assert x.signoff_sim(["detector"], ["tt"], out, pending=set(), unread=("detector_th_bl",)) == out / "spec"
    with pytest.raises(x.CrossingError, match="not pending: detector_th_bl"):
        x.signoff_sim(["detector"], ["tt"], out, pending=set(), unread=("detector_th_blb",))


@pytest.mark.parametrize("again, fails", [(DECIDED, False), (BL_UNDECIDED, True)])
def test_the_rerun_check_holds_thresholds_against_signoffs(monkeypatch, tmp_path, again, fails):
    monkeypatch.setattr(x, "run_log", lambda folder: DECIDED)
    monkeypatch.setattr(x, "rerun", lambda folder, dest, spiceinit, edit: again)
    check = lambda: x.check_rerun(tmp_path, None, tmp_path / "again", None, x.thresholds, tuple(x.THRESHOLDS))
    if fails:
        with pytest.raises(x.CrossingError, match="th_bl_mv None against"):
            check()
    else:
        check()


def test_the_rerun_check_catches_a_shifted_threshold(monkeypatch, tmp_path):
    shifted, n = re.subn(r"^th_bl_mv = \S+$", "th_bl_mv = 2.6750000000e+01", DECIDED, flags=re.MULTILINE)
    assert n == 1
    monkeypatch.setattr(x, "run_log", lambda folder: DECIDED)
    monkeypatch.setattr(x, "rerun", lambda folder, dest, spiceinit, edit: shifted)
    with pytest.raises(x.CrossingError, match="th_bl_mv 26.75 against signoff's 26.25"):
        x.check_rerun(tmp_path, None, tmp_path / "again", None, x.thresholds, tuple(x.THRESHOLDS))
