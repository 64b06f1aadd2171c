"""pk_bitcell_6t layout"""
import os
import re
import subprocess
import xml.etree.ElementTree as ET

import pytest

from picketcells.cells.bitcell import PIN_X, SizesError, load_sizes
from test_layout import KIT_KLAYOUT, build_cell, needs_klayout, rebuilt_identically, resized, run_klayout

DRC = os.path.join(KIT_KLAYOUT, "tech", "drc")


def sizes_with(tmp_path, **devices):
    return resized(tmp_path, "pk_bitcell_6t", **devices)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cell(tmp_path_factory, "pk_bitcell_6t", "picketcells/cells/bitcell.py")


def kit_drc(gds, top, workdir):
    """Violations of the kit's main deck and its maximal rule set, by rule."""
    found = {}
    for name, deck in (("main", os.path.join(DRC, "ihp-sg13g2.drc")),
                       ("maximal", os.path.join(DRC, "rule_decks", "sg13g2_maximal.drc"))):
        report = workdir / ("%s.lyrdb" % name)
        print("running the kit's %s deck on %s" % (name, top))
        run = subprocess.run(["klayout", "-b", "-r", deck, "-rd", "input=%s" % gds, "-rd", "report=%s" % report,
                              "-rd", "topcell=%s" % top, "-rd", "run_mode=flat", "-rd", "threads=1",
                              "-rd", "no_recommended=false", "-rd", "log=%s" % (workdir / (name + ".log"))],
                             cwd=workdir, capture_output=True, text=True, timeout=600)
        assert run.returncode == 0 and report.is_file(), "the %s deck did not finish: %s" % (name, run.stderr[-500:])
        for item in ET.parse(report).getroot().iter("item"):
            rule = item.find("category").text.strip("'")
            found[rule] = found.get(rule, 0) + 1
    return found


def tile(gds, out, columns, rows):
    """Cells side by side on the 4.0 um pitch, every other row mirrored about its edge."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell("pk_bitcell_6t")
    height = cell.bbox().height()
    top = ly.create_cell("tiled")
    for col in range(columns):
        for row in range(rows):
            if row % 2:
                trans = db.Trans(db.Trans.M0, col * 4000, (row + 1) * height)
            else:
                trans = db.Trans(db.Trans.R0, col * 4000, row * height)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
    ly.write(str(out))


def test_unequal_twins_are_refused(tmp_path):
    with pytest.raises(SizesError, match="MPD_L and MPD_R differ"):
        load_sizes(str(sizes_with(tmp_path, MPD_R=(0.9, 0.13))))


@needs_klayout
def test_width_under_a_contact_is_refused(tmp_path):
    path = sizes_with(tmp_path, MPU_L=(0.29, 0.13), MPU_R=(0.29, 0.13))
    gds = tmp_path / "x.gds"
    run = run_klayout("picketcells/cells/bitcell.py", PK_SIZES=path, PK_GDS=gds)
    assert run.returncode == 2 and "at least 0.3 um" in run.stderr, run.stderr
    assert not gds.exists()


@needs_klayout
def test_length_just_at_the_minimum_builds(tmp_path):
    path = sizes_with(tmp_path, MPG_L=(0.3, 0.13), MPG_R=(0.3, 0.13))
    run = run_klayout("picketcells/cells/bitcell.py", PK_SIZES=path, PK_GDS=tmp_path / "x.gds")
    assert run.returncode == 0, run.stderr


def test_gds_interface(built):
    import klayout.db as db
    gds, _ = built
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("pk_bitcell_6t")

    def pins(layer):
        return [s.bbox() for s in top.shapes(ly.find_layer(layer, 2)).each()]

    def labels(layer):
        return [(s.text_string, s.text_pos) for s in top.shapes(ly.find_layer(layer, 25)).each() if s.is_text()]

    boundary = db.Region(top.begin_shapes_rec(ly.find_layer(189, 4))).bbox()
    assert (boundary.left, boundary.bottom, boundary.width()) == (0, 0, 4000)
    height = boundary.height()
    print("pk_bitcell_6t is 4.000 x %.3f um" % (height / 1000))
    for net, x in PIN_X.items():
        box = [b for b in pins(30) for name, pos in labels(30) if name == net and b.contains(pos)][0]
        assert (box.center().x, box.bottom, box.top) == (x, 0, height), net
    rails = {name: b for b in pins(8) for name, pos in labels(8) if b.contains(pos)}
    assert (rails["VSS"].left, rails["VSS"].right, rails["VSS"].bottom) == (0, 4000, 0)
    assert (rails["VDD"].left, rails["VDD"].right, rails["VDD"].top) == (0, 4000, height)
    word = {name: b for b in pins(10) for name, pos in labels(10) if b.contains(pos)}
    assert set(word) == {"WL"} and (word["WL"].left, word["WL"].right) == (0, 4000)


def test_lef_matches_the_interface(built):
    _, lef = built
    text = lef.read_text()
    assert re.search(r"SIZE 4\.000 BY [0-9.]+ ;", text)
    assert set(re.findall(r"^  PIN (\S+)", text, re.M)) == {"BL", "BLB", "WL", "VDD", "VSS"}
    assert re.search(r"PIN WL\n    DIRECTION INPUT", text)
    assert re.search(r"PIN BL\n    DIRECTION INOUT", text)


@needs_klayout
def test_column_and_row_tiling_is_drc_clean(built, tmp_path):
    gds, _ = built
    tiled = tmp_path / "tiled.gds"
    tile(gds, tiled, columns=2, rows=4)
    found = kit_drc(tiled, "tiled", tmp_path)
    assert found == {}, found


@needs_klayout
def test_gds_is_rebuilt_identically(built, tmp_path):
    assert rebuilt_identically(built[0], "picketcells/cells/bitcell.py", tmp_path)
