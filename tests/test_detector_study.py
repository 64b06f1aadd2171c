"""Offset-storage study tools."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "benches" / "study" / "detector"
sys.path.insert(0, str(STUDY))

import forms  # noqa: E402
import hand  # noqa: E402
import passrule  # noqa: E402
import storage  # noqa: E402


# window edges
@pytest.mark.parametrize("values, ok", [
    ([15.01, 46.99], True),
    ([14.99, 30.0], False),
    ([30.0, 47.01], False),
    ([15.0, 30.0], False),
    ([30.0, 47.0], False),
    ([20.0, None], False),
])
def test_window_holds_strictly_inside_both_edges(values, ok):
    print(f"window 15 to 47 mV on {values}", flush=True)
    assert passrule.inside(values, 15.0, 47.0) is ok


@pytest.mark.parametrize("values", [[12.5, 40.5, 31.0], [40.5, 31.0, 12.5]])
def test_extremes_in_either_order(values):
    assert passrule.extremes(values) == (12.5, 40.5)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [1.0, "x"]])
def test_extremes_refuse_no_or_garbled_values(values):
    with pytest.raises(passrule.ResultError):
        passrule.extremes(values)


def one_fall(corner, dir2, kick_bl, kick_blb):
    return dict(corner=corner, dir1=9, dir2=dir2, kick_bl_mv=kick_bl, kick_blb_mv=kick_blb)


@pytest.mark.parametrize("larger", ["bl", "blb"])
def test_held_kick_takes_the_bitline_that_holds(larger):
    # dir +1: BLB falls, so BL holds; the falling line's figure must not be taken
    big, small = (9.0, 4.0) if larger == "bl" else (4.0, 9.0)
    reads = [one_fall("tt", 1, big, 30.0), one_fall("tt", -1, 30.0, small)]
    assert passrule.held_kick(reads) == max(big, small)
    reads = [one_fall("tt", 1, small, 30.0), one_fall("tt", -1, 30.0, big)]
    assert passrule.held_kick(reads) == max(big, small)


def settle_table(single, after_bl_fell, after_blb_fell):
    runs = []
    for corner in ("ss_cold", "ff_hot"):
        runs += [dict(corner=corner, first=0, bl=single, blb=single),
                 dict(corner=corner, first=1, bl=after_bl_fell, blb=after_bl_fell),
                 dict(corner=corner, first=-1, bl=after_blb_fell, blb=after_blb_fell)]
    return {"settle": runs}


@pytest.mark.parametrize("after_f, after_h, ok", [(21.9, 20.0, True), (22.1, 20.0, False),
                                                  (20.0, 17.9, False), (20.0, 18.1, True)])
def test_settling_within_2_mv_after_f_and_after_h(after_f, after_h, ok):
    verdict = passrule.settle(settle_table(20.0, after_f, after_h), "bl")
    assert verdict["pass"] is ok
    # BL's F is the read where BL fell: the same table read for BLB swaps F and H
    assert passrule.settle(settle_table(20.0, after_f, after_h), "blb")["ss_cold"] == (after_h - 20.0, after_f - 20.0)


def test_settling_fails_on_a_missing_run():
    table = settle_table(20.0, 20.0, 20.0)
    table["settle"] = [r for r in table["settle"] if r["first"] != -1]
    with pytest.raises(passrule.ResultError):
        passrule.settle(table, "bl")


@pytest.mark.parametrize("order", [(40.0, 55.0), (55.0, 40.0)])
def test_idle_names_the_worst_corner_in_either_order(order):
    table = {"idle": [dict(corner="ss_cold", i_vdd_ua=order[0], i_vpre_ua=0.0),
                      dict(corner="ff_hot", i_vdd_ua=order[1], i_vpre_ua=0.0)]}
    verdict = passrule.idle(table)
    assert verdict["worst_ua"] == 55.0
    assert verdict["corner"] == ("ss_cold" if order[0] > order[1] else "ff_hot")
    assert verdict["pass"] is False


def test_idle_just_inside_the_budget():
    table = {"idle": [dict(corner="ff_hot", i_vdd_ua=49.99, i_vpre_ua=0.0)]}
    assert passrule.idle(table)["pass"] is True


def test_sequences_count_a_wrong_second_read():
    reads = [dict(corner="ss_cold", dir1=1, dir2=0, valid=1.0), dict(corner="ss_cold", dir1=1, dir2=1, valid=1.0)]
    verdict = passrule.sequences({"reads": reads})
    assert verdict["wrong"] == [("ss_cold", 1, 0)] and verdict["pass"] is False


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(passrule.ResultError, match="missing"):
        passrule.load("autozero", tmp_path)


def test_garbled_results_file_fails(tmp_path):
    (tmp_path / "storage_autozero.json").write_text('{"window": [')
    with pytest.raises(passrule.ResultError, match="not JSON"):
        passrule.load("autozero", tmp_path)


def test_results_without_an_item_fail(tmp_path):
    (tmp_path / "storage_autozero.json").write_text(json.dumps({"window": [{}], "settle": [{}]}))
    with pytest.raises(passrule.ResultError, match="reads"):
        passrule.load("autozero", tmp_path)


def test_missing_step4_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(forms, "STEP4_NETLIST", tmp_path / "pk_fault_detector.spice")
    with pytest.raises(forms.FormError, match="missing"):
        forms.netlist("step4")


@pytest.mark.parametrize("name, size", [("MN", (0.14, 0.13, 1)), ("MN", (1.0, 0.12, 1)), ("MN", (1.003, 0.13, 1)),
                                        ("CIN", 1.13), ("RB", (0.45, 105.0))])
def test_sizes_under_the_kit_minimum_or_off_grid_fail(name, size):
    table = dict(forms.AUTOZERO, **{name: size})
    with pytest.raises(forms.FormError):
        forms.netlist("autozero", table)


def test_missing_size_fails():
    table = {k: v for k, v in forms.AUTOZERO.items() if k != "MAZ"}
    with pytest.raises(forms.FormError, match="MAZ"):
        forms.netlist("autozero", table)


def test_a_failed_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(storage, "RUNS", tmp_path)
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\n.control\nsource nofile.sp\nquit 1\n.endc\n.end\n")
    with pytest.raises(storage.RunError):
        storage.run(deck, storage.EMPTY_DETECTOR, "tt")


def test_a_threshold_run_without_a_figure_or_reason_fails(monkeypatch):
    monkeypatch.setattr(storage, "run", lambda *a, **k: {"_log": "window step: bl 0.03\n", "th_bl_mv": 30.0})
    with pytest.raises(storage.RunError, match="th_blb_mv"):
        storage.window(("autozero", "tt", None, 0))


def test_cap_value_against_the_kits_area_and_edge():
    # 2.7 um square: 1.5 fF/um2 x 7.29 um2 + 0.04 fF/um x 10.8 um
    assert forms.cmim_ff(2.7) == pytest.approx(11.367, abs=0.001)


def test_threshold_step_by_hand_against_the_simulation_at_tt():
    print("threshold of the auto-zeroed form at tt on schematic", flush=True)
    result = storage.window(("autozero", "tt", None, 0))
    simulated = (result["bl"] + result["blb"]) / 2
    by_hand = hand.step_mv("autozero")["threshold_mv"]
    print(f"hand {by_hand:.1f} mV, simulated {simulated:.1f} mV", flush=True)
    assert hand.agree(by_hand, simulated)
    assert not hand.agree(2 * by_hand, simulated) and not hand.agree(by_hand / 2, simulated)


@pytest.mark.parametrize("form", ["autozero", "preamp"])
def test_bias_current_by_hand_against_the_simulation(form):
    bias = hand.bias_ua(form)
    print(f"{form}: hand {bias['hand_ua']:.2f} uA, simulated {bias['simulated_ua']:.2f} uA", flush=True)
    assert hand.agree(bias["hand_ua"], bias["simulated_ua"])
    assert not hand.agree(2 * bias["hand_ua"], bias["simulated_ua"])


def test_chosen_files_match_their_generator(tmp_path):
    forms.write("autozero_high", tmp_path)
    for name in ("pk_fault_detector.spice", "sizes.toml"):
        assert (tmp_path / name).read_text() == (STUDY / "chosen" / name).read_text(), name


def test_chosen_sizes_name_every_instance_once():
    import tomllib
    table = tomllib.loads((STUDY / "chosen" / "sizes.toml").read_text())["pk_fault_detector"]
    assert len(table) == len(forms.devices("autozero_high"))
    assert {v["kind"] for v in table.values()} == {"nmos", "pmos", "cap_cmim", "rppd"}


def test_timing_without_its_figures_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(storage, "RUNS", tmp_path)
    monkeypatch.setattr(storage, "run", lambda *a, **k: {"_log": "", "connect_ps": 100.0})
    with pytest.raises(storage.RunError, match="fire_ps"):
        storage.timing(("autozero", "tt"))


def test_unknown_form_fails():
    with pytest.raises(forms.FormError, match="nokit"):
        forms.netlist("nokit")


def test_height_pitch_from_the_drawn_netlists():
    # 36.82 um + 121.12 um over 19 + 82 devices
    assert passrule.um_per_device() == pytest.approx(157.94 / 101, rel=1e-6)


def test_height_without_a_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(passrule, "NETLISTS", tmp_path)
    with pytest.raises(passrule.ResultError, match="missing"):
        passrule.height("autozero")
