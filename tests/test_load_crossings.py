"""Bitline load at the corner crossings"""
import ast
import inspect
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from picketcells import load

ROOT = Path(__file__).resolve().parent.parent
LOAD_FILE = ROOT / "benches" / "bitline_load.spice"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
EXTRACTED = ROOT / "build" / "extracted" / "pk_bitcell_6t.spice"
GDS = ROOT / "build" / "gds" / "pk_bitcell_6t.gds"
RUNS = ROOT / "build" / "test_load"
WORDS = 512

BOUNDS = load.Bounds(Path("bitline_load.spice"), 617.1, 416.1e-15, 507.3e-15)


def _args(tmp_path, crossings):
    load_file = tmp_path / "bitline_load.spice"
    if not load_file.exists():
        shutil.copy(LOAD_FILE, load_file)
    return ["--crossings", str(crossings), "--table", str(tmp_path / "table" / "bitline_load.md"),
            "--out", str(load_file), "--build", str(tmp_path / "runs")]


def _rows(text):
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[1] in ("crossing", "locked"):
            rows[cells[0]] = cells
    return rows


def test_compute_defaults_to_the_locked_corners():
    assert inspect.signature(load.compute).parameters["corners"].default is load.CORNERS


# ---------------------------------------------------------------- imports

def _targets(path):
    """{imported module or module.name: enclosing function or None} of every import of a source file."""
    found = {}

    def visit(node, function):
        for child in ast.iter_child_nodes(node):
            if isinstance(child, ast.Import):
                found.update({alias.name: function for alias in child.names})
            elif isinstance(child, ast.ImportFrom):
                base = ".".join(filter(None, ["picketcells" if child.level else "", child.module]))
                found.update({f"{base}.{alias.name}": function for alias in child.names})
            visit(child, child.name if isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef)) else function)

    visit(ast.parse(Path(path).read_text()), None)
    return found


def _reaching(targets, module):
    return {target: function for target, function in targets.items()
            if target == module or target.startswith(module + ".")}


def test_the_import_reader_sees_imports_inside_functions(tmp_path):
    source = tmp_path / "planted.py"
    source.write_text("import os\n\n\ndef run():\n    from picketcells.load import compute\n"
                      "    from . import crossings\n")
    assert _targets(source) == {"os": None, "picketcells.load.compute": "run", "picketcells.crossings": "run"}


def test_load_and_crossings_make_no_import_circle():
    from picketcells import crossings, extraction

    graph = {module.__name__: _targets(module.__file__) for module in (load, crossings, extraction)}
    for name, targets in graph.items():
        print(f"{name}: {sorted(t for t in targets if t.startswith('picketcells'))}", flush=True)
    assert not _reaching(graph["picketcells.crossings"], "picketcells.load")
    assert not _reaching(graph["picketcells.extraction"], "picketcells.load")
    assert not _reaching(graph["picketcells.extraction"], "picketcells.crossings")
    assert _reaching(graph["picketcells.load"], "picketcells.extraction")
    assert _reaching(graph["picketcells.crossings"], "picketcells.extraction")

    # The crossings run of load reads the crossings file with the crossings module's own reader
    assert _reaching(graph["picketcells.load"], "picketcells.crossings") == {
        "picketcells.crossings.CrossingError": "crossings_main", "picketcells.crossings.read_corners": "crossings_main"}


@pytest.mark.parametrize("module, other", [("picketcells.load", "picketcells.crossings"),
                                           ("picketcells.crossings", "picketcells.load")])
def test_importing_one_module_leaves_the_other_unloaded(module, other):
    code = f"import sys, {module}; print(sorted(m for m in sys.modules if m.startswith('picketcells')))"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    loaded = ast.literal_eval(done.stdout)
    print(f"import {module}: {loaded}", flush=True)
    assert other not in loaded
    assert "picketcells.extraction" in loaded


# ---------------------------------------------------------------- the bounds

# The load file rounds cbl to four figures and rbl to 0.1 ohm, so "just past" is just past the rounding.
@pytest.mark.parametrize("cbl_ff, rbl_ohm, verdict", [
    (416.04, 600.0, ("below", "at most")),
    (416.06, 600.0, ("inside", "at most")),
    (416.1, 600.0, ("inside", "at most")),
    (507.34, 600.0, ("inside", "at most")),
    (507.36, 600.0, ("above", "at most")),
    (460.0, 617.14, ("inside", "at most")),
    (460.0, 617.16, ("inside", "over")),
    (416.04, 617.16, ("below", "over")),
    (507.36, 617.16, ("above", "over"))])
def test_the_bound_check_just_past_each_bound(cbl_ff, rbl_ohm, verdict):
    found = load.check_bounds(cbl_ff * 1e-15, rbl_ohm, BOUNDS)
    print(f"cbl {cbl_ff} fF, rbl {rbl_ohm} ohm against [416.1, 507.3] fF and 617.1 ohm: {found}", flush=True)
    assert found == verdict


def _corner_load(name, cbl_ff, rbl_ohm=600.0):
    corner = load.Corner(name, "mos_tt", 1.2, 27.0, "nom")
    return load.CornerLoad(corner, 1.2, cbl_ff * 1e-15 / WORDS, cbl_ff * 1e-15 / WORDS, 0.0, 0.0,
                           rbl_ohm / WORDS, rbl_ohm / WORDS)


@pytest.mark.parametrize("cbl_ff, rbl_ohm", [(416.04, 600.0), (507.36, 600.0), (460.0, 617.16)],
                         ids=["under_cbl_min", "over_cbl_max", "over_rbl"])
def test_a_corner_outside_is_named_in_either_order(cbl_ff, rbl_ohm):
    rows = []
    for item in (_corner_load("inside", 460.0), _corner_load("outside", cbl_ff, rbl_ohm)):
        rows.append((item, "crossing", *load.check_bounds(item.cbl_f, item.rbl_ohm, BOUNDS)))
    print(f"rows {[(r[0].corner.name, r[2], r[3]) for r in rows]}", flush=True)
    assert load.outside(rows) == ["outside"]
    assert load.outside(rows[::-1]) == ["outside"]
    assert load.outside(rows[:1]) == []


# ---------------------------------------------------------------- reading the bounds back

def test_the_committed_load_file_reads_back():
    bounds = load.read_bounds(LOAD_FILE)
    print(f"{LOAD_FILE.name}: {bounds}", flush=True)
    assert bounds.rbl_ohm == pytest.approx(617.1)
    assert bounds.cbl_min_f == pytest.approx(416.1e-15) and bounds.cbl_max_f == pytest.approx(507.3e-15)


def test_parameters_in_another_order_read_back(tmp_path):
    path = tmp_path / "bitline_load.spice"
    path.write_text("* bounds\n.param cbl_max=507.3f\n+ cbl_min=416.1f rbl=617.1\n")
    bounds = load.read_bounds(path)
    assert (bounds.rbl_ohm, bounds.cbl_min_f, bounds.cbl_max_f) == pytest.approx((617.1, 416.1e-15, 507.3e-15))


def _edited(tmp_path, old, new):
    text = LOAD_FILE.read_text()
    assert old in text
    path = tmp_path / "bitline_load.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    (" cbl_max=507.3f", "", "cbl_max is set 0 times"),
    ("rbl=617.1 ", "", "rbl is set 0 times"),
    ("cbl_min=416.1f", "cbl_min=416.1q", "is not a SPICE number"),
    ("cbl_min=416.1f", "cbl_min=lots", "is not a SPICE number"),
    ("rbl=617.1", "rbl=-617.1", "not a positive finite value"),
    ("rbl=617.1", "rbl", "cannot parse 'rbl'"),
    ("cbl_min=416.1f", "cbl_min=607.3f", "above cbl_max"),
    (".param vpre_below_vdd=0", ".param vpre_below_vdd=0 rbl=1", "rbl is set 2 times")],
    ids=["no_cbl_max", "no_rbl", "bad_suffix", "word", "negative", "no_value", "swapped", "twice"])
def test_a_missing_or_garbled_parameter_raises(tmp_path, old, new, message):
    with pytest.raises(load.LoadError, match=message) as error:
        load.read_bounds(_edited(tmp_path, old, new))
    print(f"raised: {error.value}", flush=True)


def test_a_missing_load_file_raises(tmp_path):
    with pytest.raises(load.LoadError, match="does not exist"):
        load.read_bounds(tmp_path / "absent.spice")


# ---------------------------------------------------------------- the --crossings mode

@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("[[corner]\nname = 'x'\n", "cannot read"),
    ("[[corner]]\nname = 'x'\nprocess = 'ss'\nvdd = 1.08\ntemp = 27\nres = 'wcs'\n", "needs both alike"),
    ("# no corners\n", "has no [[corner]] table")],
    ids=["missing", "garbled", "half_wiring", "empty"])
def test_a_missing_or_garbled_crossings_file_fails_and_writes_nothing(tmp_path, monkeypatch, capsys, content,
                                                                     message):
    crossings = tmp_path / "crossings.toml"
    if content is not None:
        crossings.write_text(content)
    args = _args(tmp_path, crossings)
    table = Path(args[args.index("--table") + 1])
    table.parent.mkdir(parents=True)
    table.write_text("a table from an earlier run\n")
    monkeypatch.setattr(load, "compute", lambda *a, **k: pytest.fail("nothing may be computed"))
    assert load.main(args) == 1
    err = capsys.readouterr().err
    print(f"crossings file {content!r}: {err.strip()}", flush=True)
    assert "FAILED" in err and message in err and str(crossings) in err
    assert not table.exists()
    assert (tmp_path / "bitline_load.spice").read_bytes() == LOAD_FILE.read_bytes()


def test_a_missing_load_file_fails_the_crossings_mode(tmp_path, capsys):
    args = _args(tmp_path, CROSSINGS)
    (tmp_path / "bitline_load.spice").unlink()
    assert load.main(args) == 1
    assert "does not exist" in capsys.readouterr().err
    assert not Path(args[args.index("--table") + 1]).exists()


def test_locked_corners_unlike_the_load_corners_raise():
    from picketcells.crossings import read_corners
    _, locked = read_corners(CROSSINGS)
    load.check_locked(locked)
    with pytest.raises(load.LoadError, match="are not the 7 corners"):
        load.check_locked(locked[1:])


def test_a_crossing_outside_fails_the_run(tmp_path, monkeypatch, capsys):
    def compute(sizes, extracted, gds, build, kit, corners):
        cbl_ff = {"ss_cold_hv": 520.0}
        loads = [_corner_load(c.name, cbl_ff.get(c.name, 460.0)) for c in corners]
        return load.Result(loads, "", 0.0, None, None, {})

    monkeypatch.setattr(load, "compute", compute)
    args = _args(tmp_path, CROSSINGS)
    assert load.main(args) == 1
    rows = _rows(Path(args[args.index("--table") + 1]).read_text())
    print(f"ss_cold_hv row: {rows['ss_cold_hv']}", flush=True)
    assert rows["ss_cold_hv"][-2:] == ["above", "at most"]
    assert "crossings outside the bounds: ss_cold_hv" in capsys.readouterr().err


def test_the_crossings_mode_at_every_corner(tmp_path, capsys):
    for tool in ("ngspice", "magic"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH: the load cannot be measured")
    for path in (EXTRACTED, GDS):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run `make`")
    args = _args(tmp_path, CROSSINGS)
    args[args.index("--build") + 1] = str(RUNS)
    code = load.main(args)
    out = capsys.readouterr().out
    text = Path(args[args.index("--table") + 1]).read_text()
    print(text, flush=True)
    assert text.startswith(f"# Bitline load at the corner crossings, generated by `python -m picketcells.load "
                           f"--crossings {CROSSINGS}")
    assert "picketcells.load: corner ff_hot_wcs: drain" in out
    assert (tmp_path / "bitline_load.spice").read_bytes() == LOAD_FILE.read_bytes()

    # Check each row by hand
    rows = _rows(text)
    kinds = [row[1] for row in rows.values()]
    assert kinds.count("crossing") == 10 and kinds.count("locked") == 7
    for name, row in rows.items():
        cd_ff, wire_ff, cbl_ff, rbl_ohm, cbl_nom_ff = (float(x) for x in row[4:9])
        assert cbl_ff == pytest.approx(WORDS * (cd_ff + wire_ff), abs=0.06), name
        assert row[-2:] == list(load.check_bounds(cbl_ff * 1e-15, rbl_ohm, load.read_bounds(LOAD_FILE))), name
    assert all(row[-2:] == ["inside", "at most"] for row in rows.values() if row[1] == "locked")

    # The exit follows the crossings' verdicts
    failing = [name for name, row in rows.items() if row[1] == "crossing" and row[-2:] != ["inside", "at most"]]
    print(f"crossings outside: {failing or 'none'}; exit {code}", flush=True)
    assert code == (1 if failing else 0)
