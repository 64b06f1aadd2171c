"""MIM capacitor and rppd chain primitives"""
import os
import re
import subprocess

import pytest

from picketcells.primitives.mos import LayoutError
from picketcells.primitives.passive import mim_cap, rppd_chain, stack_pitch, tracks_at
from picketcells.primitives.tech import Tech

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech")
MODELS = os.path.join(KIT, "ngspice", "models")
R3_CMC = os.path.join(KIT, "ngspice", "osdi", "r3_cmc.osdi")
# Sizes drawn in pk_fault_detector; 1.14 um squares fall under MIM.f, so its small cap is 1.145 um.
CAPS = [(2700, 2700), (2000, 2000), (1145, 1145)]
CHAIN = dict(w_nm=500, l_nm=35000, segments=10)
# Metal below Metal4, or any front-end layer, never belongs to a cap.
CAP_LAYERS = {"Metal4.drawing", "Via4.drawing", "Metal5.drawing", "TopVia1.drawing", "TopMetal1.drawing"}


@pytest.fixture(scope="module")
def tech():
    return Tech()


def um(text):
    """A PCell parameter such as "2.7u" in nm."""
    assert text.endswith("u"), text
    return int(round(float(text[:-1]) * 1000))


def inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


# ---------------------------------------------------------------- kit figures

def section(path, name):
    """One .LIB section of a kit corner file."""
    text = open(path, encoding="utf-8").read()
    found = re.search(r"^\.lib\s+%s\s*$(.*?)^\.endl\s+%s\s*$" % (name, name), text, re.I | re.M | re.S)
    assert found, "no section %s in %s" % (name, path)
    return found.group(1)


def block(path, start, end):
    text = open(path, encoding="utf-8").read()
    found = re.search(r"^%s.*?^%s" % (start, end), text, re.I | re.M | re.S)
    assert found, "no %s in %s" % (start, path)
    return found.group(0)


def number(text, name, where):
    found = re.search(r"\b%s\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b" % re.escape(name), text, re.I)
    assert found, "no %s in %s" % (name, where)
    return float(found.group(1))


def cmim_terms():
    """Area (F/um2) and edge (F/um) terms of cap_cmim at the typical corner."""
    area = number(section(os.path.join(MODELS, "cornerCAP.lib"), "cap_typ"), "cap_carea", "cap_typ")
    model = block(os.path.join(MODELS, "capacitors_mod.lib"), r"\.model cmim_core", r".*\)")
    return area, number(model, "CJSW", "cmim_core")


def rppd_terms():
    """Sheet (ohm), width offset (um) and head term (ohm um) of rppd at the typical corner."""
    path = os.path.join(MODELS, "resistors_mod.lib")
    sheet = number(section(os.path.join(MODELS, "cornerRES.lib"), "res_typ"), "rsh_rppd", "res_typ")
    sub = block(path, r"\.subckt rppd", r"\.ends rppd")
    grow = re.search(r"weff\s*=\s*w\s*\+\s*([0-9.]+e-6)", sub)
    assert grow, "no weff of rppd in %s" % path
    model = block(path, r"\.model res_rppd", r"\+smm_l")
    dw = float(grow.group(1)) * 1e6 + number(model, "xw", "res_rppd")
    return sheet, dw, number(sub, "rzspec", "rppd") * 1e6


def cmim_ff(w_nm, l_nm):
    area, edge = cmim_terms()
    w, l = w_nm / 1000, l_nm / 1000
    return (area * w * l + edge * 2 * (w + l)) * 1e15


def rppd_ohm(w_nm, lengths):
    sheet, dw, head = rppd_terms()
    w = w_nm / 1000
    return sum(sheet * l / 1000 / (w + dw) + 2 * head / w for l in lengths)


def ngspice_run(tmp_path, name, deck):
    path = tmp_path / (name + ".sp")
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, "ngspice failed on %s: %s" % (name, (run.stdout + run.stderr)[-800:])
    values = dict(re.findall(r"^(\w+) = ([-+0-9.e]+)\s*$", run.stdout, re.M))
    return {k: float(v) for k, v in values.items()}


# ---------------------------------------------------------------- capacitor

@pytest.mark.parametrize("side", ["east", "west"])
def test_cap_lands_on_two_columns(tech, side):
    columns = [tech.column_x(i) for i in range(20)]
    for w, l in CAPS:
        cap = mim_cap(tech, "c", w, l, x=200, side=side)
        f = cap.facts
        print("%s %.3f x %.3f um: footprint %s, top %s, bottom %s, columns %s"
              % (side, w / 1000, l / 1000, f["footprint"], f["top"], f["bottom"], f["columns"]), flush=True)
        assert f["footprint"][:2] == (0, 0)
        assert {b[0] for b in cap.boxes} <= CAP_LAYERS
        assert all(inside(b[1:], f["footprint"]) for b in cap.boxes)
        pads = [b[1:] for b in cap.boxes if b[0] == "Metal4.drawing"]
        assert len(pads) == 2
        for plate in ("top", "bottom"):
            x, y = f[plate]
            assert x + 200 in columns, "%s landing off the column grid" % plate
            assert (x - 100, y - 360, x + 100, y + 360) in pads
            assert any(b[0] == "Via4.drawing" and (b[1] + b[3]) // 2 == x and (b[2] + b[4]) // 2 == y
                       for b in cap.boxes)
        # The island is on the chosen side of the plate
        assert (f["top"][0] > f["bottom"][0]) == (side == "east")
        (pcell, params, mx, my, _), = cap.devices
        assert pcell == "cmim" and (um(params["w"]), um(params["l"])) == (w, l)
        assert (mx, my, mx + w, my + l) == f["mim"]


def test_cap_columns_chosen_by_the_caller(tech):
    cap = mim_cap(tech, "c", 2000, 2000, x=200, side="east", top_x=5160, bottom_x=1580)
    print("columns %s, footprint %s" % (cap.facts["columns"], cap.facts["footprint"]), flush=True)
    assert cap.facts["columns"] == (5160, 1580)
    assert cap.facts["top"][0] == 4960 and cap.facts["bottom"][0] == 1380
    # A landing past the plate's own Metal5 grows the plate, and the island moves along.
    wide = mim_cap(tech, "c", 2000, 2000, x=200, side="east", bottom_x=3680)
    plain = mim_cap(tech, "c", 2000, 2000, x=200, side="east")
    print("grown footprint %s, plain %s" % (wide.facts["footprint"], plain.facts["footprint"]), flush=True)
    assert wide.facts["footprint"][2] > plain.facts["footprint"][2]


def test_cap_value_against_the_kit_model(tech, tmp_path, ngspice):
    drawn = []
    for w, l in CAPS + [(2000, 2500)]:
        cap = mim_cap(tech, "c", w, l)
        (_, params, _, _, _), = cap.devices
        drawn.append((um(params["w"]), um(params["l"]), cap.facts["value_ff"]))
    lines = ["* cap_cmim against its area and edge terms",
             ".lib %s cap_typ" % os.path.join(MODELS, "cornerCAP.lib")]
    for i, (w, l, _) in enumerate(drawn):
        lines += ["X%d p%d 0 cap_cmim w=%gu l=%gu" % (i, i, w / 1000, l / 1000), "V%d p%d 0 dc 0 ac 1" % (i, i)]
    lines += [".control", "ac lin 1 1meg 1meg"]
    lines += ["let c%d = abs(imag(i(V%d)))/(2*pi*1e6)" % (i, i) for i in range(len(drawn))]
    lines += ["print c%d" % i for i in range(len(drawn))] + [".endc", ".end", ""]
    sim = ngspice_run(tmp_path, "cmim", "\n".join(lines))
    for i, (w, l, value) in enumerate(drawn):
        model, kit = sim["c%d" % i] * 1e15, cmim_ff(w, l)
        print("%.3f x %.3f um: drawn %.4f fF, kit terms %.4f fF, ngspice %.4f fF"
              % (w / 1000, l / 1000, value, kit, model), flush=True)
        assert kit == pytest.approx(model, rel=2e-3)
        assert value == pytest.approx(kit, rel=2e-3)


def test_stack_pitch_keeps_plates_and_straps_apart(tech):
    big, mid, small = (mim_cap(tech, "c", w, l) for w, l in CAPS)
    pitches = {(a, b): stack_pitch(x, y) for (a, x), (b, y) in
               [((p, s), (q, t)) for p, s in (("big", big), ("mid", mid), ("small", small))
                for q, t in (("big", big), ("mid", mid), ("small", small))]}
    for k, v in sorted(pitches.items()):
        print("pitch %s under %s: %.3f um" % (k[0], k[1], v / 1000), flush=True)
    # TopMetal1 space (TM1.b) binds the 2.7 and 1.145 um caps, Metal5 space (M5.e) the 2.0 um ones.
    assert pitches[("big", "big")] == 4160
    assert pitches[("mid", "mid")] == 3440
    assert pitches[("small", "small")] == 3280
    assert pitches[("big", "small")] != pitches[("small", "big")]
    for (a, b), pitch in pitches.items():
        lower, upper = {"big": big, "mid": mid, "small": small}[a], {"big": big, "mid": mid, "small": small}[b]
        assert pitch >= lower.facts["footprint"][3] + 240
        assert pitch + upper.facts["topmetal"][0] - lower.facts["topmetal"][1] >= 1640


@pytest.mark.parametrize("w, l, message", [
    (1135, 2000, "under the 1.14 um MIM minimum"),
    (2000, 1135, "under the 1.14 um MIM minimum"),
    (1140, 1140, "under the 1.30 um2 MIM minimum"),
    (2002, 2000, "off the 5 nm grid"),
    (2000, 2702, "off the 5 nm grid"),
])
def test_cap_refuses_bad_sizes(tech, w, l, message):
    with pytest.raises(LayoutError, match=message) as e:
        mim_cap(tech, "c", w, l)
    print("%d x %d nm: %s" % (w, l, e.value), flush=True)


def test_cap_refuses_bad_placement(tech):
    for kwargs, message in [(dict(x=203), "off the 5 nm grid"), (dict(side="north"), "east or west"),
                            (dict(top_x=4500), "not on the Metal3/Metal4 column grid"),
                            (dict(top_x=2840), "under the plate"),
                            (dict(bottom_x=320, x=400), "west of the plate")]:
        with pytest.raises(LayoutError, match=message) as e:
            mim_cap(tech, "c", 2000, 2000, **kwargs)
        print("%s: %s" % (kwargs, e.value), flush=True)


# ---------------------------------------------------------------- resistor chain

def test_chain_builds_with_ends_on_two_tracks(tech):
    chain = rppd_chain(tech, "r", nets=("P", "N"), **CHAIN)
    f = chain.facts
    print("chain: footprint %s, pitch %d, segments %s" % (f["footprint"], f["pitch"], f["segments"]), flush=True)
    assert sum(um(p["l"]) for _, p, _, _, _ in chain.devices) == CHAIN["l_nm"]
    assert {um(p["w"]) for _, p, _, _, _ in chain.devices} == {CHAIN["w_nm"]}
    assert len(chain.devices) == CHAIN["segments"]
    # Fits the 8.0 um cell with 0.2 um to spare on each side
    assert f["footprint"][2] <= 7600
    a, b = f["tracks"]
    assert (a.net, b.net) == ("P", "N") and a.y - b.y == tech.m2_pitch
    for t in f["tracks"]:
        x, = t.xs
        assert ("Via1.drawing", x - 95, t.y - 95, x + 95, t.y + 95) in chain.boxes
        assert any(b[0] == "Metal1.drawing" and inside((x - 95, t.y - 145, x + 95, t.y + 145), b[1:])
                   for b in chain.boxes)
    assert all(inside(b[1:], f["footprint"]) for b in chain.boxes)
    moved = tracks_at(chain, 490, 1200)
    assert [(t.y, t.xs) for t in moved] == [(a.y + 1200, [a.xs[0] + 490]), (b.y + 1200, [b.xs[0] + 490])]


def test_odd_chain_ends_at_both_sides(tech):
    chain = rppd_chain(tech, "r", 500, 35000, 7)
    a, b = chain.facts["tracks"]
    print("odd chain: ends at %d and %d nm, footprint %s" % (a.y, b.y, chain.facts["footprint"]), flush=True)
    assert b.y - a.y > 5000 and b.xs[0] > a.xs[0]


def test_chain_value_against_the_kit_model(tech, tmp_path, ngspice):
    chain = rppd_chain(tech, "r", **CHAIN)
    lengths = [um(p["l"]) for _, p, _, _, _ in chain.devices]
    w = um(chain.devices[0][1]["w"])
    total = sum(lengths)
    deck = "\n".join([
        "* rppd at the chain's total length",
        ".lib %s res_typ" % os.path.join(MODELS, "cornerRES.lib"),
        "X1 a 0 0 rppd w=%gu l=%gu" % (w / 1000, total / 1000),
        "I1 0 a dc 1u",
        ".control", "pre_osdi %s" % R3_CMC, "op", "let r = v(a)/1e-6", "print r", ".endc", ".end", ""])
    single = ngspice_run(tmp_path, "rppd", deck)["r"]
    sheet, dw, head = rppd_terms()
    heads = 2 * head / (w / 1000)
    drawn, kit = chain.facts["value_ohm"], rppd_ohm(w, lengths)
    extra = (len(lengths) - 1) * heads
    print("rppd %.3f x %.3f um in %d segments: drawn %.1f ohm, kit terms %.1f ohm, one rppd in ngspice %.1f ohm,"
          " extra heads %.1f ohm (%.2f %%)" % (w / 1000, total / 1000, len(lengths), drawn, kit, single,
                                            extra, 100 * extra / single), flush=True)
    assert kit - extra == pytest.approx(single, rel=1e-3)
    assert drawn == pytest.approx(kit, rel=1e-3)
    assert chain.facts["head_ohm"] == pytest.approx(heads)


@pytest.mark.parametrize("kwargs, message", [
    (dict(w_nm=495), "under the 0.5 um rppd minimum"),
    (dict(w_nm=502), "off the 5 nm grid"),
    (dict(l_nm=35002), "off the 5 nm grid"),
    (dict(l_nm=35005), "does not split into 10 equal segments"),
    (dict(l_nm=35000, segments=6), "does not split into 6 equal segments"),
    (dict(l_nm=4000), "under the 0.5 um rppd minimum length"),
    (dict(segments=0), "no count of segments"),
])
def test_chain_refuses_bad_sizes(tech, kwargs, message):
    with pytest.raises(LayoutError, match=message) as e:
        rppd_chain(tech, "r", **dict(CHAIN, **kwargs))
    print("%s: %s" % (kwargs, e.value), flush=True)


# ---------------------------------------------------------------- drawn by the kit's PCells

GDS_SCRIPT = """
import sys
sys.path.insert(0, %(root)r)
from picketcells.export.gds import write_gds
from picketcells.primitives.geom import Drawing
from picketcells.primitives.passive import mim_cap, rppd_chain
from picketcells.primitives.tech import Tech
tech = Tech()
top = Drawing("top")
for i, (w, l, side) in enumerate(%(caps)r):
    top.place(mim_cap(tech, "cap%%d" %% i, w, l, side=side), 0, i * 10000)
top.place(rppd_chain(tech, "chain", %(w)d, %(l)d, %(n)d), 10000, 0)
write_gds(top, tech, %(gds)r)
"""


@pytest.mark.usefixtures("klayout_and_kit")
def test_pcells_agree_with_the_drawing(tech, tmp_path):
    import klayout.db as db
    caps = [(w, l, "east") for w, l in CAPS] + [(1145, 3000, "west"), (2000, 2500, "east"), (3520, 1400, "west")]
    gds = tmp_path / "passive.gds"
    script = tmp_path / "passive_gds.py"
    script.write_text(GDS_SCRIPT % dict(root=ROOT, caps=caps, w=CHAIN["w_nm"], l=CHAIN["l_nm"],
                                        n=CHAIN["segments"], gds=str(gds)))
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(KIT, "klayout"))
    run = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=ROOT, env=env, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0 and gds.is_file(), run.stdout + run.stderr
    ly = db.Layout()
    ly.read(str(gds))

    def region(cell, layer):
        return db.Region(cell.begin_shapes_rec(ly.layer(*layer))).merged()

    def boxes(region):
        return [(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in region.each()]

    for i, (w, l, side) in enumerate(caps):
        cell = ly.cell("cap%d" % i)
        facts = mim_cap(tech, "cap%d" % i, w, l, side=side).facts
        mim, = boxes(region(cell, (36, 0)))
        strap, = boxes(region(cell, (126, 0)))
        print("cap %.3f x %.3f um %s: MIM %s, TopMetal1 %s, bbox %s" % (w / 1000, l / 1000, side, mim, strap,
                                                                     cell.bbox()), flush=True)
        # w runs along x, and the PCell's TopMetal1 lies within the strap as one rectangle
        assert mim == facts["mim"] and mim[2] - mim[0] == w
        assert (strap[1], strap[3]) == facts["topmetal"]
        assert min(strap[2] - strap[0], strap[3] - strap[1]) >= 1640
        assert region(cell, (126, 0)).count() == 1 and region(cell, (126, 0)).area() == (
            (strap[2] - strap[0]) * (strap[3] - strap[1]))
        box = cell.bbox()
        assert inside((box.left, box.bottom, box.right, box.top), facts["footprint"])
        kept = {(info.layer, info.datatype) for info in ly.layer_infos()
                if not cell.bbox_per_layer(ly.layer(info)).empty()}
        assert kept <= {(36, 0), (129, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)}, kept

    chain = ly.cell("chain")
    bodies = boxes(region(chain, (128, 0)))
    facts = rppd_chain(tech, "chain", CHAIN["w_nm"], CHAIN["l_nm"], CHAIN["segments"]).facts
    print("chain: %d PolyRes bodies %s..., bbox %s" % (len(bodies), bodies[:2], chain.bbox()), flush=True)
    assert len(bodies) == CHAIN["segments"]
    assert sum(b[3] - b[1] for b in bodies) == CHAIN["l_nm"]
    assert {b[2] - b[0] for b in bodies} == {CHAIN["w_nm"]}
    box = chain.bbox()
    assert (box.left, box.bottom, box.right, box.top) == facts["footprint"]
