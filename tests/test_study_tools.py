"""Study tools."""
import importlib
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "benches" / "study"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs")


def tool(name, *args):
    result = subprocess.run([sys.executable, str(STUDY / name), *map(str, args)], capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    return result


def read_log(folder, name, loser, delay, kick=5.0, margin=100.0, drop=()):
    figures = dict(ok=1, margin_mv=margin, delay_ps=delay, kick_bl_mv=kick, kick_blb_mv=kick / 2,
                   dout_top=loser, doutb_top=loser)
    run = folder / "spec" / "read" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items() if k not in drop))


@pytest.mark.parametrize("order", [(0.30, 0.48), (0.48, 0.30)])
def test_summary_names_the_worst_losing_output_in_either_order(tmp_path, order):
    for corner in CORNERS:
        read_log(tmp_path, f"{corner}_dir_1_sample_1", order[0], 100)
        read_log(tmp_path, f"{corner}_dir_-1_sample_2", order[1], 101)
    result = tool("mc_summary.py", tmp_path)
    assert result.returncode == 0
    line = next(l for l in result.stdout.splitlines() if l.startswith("tt:"))
    expect = "tt_dir_1_sample_1" if order[0] > order[1] else "tt_dir_-1_sample_2"
    assert f"losing output {0.48 / 1.2:.2f} x VDD ({expect})" in line
    assert "most 101.0 ps" in line


def test_summary_fails_on_a_missing_figure(tmp_path):
    for corner in CORNERS:
        read_log(tmp_path, f"{corner}_dir_1_sample_1", 0.3, 100, drop=("margin_mv",) if corner == "fs" else ())
        read_log(tmp_path, f"{corner}_dir_-1_sample_1", 0.3, 100)
    assert tool("mc_summary.py", tmp_path).returncode != 0


def test_summary_fails_on_a_missing_corner(tmp_path):
    read_log(tmp_path, "tt_dir_1_sample_1", 0.3, 100)
    read_log(tmp_path, "tt_dir_-1_sample_1", 0.3, 100)
    assert tool("mc_summary.py", tmp_path).returncode != 0


def sweep_csv(folder, rows):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{r},{w},{v},x,layout" for r, w, v in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("first, second", [(230.0, 240.0), (240.0, 230.0)])
def test_sweep_keeps_the_slower_polarity_in_either_order(tmp_path, first, second):
    rows = [("delay", "ss_hot dir=1 vpre_below_vdd=0.0", first), ("delay", "ss_hot dir=-1 vpre_below_vdd=0.0", second),
            ("delay", "ss_cold dir=1 vpre_below_vdd=0.0", 200), ("kickback_bl", "ff_cold dir=1 vpre_below_vdd=0.0", 9),
            ("kickback_blb", "ff_cold dir=-1 vpre_below_vdd=0.0", 9.5), ("energy", "ff_cold dir=1 vpre_below_vdd=0.0", 1300),
            ("kickback_bl_ladder", "ff_cold dir=1 ladder=1 vpre_below_vdd=0.0", 15)]
    sweep_csv(tmp_path, rows)
    result = tool("vpre_table.py", tmp_path)
    assert result.returncode == 0
    assert "delay ss_hot 240.0 ps" in result.stdout and "kick ff_cold 9.50 mV" in result.stdout


def test_sweep_fails_without_a_corner(tmp_path):
    sweep_csv(tmp_path, [("delay", "ss_hot dir=1 vpre_below_vdd=0.0", 230)])
    assert tool("vpre_table.py", tmp_path).returncode != 0


def test_sweep_fails_without_values(tmp_path):
    assert tool("vpre_table.py", tmp_path).returncode != 0


NETCAPS = STUDY / "detector" / "netcaps.py"
SMALL = ROOT / "tests" / "cases" / "netcaps_small.spice"


def test_wiring_sums_match_a_hand_count():
    result = subprocess.run([sys.executable, str(NETCAPS), str(SMALL)], capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0
    rows = {line.split("|")[1].strip(): [float(v) for v in line.split("|")[2:5]]
            for line in result.stdout.splitlines() if line.startswith("| ") and "fF" not in line}
    # a: 2 + 0.5; b: 0.5 + 2.25; p: 0.3 + 1; q: 0.3 + 1.2; h: 3; f: 3.5
    assert rows["a_bl, b_bl"] == [2.50, 2.75, 0.50]
    assert rows["p_bl, q_bl"] == [1.30, 1.50, 0.30]
    assert rows["h_bl, f_bl"] == [3.00, 3.50, 0.00]
    assert rows["a_blb, b_blb"] == [1.00, 1.00, 0.00]


def test_amplifier_wiring_sums_match_a_hand_count():
    amplifier = ROOT / "tests" / "cases" / "netcaps_amplifier.spice"
    result = subprocess.run([sys.executable, str(NETCAPS), "--amplifier", str(amplifier)], capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0
    rows = {line.split("|")[1].strip(): [float(v) for v in line.split("|")[2:5]]
            for line in result.stdout.splitlines() if line.startswith("| ") and "fF" not in line}
    # sn: 3 + 0.4 + 0.15; snb: 0.4 + 2.5; DOUT: 0.15 + 0.2; DOUTB: 1 + 0.2
    assert rows["sn, snb"] == [3.55, 2.90, 0.40]
    assert rows["dout, doutb"] == [0.35, 1.20, 0.20]


def test_amplifier_wiring_sums_refuse_a_detector_netlist():
    result = subprocess.run([sys.executable, str(NETCAPS), "--amplifier", str(SMALL)], capture_output=True, text=True)
    assert result.returncode != 0 and "net sn has no wiring" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("C0 a_bl VSS lots\n", "no capacitance"),
    ("R0 a_bl VSS 10\n", "holds no capacitor"),
])
def test_wiring_sums_refuse_a_garbled_netlist(tmp_path, text, message):
    bad = tmp_path / "bad.spice"
    bad.write_text(text)
    result = subprocess.run([sys.executable, str(NETCAPS), str(bad)], capture_output=True, text=True)
    assert result.returncode != 0 and message in result.stderr, result.stderr


def test_wiring_sums_refuse_a_missing_netlist_or_net(tmp_path):
    result = subprocess.run([sys.executable, str(NETCAPS), str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "is missing" in result.stderr
    only_a = tmp_path / "a.spice"
    only_a.write_text("C0 a_bl VSS 1f\n")
    result = subprocess.run([sys.executable, str(NETCAPS), str(only_a)], capture_output=True, text=True)
    assert result.returncode != 0 and "net b_bl has no wiring" in result.stderr


def study_module(name):
    sys.path.insert(0, str(STUDY))
    try:
        return importlib.import_module(name)
    finally:
        sys.path.remove(str(STUDY))


def finger(name, gate, width="1.1u"):
    return f"{name} tail__a_1t{name[1:]} {gate}__label1xt2 VSS__label0xt{name[1:]} VSS sg13_lv_nmos w={width} l=0.13u"


def test_the_wiring_probe_finds_the_tail_fingers_by_gate_and_width():
    print("study: tail fingers of an extracted netlist", flush=True)
    wiring = study_module("wiring")
    text = "\n".join([finger("X3", "SE"), finger("X8", "SE"), finger("X40", "SE"), finger("X41", "SE"),
                      finger("X5", "SE", "0.75u"), finger("X6", "VDD")]) + "\n"
    wide = wiring.tail_fingers(text, 1.25)
    assert wide.count("w=1.25u") == 4 and "w=0.75u" in wide and wide.count("w=1.1u") == 1


@pytest.mark.parametrize("count", [3, 5])
def test_the_wiring_probe_refuses_another_number_of_tail_fingers(count):
    wiring = study_module("wiring")
    text = "\n".join(finger(f"X{k}", "SE") for k in range(count)) + "\n"
    with pytest.raises(wiring.x.CrossingError, match=f"found {count} tail fingers"):
        wiring.tail_fingers(text, 1.25)


def device(name, drain, model="sg13_lv_nmos", width="0.8u"):
    return f"{name} {drain}__label9xt{name[1:]} sn__a_1t2 VSS__label0xt{name[1:]} VSS {model} w={width} l=0.13u"


def test_the_output_study_finds_the_pull_downs_by_net_and_model():
    print("study: output pull-downs of an extracted netlist", flush=True)
    outputs = study_module("outputs")
    text = "\n".join([device("X2", "DOUT"), device("X9", "DOUT"), device("X11", "DOUTB"), device("X30", "DOUTB"),
                      device("X4", "DOUT", "sg13_lv_pmos"), device("X5", "sn")]) + "\n"
    wide = outputs.pull_downs(text, 1.0, 1.6, 2)
    assert wide.count("w=0.5u") == 4 and wide.count("w=0.8u") == 2
    one = "\n".join([device("X2", "DOUT", width="1u"), device("X3", "DOUTB", width="1u")]) + "\n"
    assert outputs.pull_downs(one, 1.3, 1.0, 1).count("w=1.3u") == 2


@pytest.mark.parametrize("count", [3, 5])
def test_the_output_study_refuses_another_number_of_pull_downs(count):
    outputs = study_module("outputs")
    text = "\n".join(device(f"X{k}", "DOUT") for k in range(count)) + "\n"
    with pytest.raises(outputs.x.CrossingError, match=f"found {count} output pull-down fingers"):
        outputs.pull_downs(text, 1.0, 1.6, 2)


def test_the_output_study_reads_the_drawn_pull_downs(tmp_path):
    outputs = study_module("outputs")
    assert outputs.drawn() == (1.6, 2)
    sizes = tmp_path / "sizes.toml"
    entry = '[pk_sense_amp.{}]\nkind = "nmos"\nw_um = {}\nl_um = 0.13\nng = {}\n'
    sizes.write_text(entry.format("MON_1", 1.6, 2) + entry.format("MON_2", 1.0, 1))
    with pytest.raises(outputs.x.CrossingError, match="MON_1 and MON_2 differ"):
        outputs.drawn(sizes)
    sizes.write_text(entry.format("MON_1", 1.6, 2))
    with pytest.raises(outputs.x.CrossingError, match="no size of MON_1 and MON_2"):
        outputs.drawn(sizes)
    sizes.write_text("[pk_sense_amp.MON_1\n")
    with pytest.raises(outputs.x.CrossingError, match="no size"):
        outputs.drawn(sizes)
    with pytest.raises(outputs.x.CrossingError, match="no size"):
        outputs.drawn(tmp_path / "none.toml")


def test_the_output_study_sets_the_differential_once():
    outputs = study_module("outputs")
    deck = "* read\n.param dir=1\n.param dvin=0.05\n.param vpre={vdd}\n"
    assert ".param dvin=0.025\n" in outputs.with_dvin(deck, 0.025)
    with pytest.raises(outputs.x.CrossingError, match="2 '.param dvin' lines"):
        outputs.with_dvin(deck + ".param dvin=0.04\n", 0.025)
    with pytest.raises(outputs.x.CrossingError, match="0 '.param dvin' lines"):
        outputs.with_dvin("* read\n", 0.025)
