"""pk_fault_detector layout: interface, rings and refusals of bad sizes."""
import os
import re
import shutil
import subprocess

import pytest

from picketcells.cells import fault_detector as fd

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = os.path.join(ROOT, "sizes.toml")
NETLIST = os.path.join(ROOT, "netlist", "pk_fault_detector.spice")
SCRIPT = "picketcells/cells/fault_detector.py"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_KLAYOUT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")
needs_klayout = pytest.mark.usefixtures("klayout_and_kit")
DBU = 0.001


def run_klayout(script, **env):
    e = dict(os.environ, KLAYOUT_PATH=KIT_KLAYOUT, **{k: str(v) for k, v in env.items()})
    return subprocess.run(["klayout", "-zz", "-r", script], cwd=ROOT, env=e, capture_output=True,
                          text=True, timeout=300)


def resized(tmp_path, **devices):
    """sizes.toml with some detector devices given other sizes: NAME=(w_um, l_um, ng)."""
    text = open(SIZES, encoding="utf-8").read()
    for name, size in devices.items():
        pattern = r"(\[pk_fault_detector\.%s\]\n(?:kind = \"\w+\"\n)?)w_um = .*\nl_um = .*\nng = .*" % name
        text, n = re.subn(pattern, lambda m: m.group(1) + "w_um = %s\nl_um = %s\nng = %s" % size, text)
        assert n == 1, name
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("klayout") is None or not os.path.isdir(KIT_KLAYOUT):
        pytest.fail("the klayout program or the IHP SG13G2 kit is missing")
    d = tmp_path_factory.mktemp("pk_fault_detector")
    gds, lef = d / "pk_fault_detector.gds", d / "pk_fault_detector.lef"
    print("building pk_fault_detector in %s" % d, flush=True)
    run = run_klayout(SCRIPT, PK_SIZES=SIZES, PK_GDS=gds)
    assert run.returncode == 0, run.stderr
    run = run_klayout("picketcells/cells/lef.py", PK_CELL=fd.CELL, PK_GDS=gds, PK_LEF=lef)
    assert run.returncode == 0, run.stderr
    return gds, lef


@pytest.fixture(scope="module")
def drawing():
    from picketcells.primitives.tech import Tech
    return fd.build(fd.load_sizes(SIZES), Tech())


def lef_pins(text):
    """{pin: [(layer, x1, y1, x2, y2)]} from a LEF macro."""
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1", text, re.M | re.S):
        layer = None
        for line in body.splitlines():
            m = re.match(r"\s+LAYER (\S+) ;", line)
            if m:
                layer = m.group(1)
            m = re.match(r"\s+RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", line)
            if m:
                pins.setdefault(name, []).append((layer,) + tuple(float(v) for v in m.groups()))
    return pins


def test_topology_is_the_schematics():
    devices = {}
    for line in open(NETLIST, encoding="utf-8"):
        tok = line.split()
        if tok and tok[0].startswith("XM"):
            d, g, s, b, model = tok[1:6]
            devices[tok[0][1:]] = (model.rsplit("_", 1)[1], d, g, s, b)
    print("schematic: %d devices, generator: %d" % (len(devices), len(fd.TOPOLOGY)), flush=True)
    assert set(devices) == set(fd.TOPOLOGY)
    for name, (kind, d, g, s) in fd.TOPOLOGY.items():
        k, dn, gn, sn, bn = devices[name]
        assert (k, gn, bn) == (kind, g, "VSS" if kind == "nmos" else "VDD"), name
        assert {dn, sn} == {d, s}, name


def test_width_is_8um(built):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(built[0]))
    boundary = db.Region(ly.cell(fd.CELL).begin_shapes_rec(ly.find_layer(189, 4))).bbox()
    print("boundary %s" % boundary.to_dtype(ly.dbu), flush=True)
    assert (boundary.left, boundary.bottom, boundary.width()) == (0, 0, 8000)


def test_lef_pins_on_their_columns_and_edges(built):
    text = built[1].read_text()
    width, height = (float(v) for v in re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", text).groups())
    assert width == 8.0
    pins = lef_pins(text)
    assert set(pins) == {"BL", "BLB", "VPRE", "SE", "VDD", "VSS", "ISVALID",
                         "X_BL", "X_BLB", "X_DOUT", "X_DOUTB", "X_ISVALID"}
    full = dict(BL=1.16, BLB=2.84, X_BL=5.16, X_DOUT=5.58, X_ISVALID=6.00, X_DOUTB=6.42, X_BLB=6.84)
    for net, x in full.items():
        print("pin %s: %s" % (net, pins[net]), flush=True)
        assert any(layer == "Metal3" and abs((x1 + x2) / 2 - x) < 1e-6 and y1 == 0 and y2 == height
                   for layer, x1, y1, x2, y2 in pins[net]), net
    assert any(layer == "Metal3" and abs((x1 + x2) / 2 - 2.0) < 1e-6 and y2 == height
               for layer, x1, y1, x2, y2 in pins["ISVALID"])
    rails = dict(VSS=(0.0, 0.38), VPRE=(0.80, 1.18), SE=(1.60, 1.98), VDD=(height - 0.38, height))
    for net, (y1, y2) in rails.items():
        print("rail %s: %s" % (net, pins[net]), flush=True)
        assert any(layer == "Metal2" and abs(x1) + abs(x2 - 8.0) + abs(b - y1) + abs(t - y2) < 1e-6
                   for layer, x1, b, x2, t in pins[net]), net


def test_dout_columns_are_free_of_metal3(built):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(built[0]))
    top = ly.cell(fd.CELL)
    m3 = db.Region(top.begin_shapes_rec(ly.find_layer(30, 0))).merged()
    height = top.bbox().height()
    for x_um in fd.FREE_X:
        x = round(x_um * 1000)
        print("column %.2f um: %d Metal3 shapes" % (x_um, (m3 & db.Region(db.Box(x - 100, 0, x + 100, height))).count()),
              flush=True)
        assert (m3 & db.Region(db.Box(x - 100, 0, x + 100, height))).is_empty()


def test_bitlines_run_between_shields(drawing):
    columns = drawing.facts["columns"]
    beside = {0.74: {"VDD"}, 3.26: {"VSS"}}
    for x_um, nets in beside.items():
        x = round(x_um * 1000)
        found = {net for net, cols in columns.items() for c in cols if c[0] == x}
        print("column %.2f um carries %s" % (x_um, sorted(found)), flush=True)
        assert found == nets
        assert all(net not in drawing.facts["metal4"] for net in found)


def test_probe_labels_are_on_metal2(built):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(built[0]))
    top = ly.cell(fd.CELL)
    texts = {s.text_string for s in top.shapes(ly.find_layer(10, 25)).each() if s.is_text()}
    print("Metal2 labels: %s" % sorted(texts), flush=True)
    assert set(fd.PROBES) <= texts


def test_each_ring_holds_its_pair(built, drawing):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(built[0]))
    cells = sorted(c.name for c in ly.each_cell() if "_ring_" in c.name)
    rings = drawing.facts["rings"]
    print("rings: %s" % cells, flush=True)
    assert cells == sorted(r["name"] for r in rings)
    assert len(rings) == 6
    for ring in rings:
        x1, y1, x2, y2 = ring["outer"]
        inside = {name.rsplit(".", 1)[0] for _, _, x, y, name in drawing.devices if x1 < x < x2 and y1 < y < y2}
        print("%s holds %s" % (ring["name"], sorted(inside)), flush=True)
        assert inside == set(ring["devices"])
        assert ring["kind"] == ("n" if "latch_p" in ring["name"] else "p")


@needs_klayout
def test_gds_is_rebuilt_identically(built, tmp_path):
    again = tmp_path / "again.gds"
    run = run_klayout(SCRIPT, PK_SIZES=SIZES, PK_GDS=again)
    assert run.returncode == 0, run.stderr
    assert again.read_bytes() == built[0].read_bytes()


def refusal_cases(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[pk_fault_detector.MVN\nw_um = = 4\n")
    missing = tmp_path / "missing_entry.toml"
    missing.write_text(open(SIZES, encoding="utf-8").read().replace("[pk_fault_detector.MEQ_BLB]",
                                                                    "[pk_fault_detector.OTHER]"))
    bad_ng = tmp_path / "bad_ng.toml"
    bad_ng.write_text(re.sub(r"(\[pk_fault_detector\.MVP\]\n(?:kind = \"\w+\"\n)?w_um = .*\nl_um = .*\n)ng = .*",
                             r'\1ng = "two"', open(SIZES, encoding="utf-8").read()))
    return {
        "missing file": (tmp_path / "none.toml", "not found"),
        "garbled TOML": (garbled, "not valid TOML"),
        "missing entry": (missing, "no size for MEQ_BLB"),
        "bad ng": (bad_ng, "bad ng"),
        "does not fit": (resized(tmp_path, MLNA_BL=(2, 5.0, 2), MLNB_BL=(2, 5.0, 2)), r"[0-9.]+ um over the [0-9.]+ um"),
    }


@pytest.mark.parametrize("case", ["missing file", "garbled TOML", "missing entry", "bad ng", "does not fit"])
def test_bad_sizes_are_refused_and_nothing_is_written(case, tmp_path, klayout_and_kit):
    path, message = refusal_cases(tmp_path)[case]
    if case != "does not fit":
        with pytest.raises(fd.SizesError, match=message):
            fd.load_sizes(str(path))
    gds = tmp_path / "x.gds"
    run = run_klayout(SCRIPT, PK_SIZES=path, PK_GDS=gds)
    print("%s: exit %d, %s" % (case, run.returncode, run.stderr.strip()), flush=True)
    assert run.returncode == 2
    assert re.search(message, run.stderr), run.stderr
    assert not gds.exists()


# Twins of each comparator: west device or net, east mirror image
TWIN_DEVICES = {"MLNA": "MLNB", "MLPA": "MLPB", "MIS": "MIR", "MDN1": "MDN2", "MDP1": "MDP2", "MDI1": "MDI2",
                "MPP": "MPQ", "MPA": "MPB", "MOPH": "MOPF", "MONH": "MONF"}


def unit_widths(drawing):
    from picketcells.primitives.tech import Tech
    from picketcells.primitives.mos import MosUnit
    tech = Tech()
    widths = {}
    for pcell, params, x, y, name in drawing.devices:
        w = round(float(params["w"][:-1]) * 1000)
        l = round(float(params["l"][:-1]) * 1000)
        ng = int(params["ng"])
        widths[name] = MosUnit(tech, pcell, w // ng, l, ng, "d", "g", "s", name).width
    return widths


def test_each_latch_half_is_the_mirror_of_the_other(drawing):
    places = {name: (x, y) for _, _, x, y, name in drawing.devices}
    widths = unit_widths(drawing)
    checked = 0
    for side in ("BL", "BLB"):
        for west, east in TWIN_DEVICES.items():
            for unit in [n for n in places if n.startswith("%s_%s." % (west, side))]:
                twin = unit.replace("%s_%s." % (west, side), "%s_%s." % (east, side))
                (xw, yw), (xe, ye) = places[unit], places[twin]
                print("%s at %d, %s at %d" % (unit, xw, twin, xe), flush=True)
                assert yw == ye
                assert abs((xw + widths[unit]) - (fd.WIDTH - xe)) <= 10
                checked += 1
    assert checked == 2 * len(TWIN_DEVICES)


def test_latch_nodes_take_mirror_columns(drawing):
    columns = drawing.facts["columns"]
    for side in ("bl", "blb"):
        for west, east in (("a", "b"), ("p", "q")):
            (xw, *spanw), = columns["%s_%s" % (west, side)]
            (xe, *spane), = columns["%s_%s" % (east, side)]
            print("%s_%s at %d, %s_%s at %d, over %s and %s" % (west, side, xw, east, side, xe, spanw, spane),
                  flush=True)
            assert xw + xe == fd.WIDTH
            # The cross-coupled gates of a latch row take two tracks, so one column may run one further
            assert all(abs(w - e) <= 420 for w, e in zip(spanw, spane))


def test_metal4_over_the_latch_nodes_is_mirror_symmetric(drawing):
    columns = drawing.facts["columns"]
    for side in ("bl", "blb"):
        (_, lo, hi), = columns["a_%s" % side]
        clipped = set()
        for layer, x1, y1, x2, y2 in drawing.boxes:
            if layer == "Metal4.drawing" and y1 < hi and lo < y2:
                clipped.add((x1, max(y1, lo), x2, min(y2, hi)))
        mirrored = {(fd.WIDTH - x2, y1, fd.WIDTH - x1, y2) for x1, y1, x2, y2 in clipped}
        print("%d Metal4 boxes over the latch of %s" % (len(clipped), side.upper()), flush=True)
        assert clipped == mirrored


def test_twin_nets_of_a_mirrored_row_share_track_heights():
    from picketcells.primitives.mos import MosUnit, Row
    from picketcells.primitives.tech import Tech
    tech = Tech()
    west = MosUnit(tech, "nmos", 1000, 300, 2, "a", "b", "p", "A")
    east = MosUnit(tech, "nmos", 1000, 300, 2, "b", "a", "q", "B", True)
    row = Row(tech, [west, east], (), {"b": "a", "q": "p"}, {})
    assert row.sd_tracks(0, "a") == row.sd_tracks(0, "b")
    assert row.sd_tracks(0, "p") == row.sd_tracks(0, "q")
    assert row.sd_tracks(0, "a") != row.sd_tracks(0, "p")
    assert len(row.gate_nets) == 2
    plain = Row(tech, [west, east])
    assert plain.sd_tracks(0, "a") != plain.sd_tracks(0, "b")


def test_a_mirrored_pair_is_one_row_west_then_east():
    from picketcells.primitives.pair import Device, pair_rows
    from picketcells.primitives.tech import Tech
    tech = Tech()
    a = Device("MA", "nmos", 2000, 300, 2, "a", "b", "p")
    b = Device("MB", "nmos", 2000, 300, 2, "b", "a", "q")
    d = Device("MD", "nmos", 1000, 300, 1, "VSS", "VSS", "VSS")
    rows = pair_rows(tech, a, b, 7000, (d, d), mirror=({"b": "a", "q": "p"}, {}))
    assert len(rows) == 1
    assert [u.name.rsplit(".", 1)[0] for u in rows[0].units] == ["MD", "MA", "MB", "MD"]
    assert [u.flip for u in rows[0].units] == [False, False, True, True]
    common = pair_rows(tech, a, b, 7000, (d, d))
    assert len(common) == 2


@pytest.mark.parametrize("apart", [920, 1500])
def test_close_via_pads_of_one_net_join(apart):
    from picketcells.primitives.geom import Drawing
    from picketcells.primitives.mos import Track
    from picketcells.primitives.route import PAD_HALF, Router
    from picketcells.primitives.tech import Tech
    tech = Tech()
    x = 7260
    router = Router(tech, 8000, 20000, [x])
    router.add_tracks([Track("n", 5000, [6000]), Track("n", 5000 + apart, [6000])])
    router.lift("n", [x])
    dw = Drawing("pads")
    router.route(dw)
    m3 = sorted((b[2], b[4]) for b in dw.boxes if b[0] == "Metal3.drawing" and b[1] == x - 100)
    print("Metal3 at the column: %s" % m3, flush=True)
    covered = [m3[0]]
    for y1, y2 in m3[1:]:
        if y1 <= covered[-1][1]:
            covered[-1] = (covered[-1][0], max(covered[-1][1], y2))
        else:
            covered.append((y1, y2))
    gaps = [b[0] - a[1] for a, b in zip(covered, covered[1:])]
    if apart < 2 * PAD_HALF + 210:
        assert len(covered) == 1
    else:
        assert gaps and min(gaps) >= 210
