"""pk_sense_amp layout: interface geometry of the built GDS and LEF, and refusals of bad sizes."""
import os
import re
import shutil
import subprocess

import pytest

from picketcells.cells import bitcell, sense_amp
from picketcells.cells.sense_amp import PIN_X, SizesError, load_sizes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = os.path.join(ROOT, "sizes.toml")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_KLAYOUT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")
# A missing klayout or kit fails these tests (tests/conftest.py); it never skips them.
needs_klayout = pytest.mark.usefixtures("klayout_and_kit")


def run_klayout(script, **env):
    e = dict(os.environ, KLAYOUT_PATH=KIT_KLAYOUT, **{k: str(v) for k, v in env.items()})
    return subprocess.run(["klayout", "-zz", "-r", script], cwd=ROOT, env=e, capture_output=True,
                          text=True, timeout=300)


def resized(tmp_path, cell, **devices):
    """sizes.toml with some devices of a cell resized: NAME=(w_um, l_um) or (w_um, l_um, ng)."""
    text = open(SIZES, encoding="utf-8").read()
    for name, size in devices.items():
        keys = ("w_um", "l_um", "ng")[:len(size)]
        pattern = r"(\[%s\.%s\]\n(?:kind = \"\w+\"\n)?)" % (cell, name) + r"\n".join("%s = .*" % k for k in keys)
        text, n = re.subn(pattern, lambda m: m.group(1) + "\n".join("%s = %s" % kv for kv in zip(keys, size)), text)
        assert n == 1, name
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def sizes_with(tmp_path, **devices):
    return resized(tmp_path, "pk_sense_amp", **devices)


def build_cell(tmp_path_factory, cell, script):
    """GDS and LEF of a cell built from the committed sizes in a fresh folder."""
    if shutil.which("klayout") is None or not os.path.isdir(KIT_KLAYOUT):
        pytest.fail("the klayout program or the IHP SG13G2 kit is missing")
    d = tmp_path_factory.mktemp(cell)
    gds, lef = d / ("%s.gds" % cell), d / ("%s.lef" % cell)
    print("building %s in %s" % (cell, d))
    run = run_klayout(script, PK_SIZES=SIZES, PK_GDS=gds)
    assert run.returncode == 0, run.stderr
    run = run_klayout("picketcells/cells/lef.py", PK_CELL=cell, PK_GDS=gds, PK_LEF=lef)
    assert run.returncode == 0, run.stderr
    return gds, lef


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cell(tmp_path_factory, "pk_sense_amp", "picketcells/cells/sense_amp.py")


@pytest.mark.parametrize("generator", [sense_amp, bitcell], ids=["pk_sense_amp", "pk_bitcell_6t"])
def test_missing_sizes_file_is_refused(generator, tmp_path):
    with pytest.raises(generator.SizesError, match="not found"):
        generator.load_sizes(str(tmp_path / "sizes.toml"))


@needs_klayout
@pytest.mark.parametrize("script", ["sense_amp", "bitcell", "fault_detector"])
def test_the_generator_run_alone_names_a_missing_sizes_file(script, tmp_path):
    gds = tmp_path / "x.gds"
    run = run_klayout("picketcells/cells/%s.py" % script, PK_SIZES=tmp_path / "none.toml", PK_GDS=gds)
    assert run.returncode == 2 and "none.toml not found" in run.stderr, run.stderr
    assert not gds.exists()


@pytest.mark.parametrize("generator", [sense_amp, bitcell], ids=["pk_sense_amp", "pk_bitcell_6t"])
def test_garbled_sizes_file_is_refused(generator, tmp_path):
    bad = tmp_path / "sizes.toml"
    bad.write_text("[%s.M1\nw_um = = 4\n" % generator.CELL)
    with pytest.raises(generator.SizesError, match="not valid TOML"):
        generator.load_sizes(str(bad))


def test_sizes_file_without_a_device_is_refused(tmp_path):
    text = open(SIZES, encoding="utf-8").read().replace("[pk_sense_amp.MEQ]", "[pk_sense_amp.OTHER]")
    bad = tmp_path / "sizes.toml"
    bad.write_text(text)
    with pytest.raises(SizesError, match="no size for MEQ"):
        load_sizes(str(bad))


def test_sizes_in_um():
    sizes = load_sizes(SIZES)
    assert all(w > 0 and l >= 130 and ng >= 1 for w, l, ng in sizes.values())


@needs_klayout
def test_devices_wider_than_the_cell_are_refused_with_the_overflow(tmp_path):
    path = sizes_with(tmp_path, MI_BL=(2, 7.0, 1), MI_BLB=(2, 7.0, 1))
    gds = tmp_path / "x.gds"
    run = run_klayout("picketcells/cells/sense_amp.py", PK_SIZES=path, PK_GDS=gds)
    assert run.returncode == 2
    assert re.search(r"[0-9.]+ um over the [0-9.]+ um", run.stderr), run.stderr
    assert not gds.exists()


@needs_klayout
def test_finger_off_the_10nm_step_is_refused(tmp_path):
    # SG13_dev draws a finger under 0.3 um off the 10 nm step without contacts.
    path = sizes_with(tmp_path, MON_1=(0.255, 0.13, 1))
    run = run_klayout("picketcells/cells/sense_amp.py", PK_SIZES=path, PK_GDS=tmp_path / "x.gds")
    assert run.returncode == 2 and "10 nm" in run.stderr, run.stderr


@needs_klayout
def test_mismatched_pair_is_refused(tmp_path):
    path = sizes_with(tmp_path, MLN_1=(3, 0.3, 3))
    run = run_klayout("picketcells/cells/sense_amp.py", PK_SIZES=path, PK_GDS=tmp_path / "x.gds")
    assert run.returncode == 2 and "equal sizes" in run.stderr


def test_gds_interface(built):
    import klayout.db as db
    gds, _ = built
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("pk_sense_amp")
    dbu = ly.dbu

    def region(layer, datatype, flat=True):
        li = ly.find_layer(layer, datatype)
        if li is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(li)) if flat else db.Region(top.shapes(li))

    boundary = region(189, 4).bbox()
    assert (boundary.left, boundary.bottom, boundary.width()) == (0, 0, round(8.0 / dbu))
    height = boundary.height()
    m3 = region(30, 0).merged()
    m3_pins = region(30, 2, flat=False)
    labels = {s.text_string: s.text_pos for s in top.shapes(ly.find_layer(30, 25)).each() if s.is_text()}
    for net, x_um in PIN_X.items():
        x = round(x_um / dbu)
        if net == "ISVALID":
            for cx in (x, x + 4000):
                probe = db.Region(db.Box(cx - 100, 0, cx + 100, height))
                assert (m3 & probe).is_empty(), "column %s at %.2f um holds Metal3" % (net, cx * dbu)
            continue
        edge_y = 0 if net in ("BL", "BLB") else height
        pin = [p.bbox() for p in m3_pins.each() if p.bbox().contains(labels[net])][0]
        assert pin.center().x == x and edge_y in (pin.bottom, pin.top)
        twin = [p.bbox() for p in m3_pins.each() if p.bbox().contains(labels["X_" + net])][0]
        assert (twin.center().x, twin.bottom, twin.top) == (x + 4000, 0, height)
    m2_pins = region(10, 2, flat=False)
    rails = [p.bbox() for p in m2_pins.each()]
    assert len(rails) == 3 and all(r.left == 0 and r.right == 8000 for r in rails)
    rings = [c.name for c in ly.each_cell() if "_ring_" in c.name]
    assert sorted(rings) == ["pk_sense_amp_ring_canceller", "pk_sense_amp_ring_input",
                             "pk_sense_amp_ring_latch_n", "pk_sense_amp_ring_latch_p"]


def test_lef_matches_the_interface(built):
    _, lef = built
    text = lef.read_text()
    assert re.search(r"SIZE 8\.000 BY [0-9.]+ ;", text)
    pins = set(re.findall(r"^  PIN (\S+)", text, re.M))
    assert pins == {"BL", "BLB", "SE", "VDD", "VSS", "DOUT", "DOUTB", "X_BL", "X_BLB", "X_DOUT", "X_DOUTB"}


def rebuilt_identically(gds, script, tmp_path):
    again = tmp_path / "again.gds"
    run = run_klayout(script, PK_SIZES=SIZES, PK_GDS=again)
    assert run.returncode == 0, run.stderr
    return again.read_bytes() == gds.read_bytes()


@needs_klayout
def test_gds_is_rebuilt_identically(built, tmp_path):
    assert rebuilt_identically(built[0], "picketcells/cells/sense_amp.py", tmp_path)


@needs_klayout
def test_lef_refuses_a_missing_gds(tmp_path):
    lef = tmp_path / "x.lef"
    run = run_klayout("picketcells/cells/lef.py", PK_CELL="pk_sense_amp", PK_GDS=tmp_path / "none.gds", PK_LEF=lef)
    assert run.returncode != 0 and "not found" in run.stderr, run.stderr
    assert not lef.exists()


@needs_klayout
def test_lef_refuses_a_garbled_gds(tmp_path):
    gds, lef = tmp_path / "garbled.gds", tmp_path / "x.lef"
    gds.write_bytes(b"not a stream file")
    run = run_klayout("picketcells/cells/lef.py", PK_CELL="pk_sense_amp", PK_GDS=gds, PK_LEF=lef)
    assert run.returncode != 0, run.stderr
    assert not lef.exists()


@pytest.fixture(scope="module")
def drawn():
    from picketcells.primitives.tech import Tech
    return sense_amp.build(load_sizes(SIZES), Tech())


def test_the_tail_switch_reaches_the_vss_rail_on_four_columns(drawn):
    print("pk_sense_amp: VSS columns under the tail switch", flush=True)
    facts = drawn.facts
    vss = {round(c[0] / 1000, 2): c for c in facts["columns"]["VSS"]}
    assert sorted(vss) == [3.26, 3.68, 4.32, 7.26]
    rail_top = facts["rails"]["VSS"] + sense_amp.RAIL_W
    for x in sense_amp.VSS_FILL:
        low = vss[x]
        assert low[1] < rail_top, "VSS at %.2f um does not reach the rail" % x
        latch = {3.68: "sn", 4.32: "snb"}[x]
        assert [round(c[0] / 1000, 2) for c in facts["columns"][latch]] == [x]
        assert low[2] + 300 <= facts["columns"][latch][0][1], "VSS at %.2f um runs into %s" % (x, latch)


def test_every_tail_track_has_two_via2_cuts_on_its_column(drawn):
    facts = drawn.facts
    (x, lo, hi), = facts["columns"]["tail"]
    cuts = sorted((b[2] + b[4]) // 2 for b in drawn.boxes
                  if b[0] == "Via2.drawing" and (b[1] + b[3]) // 2 == x and lo <= b[2] and b[4] <= hi)
    print("pk_sense_amp: tail Via2 cuts at y %s um" % " ".join("%.3f" % (y / 1000) for y in cuts), flush=True)
    assert len(cuts) == 8
    pairs = list(zip(cuts[::2], cuts[1::2]))
    assert all(b - a == 410 for a, b in pairs)


def test_the_output_inverters_sit_under_the_north_edge(drawn):
    # DOUT and DOUTB leave through the north edge, so their columns stay short.
    facts = drawn.facts
    for net in ("DOUT", "DOUTB"):
        (x, lo, hi), = facts["columns"][net]
        assert hi == facts["height"] and hi - lo < 6000, "%s runs %.3f um" % (net, (hi - lo) / 1000)
    latch_p = next(outer for name, _, outer in facts["rings"] if name == "latch_p")
    assert min(facts["columns"][net][0][1] for net in ("DOUT", "DOUTB")) > latch_p[3]
