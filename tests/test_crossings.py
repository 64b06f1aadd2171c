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
                                         "unbuilt:cell:pk_sense_slice  later\n")
    open_rows = x.pending_rows(pending)
    assert open_rows == {"valid_on_read"}
    log = "row valid_on_read, not measured: 80 of 80 runs gave no value\n"
    x.accept(1, log, open_rows, "log")
    with pytest.raises(x.CrossingError, match="not pending: delay"):
        x.accept(1, log + "row delay, not measured: 2 of 2 runs\n", open_rows, "log")
    with pytest.raises(x.CrossingError, match="exit 1"):
        x.accept(1, "row delay, missed\n", open_rows, "log")
    with pytest.raises(x.CrossingError, match="exit 2"):
        x.accept(2, log, open_rows, "log")
    with pytest.raises(x.CrossingError, match="cannot read"):
        x.pending_rows(tmp_path / "none")


# ---------------------------------------------------------------- wiring

def test_wiring_is_scaled_by_hand_figures():
    text = ("* cells\n.subckt a A B\nX1 A B A A sg13_lv_nmos w=1u l=0.13u\n"
            "Cw1 A B 2e-15\nCw2 A 0 3f\nRw1 A A__1 10\n.ends\n")
    scaled = x.scale_wiring(text, 1.1, 1.25).splitlines()
    assert scaled[2] == "X1 A B A A sg13_lv_nmos w=1u l=0.13u"
    assert float(scaled[3].split()[3]) == pytest.approx(2.2e-15)
    assert float(scaled[4].split()[3]) == pytest.approx(3.3e-15)
    assert float(scaled[5].split()[3]) == pytest.approx(12.5)


@pytest.mark.parametrize("text, words", [
    ("Cw1 A B 1f\n", "0 wire resistors"),
    ("Rw1 A B 10\n", "0 wire capacitors"),
    ("Cw1 A B big\nRw1 A B 10\n", "not a number"),
    ("Cw1 A B\nRw1 A B 10\n", "has no value"),
])
def test_a_netlist_without_readable_wiring_fails(text, words):
    with pytest.raises(x.CrossingError, match=words):
        x.scale_wiring(text, 1.0, 1.0)


def test_wiring_factors_of_the_amplifier_against_the_bitcell_stack(tmp_path):
    gds = ROOT / "build" / "gds" / f"{x.AMP}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run make")
    print("crossings: Magic on pk_sense_amp in three wiring styles", flush=True)
    factors = x.wiring_factors(gds, x.AMP, tmp_path)
    assert factors["nom"] == (1.0, 1.0)
    assert factors["bcs"][0] < 1 < factors["wcs"][0]
    assert factors["bcs"][1] < 1 < factors["wcs"][1]

    # Hold C against the three-cell stack of the bitline load, a second extraction
    stack = {}
    for line in (ROOT / "benches" / "bitline_load.spice").read_text().splitlines():
        if line.startswith("* stack "):
            fields = line.split()
            stack[fields[2]] = float(fields[4])
    for style in ("wcs", "bcs"):
        ratio = stack[style] / stack["nom"]
        print(f"crossings: {style} C factor {factors[style][0]:.4f}, bitcell stack {ratio:.4f}", flush=True)
        assert factors[style][0] == pytest.approx(ratio, rel=0.05)


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(x.CrossingError, match="does not exist"):
        x.wiring_totals(tmp_path / "none.gds", x.AMP, "nom", tmp_path)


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

def test_a_rerun_at_unit_wiring_gives_signoffs_figures(tmp_path):
    print("crossings: signoff sim read at ss_hot_bcs", flush=True)
    out = ROOT / "build" / "test_crossings" / "sim"
    spec = x.signoff_sim(["read"], ["ss_hot_bcs"], out, jobs=2)
    spiceinit = spec.parent / "spice" / ".spiceinit"
    runs = x.runs(spec, "read", ("ss_hot_bcs",))
    folder = runs["ss_hot_bcs_dir_-1"][2]
    x.check_rerun(folder, spiceinit, tmp_path / "unit")

    # More wire C must slow the read
    own = x.figures(x.run_log(folder), x.READ_KEYS, folder)
    slower = x.figures(x.rerun(folder, tmp_path / "more_c", 1.2, 1.0, spiceinit), x.READ_KEYS, "more_c")
    print(f"crossings: delay {own['delay_ps']:.2f} ps, with 20 % more wire C {slower['delay_ps']:.2f} ps", flush=True)
    assert slower["delay_ps"] > own["delay_ps"] + 1
