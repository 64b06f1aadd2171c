"""Bitcell sizing study."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study" / "bitcell"))
import study  # noqa: E402

VDD = 1.2
LOW_CORNER = study.Corner("low", "ss", 1.08, 125.0)
TT = study.Corner("tt", "tt", 1.2, 27.0)


def step_inverter(threshold, low):
    """Input and output of an ideal inverter that switches at threshold and pulls down to low."""
    return [0.0, threshold, threshold, VDD], [VDD, VDD, low, low]


def step_butterfly(left_threshold, right_threshold, low):
    left_in, left_out = step_inverter(left_threshold, low)
    right_in, right_out = step_inverter(right_threshold, low)
    return study.lobes((left_out, left_in), (right_in, right_out))


def test_symmetric_linear_inverters():
    # Gain 4 centred on VDD/2: the square spans from the low kink to VDD, VDD/2 - VDD/8 = 0.45 V.
    vin = np.linspace(0, VDD, 1201)
    out = np.clip(VDD - 4 * (vin - 0.45), 0, VDD)
    result = study.butterfly_lobes(vin, out, out)
    print(f"linear inverters: lobes {result.q0_lobe:.6f}, {result.q1_lobe:.6f} V", flush=True)
    assert result.q0_lobe == pytest.approx(0.45, abs=1e-9)
    assert result.q1_lobe == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("left, right, q0, q1", [(0.5, 0.4, 0.25, 0.35), (0.4, 0.5, 0.35, 0.25)])
def test_the_smaller_lobe_is_reported_in_either_order(left, right, q0, q1):
    # Stored 0 lobe: Q from 0.15 to the right threshold, QB from the left threshold to VDD.
    # Stored 1 lobe: Q from the right threshold to VDD, QB from 0.15 to the left threshold.
    result = step_butterfly(left, right, 0.15)
    print(f"thresholds {left}, {right}: lobes {result.q0_lobe:.6f}, {result.q1_lobe:.6f} V", flush=True)
    assert result.q0_lobe == pytest.approx(q0, abs=1e-9)
    assert result.q1_lobe == pytest.approx(q1, abs=1e-9)
    assert result.snm == pytest.approx(0.25, abs=1e-9)


def test_a_monostable_butterfly_raises():
    with pytest.raises(study.CellFault):
        step_butterfly(0.5, 0.4, 0.45)


def corner_result(read_v, write_v, corner=LOW_CORNER, current_a=50e-6):
    return study.CornerResult(corner, study.Butterfly(read_v, read_v + 0.05), study.Butterfly(0.4, 0.4),
                              write_v, current_a)


@pytest.mark.parametrize("read_v, write_v, meets", [
    (0.1081, 0.2, True), (0.1079, 0.2, False), (0.2, 0.1081, True), (0.2, 0.1079, False)])
def test_the_rule_at_ten_percent_of_vdd(read_v, write_v, meets):
    results = [corner_result(0.3, 0.3, TT), corner_result(read_v, write_v)]
    print(f"read {read_v} V, write {write_v} V at 1.08 V: meets {study.meets_rule(results)}", flush=True)
    assert study.meets_rule(results) is meets


def test_a_near_tie_in_read_current_goes_to_the_smaller_area():
    small = study.Sizing(0.6, 0.13, 0.3, 0.13, 0.3, 0.13)
    large = study.Sizing(0.6, 0.13, 0.3, 0.13, 0.3, 0.3)
    weak = study.Sizing(0.45, 0.13, 0.3, 0.13, 0.3, 0.13)
    grid = {large: [corner_result(0.2, 0.2, current_a=50e-6)],
            small: [corner_result(0.2, 0.2, current_a=49.8e-6)],
            weak: [corner_result(0.2, 0.2, current_a=45e-6)]}
    assert study.choose(grid) == small


def fake_ngspice(tmp_path, monkeypatch, stdout, data=None, code=0):
    """An ngspice stand-in that prints stdout, optionally writes a data file, and exits with code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = ["#!/bin/sh", f"cat <<'EOF'\n{stdout}\nEOF"]
    if data is not None:
        name, text = data
        script.append(f"cat > {name} <<'EOF'\n{text}\nEOF")
    script.append(f"exit {code}")
    program = folder / "ngspice"
    program.write_text("\n".join(script) + "\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


def test_a_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="not on PATH"):
        study.read_current(tmp_path / "run", TT, study.CHOSEN)


def test_a_failed_run_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Error: no such model", code=1)
    with pytest.raises(study.StudyError, match="ngspice failed"):
        study.read_current(tmp_path / "run", TT, study.CHOSEN)


@pytest.mark.parametrize("stdout, message", [
    ("pk_iread_a 9.3E-05\npk_q_v 0.1", "0 'pk_qb_v' lines"),
    ("pk_iread_a nan\npk_q_v 0.1\npk_qb_v 1.2", "not a finite number"),
    ("pk_iread_a 9.3E-0x\npk_q_v 0.1\npk_qb_v 1.2", "not a finite number")])
def test_a_missing_or_garbled_figure_raises(tmp_path, monkeypatch, stdout, message):
    fake_ngspice(tmp_path, monkeypatch, stdout)
    with pytest.raises(study.StudyError, match=message) as error:
        study.read_current(tmp_path / "run", TT, study.CHOSEN)
    print(f"raised: {error.value}", flush=True)


@pytest.mark.parametrize("data, message", [
    (None, "was not written"),
    (("butterfly.dat", " v-sweep v(in) v(q) v(qb)\n 0 0 1.2 1.2\n 1 1.2 0.1 0.1"), "expected 1001 finite rows"),
    (("butterfly.dat", " v-sweep v(in) v(q) v(qb)\n" + " 0 0 1.2 1.2\n" * 1000 + " 1 1.2 0.1"), "4 columns"),
    (("butterfly.dat", " v-sweep v(q) v(qb)\n 0 1.2 1.2"), "header")])
def test_a_missing_or_short_curve_raises(tmp_path, monkeypatch, data, message):
    fake_ngspice(tmp_path, monkeypatch, "pk_points 1001", data)
    with pytest.raises(study.StudyError, match=message) as error:
        study.butterfly(tmp_path / "run", TT, study.CHOSEN, 1)
    print(f"raised: {error.value}", flush=True)


@pytest.mark.usefixtures("ngspice")
def test_butterfly_agrees_with_noise_sources_at_tt():
    corner = next(c for c in study.corners() if c.name == "tt")
    lobes, sources, noise_snm, tolerance = study.check_at_tt(study.CHOSEN, study.RUNS / "test" / "tt", corner)
    print(f"tt: butterfly {lobes.snm * 1e3:.2f} mV, noise sources {noise_snm * 1e3:.2f} mV, "
          f"tolerance {tolerance * 1e3:.2f} mV", flush=True)
    assert abs(noise_snm - lobes.snm) <= tolerance


@pytest.mark.parametrize("width, fits", [(0.79, True), (0.80, False)])
def test_a_pull_down_just_past_the_height_limit_is_left_out(width, fits):
    sizing = study.Sizing(width, 0.13, 0.3, 0.13, 0.3, 0.13)
    print(f"pull-down {width} um against a 0.79 um limit: fits {study.fits_height(sizing, 0.79)}", flush=True)
    assert study.fits_height(sizing, 0.79) is fits


def test_a_stronger_cell_that_needs_a_taller_layout_is_not_chosen():
    fitting = study.Sizing(0.75, 0.13, 0.3, 0.13, 0.3, 0.13)
    taller = study.Sizing(0.9, 0.13, 0.3, 0.13, 0.3, 0.13)
    for grid in ({fitting: [corner_result(0.2, 0.2, current_a=47e-6)],
                  taller: [corner_result(0.2, 0.2, current_a=49e-6)]},
                 {taller: [corner_result(0.2, 0.2, current_a=49e-6)],
                  fitting: [corner_result(0.2, 0.2, current_a=47e-6)]}):
        assert study.choose(grid, limit_um=0.79) == fitting


def test_the_sizing_table_holds_the_studied_choice():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from picketcells.sizing import BITCELL_6T
    table = {device.name: (device.w_um, device.l_um) for device in BITCELL_6T}
    chosen = study.CHOSEN
    print(f"sizing table {table}, study {chosen.name}", flush=True)
    assert table["MPD_L"] == table["MPD_R"] == (chosen.wpd, chosen.lpd)
    assert table["MPG_L"] == table["MPG_R"] == (chosen.wpg, chosen.lpg)
    assert table["MPU_L"] == table["MPU_R"] == (chosen.wpu, chosen.lpu)


def _devices(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XM"):
            found[fields[0].upper()] = tuple(field.lower() for field in fields[1:6])
    return found


def test_the_study_cell_has_the_schematic_topology():
    root = Path(__file__).resolve().parents[1]
    study_cell = _devices(root / "benches" / "study" / "bitcell" / "pk_bitcell_6t.sp")
    schematic = _devices(root / "netlist" / "pk_bitcell_6t.spice")
    print(f"study devices {sorted(study_cell)}, schematic devices {sorted(schematic)}", flush=True)
    assert len(schematic) == 6 and study_cell == schematic
