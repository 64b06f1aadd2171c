"""Corner crossings."""
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from picketcells import crossings as x

ROOT = Path(__file__).resolve().parents[1]
LIMITS = {"delay": 250.0, "kickback_bl": 15.0, "kickback_blb": 15.0, "offset_sigma": 12.0}
LOCKED = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
"""
CROSSING = """
[[corner]]
name = "ss_hot_bcs"
process = "ss"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"
"""


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def read_figures(delay=200.0, kick=5.0, margin=100.0, losing=0.2, ok=1):
    return dict(ok=ok, margin_mv=margin, delay_ps=delay, kick_bl_mv=kick, kick_blb_mv=kick / 2,
                dout_top=losing, doutb_top=losing)


def amp_corner(delay=200.0, kick=5.0, ok=1, back_ok=1):
    corner = x.Corner("ss_hot_bcs", "ss", 1.08, 125.0, "bcs", False)
    figs = {d: read_figures(delay, kick, ok=ok) for d in (1, -1)}
    return x.AmpCorner(corner, figs, figs, {d: dict(ok=back_ok, margin_mv=100.0) for d in (1, -1)})


# ---------------------------------------------------------------- corners

def test_the_committed_crossings():
    print("crossings: reading signoff/crossings.toml", flush=True)
    crossings, locked = x.read_corners()
    found = {(c.name, c.process, c.vdd, c.temp, c.wiring) for c in crossings}
    assert found == {
        ("ss_cold_hv", "ss", 1.32, -40, "wcs"), ("ff_hot_lv", "ff", 1.08, 125, "bcs"),
        ("sf_cold_lv", "sf", 1.08, -40, "nom"), ("sf_hot_lv", "sf", 1.08, 125, "nom"),
        ("fs_cold_lv", "fs", 1.08, -40, "nom"), ("fs_hot_lv", "fs", 1.08, 125, "nom"),
        ("ss_cold_bcs", "ss", 1.08, -40, "bcs"), ("ss_hot_bcs", "ss", 1.08, 125, "bcs"),
        ("ff_cold_wcs", "ff", 1.32, -40, "wcs"), ("ff_hot_wcs", "ff", 1.32, 125, "wcs")}
    assert [c.name for c in locked] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
    assert not any(c.locked for c in crossings) and all(c.locked for c in locked)


def test_the_crossings_configuration_validates():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    done = subprocess.run(["signoff", "validate", "signoff/crossings.toml"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, flush=True)
    assert done.returncode == 0


@pytest.mark.parametrize("text, words", [
    (None, "cannot read"),
    ("[[corner]\nname = ", "cannot read"),
    ("", "has no [[corner]]"),
    (CROSSING.replace('cap = "bcs"', 'cap = "wcs"'), "needs both alike"),
    (CROSSING.replace('"bcs"', '"typ"'), "not one of"),
    (CROSSING.replace("ss_hot_bcs", "ss_hot"), "used twice: ss_hot"),
    (CROSSING.replace("vdd = 1.08", 'vdd = "high"'), "lacks name, process, vdd or temp"),
    (CROSSING.replace("vdd = 1.08\n", ""), "lacks name, process, vdd or temp"),
    (CROSSING.replace('process = "ss"', 'process = "sss"'), "process sss, not one of"),
])
def test_a_bad_crossings_file_fails(tmp_path, text, words):
    config = tmp_path / "crossings.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(x.CrossingError, match=words.replace("[", r"\[")):
        x.read_corners(config, write(tmp_path, "limits.toml", LOCKED))


def test_a_crossings_file_that_is_not_text_fails(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_bytes(b"\xff\xfe[[corner]]\n")
    with pytest.raises(x.CrossingError, match="cannot read"):
        x.read_corners(config, write(tmp_path, "limits.toml", LOCKED))


def test_a_limits_file_without_the_row_fails(tmp_path):
    limits = write(tmp_path, "limits.toml", '[[spec]]\nname = "delay"\nmax = 250\n')
    assert x.read_limits(limits, ("delay",)) == {"delay": 250.0}
    with pytest.raises(x.CrossingError, match="no row kickback_bl"):
        x.read_limits(limits, ("delay", "kickback_bl"))


# ---------------------------------------------------------------- runs and figures

def test_figures_are_read_once_each():
    text = "t_se50 = 7.1e-10\nok = 1.0\ndoutb_top = 2.9e-01 at= 8.3e-10\n"
    assert x.figures(text, ("ok", "doutb_top"), "here") == {"ok": 1.0, "doutb_top": 0.29}


@pytest.mark.parametrize("text, words", [
    ("ok = 1\n", "0 'delay_ps' lines"),
    ("ok = 1\ndelay_ps = 200\ndelay_ps = 201\n", "2 'delay_ps' lines"),
    ("ok = 1\ndelay_ps = fast\n", "not a number"),
    ("ok = 1\ndelay_ps = nan\n", "not finite"),
])
def test_a_missing_or_garbled_figure_fails(text, words):
    with pytest.raises(x.CrossingError, match=words):
        x.figures(text, ("ok", "delay_ps"), "run")


@pytest.mark.parametrize("order", [("ss_hot", "ss_hot_bcs"), ("ss_hot_bcs", "ss_hot")])
def test_a_run_folder_takes_the_longest_corner_name(order):
    assert x.split_run("ss_hot_bcs_dir_-1_sample_3", order) == ("ss_hot_bcs", {"dir": -1, "sample": 3})
    assert x.split_run("ss_hot_dir_1_ladder_1", order) == ("ss_hot", {"dir": 1, "ladder": 1})
    assert x.split_run("ss_hot_bcs", order) == ("ss_hot_bcs", {})
    assert x.split_run("ss_hot", order) == ("ss_hot", {})


@pytest.mark.parametrize("name", ["tt_dir_1", "ss_hot_dir", "ss_hot_dir_up"])
def test_a_run_folder_that_cannot_be_read_fails(name):
    with pytest.raises(x.CrossingError):
        x.split_run(name, ("ss_hot",))


def test_a_missing_bench_folder_or_log_fails(tmp_path):
    with pytest.raises(x.CrossingError, match="signoff ran no read bench"):
        x.runs(tmp_path, "read", ("ss_hot",))
    (tmp_path / "read" / "ss_hot_dir_1").mkdir(parents=True)
    (corner, params, folder), = x.runs(tmp_path, "read", ("ss_hot",)).values()
    with pytest.raises(x.CrossingError, match="run.log does not exist"):
        x.run_log(folder)


def test_only_rows_open_in_the_pending_list_may_go_unmeasured(tmp_path):
    pending = write(tmp_path, "pending", "readpath:spec:valid_on_read     not met yet\n"
                                         "readpath:spec:delay_mismatch    tool: signoff runs no wiring corner\n"
                                         "unbuilt:cell:pk_sense_slice  later\n")
    open_rows = x.pending_rows(pending)
    assert open_rows == {"valid_on_read"}
    log = "row valid_on_read, not measured: 80 of 80 runs gave no value\n"
    x.accept(1, log, open_rows, "log")
    with pytest.raises(x.CrossingError, match="not pending: delay"):
        x.accept(1, log + "row delay, not measured: 2 of 2 runs\n", open_rows, "log")
    with pytest.raises(x.CrossingError, match="not pending: delay_mismatch"):
        x.accept(1, log + "row delay_mismatch, not measured: 80 of 80 runs\n", open_rows, "log")
    with pytest.raises(x.CrossingError, match="exit 1"):
        x.accept(1, "row delay, missed\n", open_rows, "log")
    with pytest.raises(x.CrossingError, match="exit 2"):
        x.accept(2, log, open_rows, "log")
    with pytest.raises(x.CrossingError, match="cannot read"):
        x.pending_rows(tmp_path / "none")


# ---------------------------------------------------------------- wiring

def test_a_star_is_reduced_to_its_mesh():
    star = [("a", "m", 1.0), ("b", "m", 2.0), ("d", "m", 4.0)]
    reduced = x.reduce_network(star, {"a", "b", "d"})
    total = 1 / 1.0 + 1 / 2.0 + 1 / 4.0
    assert reduced == {frozenset(("a", "b")): pytest.approx(1.0 * 2.0 * total),
                       frozenset(("a", "d")): pytest.approx(1.0 * 4.0 * total),
                       frozenset(("b", "d")): pytest.approx(2.0 * 4.0 * total)}


def test_a_chain_is_reduced_to_its_sum():
    chain = [("a", "m", 1.0), ("m", "n", 2.0), ("n", "b", 4.0)]
    assert x.reduce_network(chain, {"a", "b"}) == {frozenset(("a", "b")): pytest.approx(7.0)}


def test_a_negative_resistor_fails():
    with pytest.raises(x.CrossingError, match="not positive"):
        x.reduce_network([("a", "b", -1.0)], {"a", "b"})


def test_a_piece_splits_into_net_and_magic_node():
    assert x.split_piece("snb__a_337_6430t12") == ("snb", "a_337_6430", "a_337_6430.t12")
    assert x.split_piece("BL__label7xn1") == ("BL", "label7x", "label7x.n1")
    assert x.split_piece("tail") == ("tail", None, None)
    with pytest.raises(x.CrossingError, match="no Magic node"):
        x.split_piece("snb__a_337_6430")


def test_the_style_goes_after_the_expand_line():
    assert x.styled_script("load flat\nexpand\nextract all\n", "ngspice(hrhc)") == (
        "load flat\nexpand\nextract style ngspice(hrhc)\nextract all\n")
    for script in ("load flat\nextract all\n", "expand\nexpand\n"):
        with pytest.raises(x.CrossingError, match="'expand' lines"):
            x.styled_script(script, "ngspice()")


TABLES = {
    "devices": {"X1": ("a_1.t0", "label1x.t0", "a_2.t0", "label0x.t0")},
    ("nom", "R"): [("a_2.t0", "a_2.n0", 10.0), ("a_2.n0", "a_2.t1", 20.0), ("a_2.n0", "a_2.t2", 40.0)],
    ("wcs", "R"): [("a_2.t0", "a_2.n0", 15.0), ("a_2.n0", "a_2.t1", 20.0), ("a_2.n0", "a_2.t2", 80.0)],
    ("nom", "C"): {frozenset(("a_2", "label0x")): 4e-15, frozenset(("a_1", "label1x")): 1e-15},
    ("wcs", "C"): {frozenset(("a_2", "label0x")): 5e-15, frozenset(("a_1", "label1x")): 1.1e-15},
}
PORTS = {"VSS": "label0x", "SE": "label1x"}


def small_netlist(r_t0_t1=None, c_tail=4e-15):
    # The star at a_2.n0 is eliminated, as signoff's netlist does
    mesh = {frozenset(("t0", "t1")): 10.0 * 20.0 * (1 / 10 + 1 / 20 + 1 / 40),
            frozenset(("t0", "t2")): 10.0 * 40.0 * (1 / 10 + 1 / 20 + 1 / 40),
            frozenset(("t1", "t2")): 20.0 * 40.0 * (1 / 10 + 1 / 20 + 1 / 40)}
    return "\n".join([
        ".subckt pk_sense_amp SE VSS",
        "X1 sn SE__label1xt0 tail VSS__label0xt0 sg13_lv_nmos w=1u l=0.13u pre_layout=0",
        f"Rw1 tail tail__a_2t1 {r_t0_t1 or mesh[frozenset(('t0', 't1'))]!r}",
        f"Rw2 tail tail__a_2t2 {mesh[frozenset(('t0', 't2'))]!r}",
        f"Rw3 tail__a_2t1 tail__a_2t2 {mesh[frozenset(('t1', 't2'))]!r}",
        f"Cw1 tail VSS {c_tail / 2!r}",
        f"Cw2 tail__a_2t1 VSS {c_tail / 2!r}",
        "Cw3 sn SE 1e-15",
        ".ends", ""])


def test_each_wire_moves_by_its_own_ratio():
    edit = x.wiring_edit(TABLES, "wcs", PORTS)
    assert edit.ratios["C"] == pytest.approx((6.1 / 5, 1.1, 1.25))
    assert edit.ratios["R"] == pytest.approx((115 / 70,))
    lines = {line.split()[0]: line.split() for line in edit(small_netlist()).splitlines() if line[:2] in ("Rw", "Cw")}
    total = 1 / 15 + 1 / 20 + 1 / 80
    assert float(lines["Rw1"][3]) == pytest.approx(15 * 20 * total)
    assert float(lines["Rw2"][3]) == pytest.approx(15 * 80 * total)
    assert float(lines["Rw3"][3]) == pytest.approx(20 * 80 * total)
    assert float(lines["Cw1"][3]) == pytest.approx(2.5e-15)
    assert float(lines["Cw2"][3]) == pytest.approx(2.5e-15)
    assert float(lines["Cw3"][3]) == pytest.approx(1.1e-15)


def test_the_nominal_edit_changes_no_value():
    text = small_netlist()
    edited = x.wiring_edit(TABLES, "nom", PORTS)(text)
    for before, after in zip(text.splitlines(), edited.splitlines()):
        if before[:2] in ("Rw", "Cw"):
            assert float(after.split()[3]) == pytest.approx(float(before.split()[3]), rel=1e-12)


@pytest.mark.parametrize("netlist, words", [
    (small_netlist(r_t0_t1=36.0), "is not .* of the nominal pass"),
    (small_netlist(c_tail=3e-15), "add to"),
    (small_netlist().replace("Cw3 sn SE", "Cw3 sn VSS"), "no nominal pair"),
    (small_netlist().replace("Cw3 sn SE", "Cw3 sn X_BL"), "names no Magic node"),
    (small_netlist().replace("X1 ", "X9 "), "device X9 is not in the nominal pass"),
    (small_netlist().replace("Cw3 sn SE 1e-15", "Cw3 sn SE lots"), "not a number"),
    (".subckt a\n.ends\n", "no wire capacitor"),
])
def test_a_netlist_unlike_the_nominal_pass_fails(netlist, words):
    with pytest.raises(x.CrossingError, match=words):
        x.wiring_edit(TABLES, "wcs", PORTS)(netlist)


def test_labels_without_a_layout_fail(tmp_path):
    with pytest.raises(x.CrossingError, match="does not exist"):
        x.label_names(tmp_path / "flat.gds", ROOT / "build" / "gds" / f"{x.AMP}.gds")


def test_a_missing_extraction_script_fails(tmp_path):
    with pytest.raises(x.CrossingError, match="extract.tcl does not exist"):
        x.extract_styles(tmp_path, "wcs", tmp_path / "build")


# ---------------------------------------------------------------- margins and the pick

def test_margins_from_hand_figures():
    margins = x.read_margins(read_figures(delay=200, kick=6, margin=54, losing=0.27), 1, 1.08, LIMITS)
    assert margins["delay"] == pytest.approx(0.2)
    assert margins["kick_bl"] == pytest.approx(0.6)
    assert margins["kick_blb"] == pytest.approx(0.8)
    assert margins["outputs"] == pytest.approx(0.5)
    assert margins["losing"] == pytest.approx(0.5)


def test_the_losing_output_follows_the_direction():
    figs = dict(read_figures(), dout_top=0.1, doutb_top=0.5)
    assert x.read_margins(figs, 1, 1.0, LIMITS)["losing"] == pytest.approx(0.0)
    assert x.read_margins(figs, -1, 1.0, LIMITS)["losing"] == pytest.approx(0.8)


@pytest.mark.parametrize("order", [(0.10, 0.30), (0.30, 0.10)])
def test_the_least_margin_is_picked_in_either_order(order):
    margins = {"a": {"delay": order[0], "kick_bl": 0.5}, "b": {"delay": order[1], "losing": 0.4}}
    assert x.least(margins) == ("a" if order[0] < order[1] else "b", "delay", 0.10)


def test_a_tie_goes_to_the_first_and_nothing_to_pick_fails():
    assert x.least({"a": {"delay": 0.2}, "b": {"delay": 0.2}})[0] == "a"
    with pytest.raises(x.CrossingError, match="no margins"):
        x.least({})


@pytest.mark.parametrize("delay, kick, faults", [
    (249.99, 14.99, 0), (250.01, 5.0, 2), (200.0, 15.01, 2)])
def test_a_crossing_just_past_a_limit_fails(delay, kick, faults):
    assert len(amp_corner(delay, kick).faults(LIMITS)) == faults


def test_a_read_or_back_to_back_not_ok_fails():
    assert len(amp_corner(ok=0).faults(LIMITS)) == 2
    assert len(amp_corner(back_ok=0).faults(LIMITS)) == 2


def test_offset_or_mismatch_just_past_the_limit_fails():
    result = {"ss_hot_bcs": amp_corner()}
    # Sample sigma of (-a, a, -a, a) is a x 2 / sqrt 3: this set sits on 12 mV
    good = [12.0 * math.sqrt(3) / 2 * s for s in (-1, 1, -1, 1)]
    assert not x.amp_faults(result, (good, [v * 0.999 for v in good]), ({}, {}), LIMITS)
    assert x.amp_faults(result, (good, [v * 1.001 for v in good]), ({}, {}), LIMITS)
    slow = {("ss_hot", 1, 7): read_figures(delay=250.01)}
    assert x.amp_faults(result, (good, [v * 0.9 for v in good]), (slow, slow), LIMITS) == [
        "ss_hot dir +1 sample 7: ok 1, delay 250.01 ps"]


# ---------------------------------------------------------------- a rerun against signoff

# Ratio of each resistance rule of the kit's Magic styles to the nominal one
# (ihp-sg13g2-extract.tech: metal1 110, 135, 85; metal2 to metal5 88, 103, 73; diffusion contact
# 17000, 22000, 8000; poly contact 15000, 20000, 8000; via1 to via4 9000, 20000, 5000)
RULE_RATIOS = {"wcs": (103 / 88, 20000 / 9000), "bcs": (8000 / 17000, 73 / 88)}


def test_the_wiring_styles_against_signoff_and_hand_figures(tmp_path):
    print("crossings: signoff sim read at ss_hot", flush=True)
    out = ROOT / "build" / "test_crossings" / "sim"
    spec = x.signoff_sim(["read"], ["ss_hot"], out, jobs=2, config=ROOT / "signoff" / "readpath.toml")
    spiceinit = spec.parent / "spice" / ".spiceinit"
    folder = x.runs(spec, "read", ("ss_hot",))["ss_hot_dir_-1"][2]
    gds = ROOT / "build" / "gds" / f"{x.AMP}.gds"
    cells = spec.parent / "cells" / x.AMP
    ports = x.label_names(cells / "flat.gds", gds)
    assert ports["BL"] == "label7x" and len(ports) == 11
    editors = x.wiring_editors(cells, gds, tmp_path / "wiring")

    # Repeat signoff's run through the nominal pass
    x.check_rerun(folder, spiceinit, tmp_path / "nom", editors["nom"])

    # Hold C against the bitcell stack of the load, a second extraction, and R against the rules
    stack = {}
    for line in (ROOT / "benches" / "bitline_load.spice").read_text().splitlines():
        if line.startswith("* stack "):
            stack[line.split()[2]] = float(line.split()[4])
    for style in ("wcs", "bcs"):
        c_ratio, r_ratio = editors[style].ratios["C"][0], editors[style].ratios["R"][0]
        print(f"crossings: {style} C x {c_ratio:.4f} (bitcell stack {stack[style] / stack['nom']:.4f}), "
              f"R x {r_ratio:.4f} (rules {RULE_RATIOS[style][0]:.3f} to {RULE_RATIOS[style][1]:.3f})", flush=True)
        assert c_ratio == pytest.approx(stack[style] / stack["nom"], rel=0.05)
        assert RULE_RATIOS[style][0] <= r_ratio <= RULE_RATIOS[style][1]

    # Heavier wires read slower, lighter ones faster
    own = x.figures(x.run_log(folder), x.READ_KEYS, folder)
    delays = {style: x.figures(x.rerun(folder, tmp_path / style, spiceinit, editors[style]), x.READ_KEYS,
                               style)["delay_ps"] for style in ("wcs", "bcs")}
    print(f"crossings: delay {own['delay_ps']:.2f} ps nominal, {delays['wcs']:.2f} ps at wcs, "
          f"{delays['bcs']:.2f} ps at bcs", flush=True)
    assert delays["bcs"] + 5 < own["delay_ps"] < delays["wcs"] - 5


# The repair of the slow corner at its own wiring left the nominal read at most this far from the
# delay limit, so that the 40 samples keep their spread under it.
NOMINAL_AT_OWN_WIRING_PS = 235


def test_delay_over_mismatch_at_the_slow_corner_with_its_own_wiring():
    print("crossings: read over 40 samples at ss_hot, wires at wcs", flush=True)
    crossings, locked = x.read_corners()
    corner = next(c for c in locked if c.name == "ss_hot")
    names = [c.name for c in crossings + locked]
    nominal, styled, typical = x.run_read_mismatch(corner, None, ROOT / "build" / "test_crossings" / "mismatch",
                                                   names, 2, ROOT / "signoff" / "readpath.toml")
    slowest = max(styled.values(), key=lambda figs: figs["delay_ps"])
    print(f"crossings: slowest {slowest['delay_ps']:.2f} ps at wcs, "
          f"{max(f['delay_ps'] for f in nominal.values()):.2f} ps on signoff's extraction, "
          f"{max(f['delay_ps'] for f in typical.values()):.2f} ps at wcs without mismatch", flush=True)
    assert len(styled) == 80 and sorted(typical) == [-1, 1]
    assert all(figs["ok"] == 1 for figs in list(styled.values()) + list(typical.values()))
    assert slowest["delay_ps"] <= x.read_limits()["delay"]
    assert max(f["delay_ps"] for f in typical.values()) <= NOMINAL_AT_OWN_WIRING_PS
