"""Derives picketcells/tech/sg13g2.yaml from the IHP SG13G2 kit.

Run from the project root: klayout -zz -r picketcells/tech/derive.py
with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout.
It places SG13_dev nmos, pmos, ptap1 and ntap1 at reference sizes, measures them,
and reads rule values and the layer map from the kit's own files.
"""
import math
import os
import re
import sys
import xml.etree.ElementTree as ET

KIT = "ihp-sg13g2"
OUT = os.environ.get("PK_TECH_OUT", "picketcells/tech/sg13g2.yaml")

# Rules the primitives use; each must be found in the kit's files.
RULES = [
    "Act.a", "Act.b", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d",
    "Cnt.e", "Cnt.f", "M1.a", "M1.b", "M1.c1", "M2.a", "M2.b", "M2.c1", "M3.a", "M3.b",
    "V1.a", "V1.b", "V1.c", "V1.c1", "V2.a", "V2.b", "V2.c", "pSD.c", "pSD.c1", "pSD.d",
    "pSD.j", "NW.a", "NW.c", "NW.d", "NW.e", "NW.f", "NBL.a", "M1.d", "M2.d",
]

LAYERS = [
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "nSD.drawing",
    "NWell.drawing", "nBuLay.drawing", "Substrate.drawing",
    "Metal1.drawing", "Metal1.pin", "Metal1.text", "Via1.drawing",
    "Metal2.drawing", "Metal2.pin", "Metal2.text", "Via2.drawing",
    "Metal3.drawing", "Metal3.pin", "Metal3.text", "prBoundary.boundary",
]


def fail(msg):
    sys.stderr.write("derive: " + msg + "\n")
    sys.exit(2)


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set; it must name the folder that holds %s" % KIT)
    kit = os.path.join(root, KIT)
    tech = os.path.join(kit, "libs.tech", "klayout", "tech")
    if not os.path.isdir(tech):
        fail("no %s kit at %s (PDK_ROOT=%s): %s is missing" % (KIT, kit, root, tech))
    return kit, tech


def read_rules(tech):
    docs = os.path.join(tech, "drc", "docs")
    deck = os.path.join(tech, "drc", "rule_decks", "sg13g2_maximal.drc")
    found, sources = {}, []
    for name in ("main_rules.md", "extra_rules.md"):
        path = os.path.join(docs, name)
        if not os.path.isfile(path):
            fail("rule table %s is missing from the kit" % path)
        sources.append(path)
        for line in open(path, encoding="utf-8"):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if len(cells) >= 3:
                try:
                    found.setdefault(cells[0], float(cells[-1]))
                except ValueError:
                    pass
    # The tables leave some rules out; the deck's messages state them with their values.
    if os.path.isfile(deck):
        sources.append(deck)
        pat = re.compile(r'output\("([^"]+)",\s*"[^"]*?=\s*([0-9.]+)\s*(?:µm|um)?[^"]*"\)')
        for m in pat.finditer(open(deck, encoding="utf-8").read()):
            found.setdefault(m.group(1), float(m.group(2)))
    missing = [r for r in RULES if r not in found]
    if missing:
        fail("rules not found in the kit's files: " + ", ".join(missing))
    return {r: found[r] for r in RULES}, sources


def read_layers(tech):
    path = os.path.join(tech, "sg13g2.lyp")
    if not os.path.isfile(path):
        fail("layer map %s is missing from the kit" % path)
    table = {}
    for props in ET.parse(path).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if name and source and re.fullmatch(r"\d+/\d+", source.strip()):
            table[name.strip()] = [int(v) for v in source.strip().split("/")]
    missing = [n for n in LAYERS if n not in table]
    if missing:
        fail("layers not in %s: %s" % (path, ", ".join(missing)))
    return {n: table[n] for n in LAYERS}, path


def main():
    kit, tech = kit_paths()
    try:
        import pya
    except ImportError:
        fail("the KLayout module pya is missing: run klayout -zz -r picketcells/tech/derive.py")
    import yaml

    rules, rule_sources = read_rules(tech)
    layers, lyp = read_layers(tech)
    lib = pya.Library.library_by_name("SG13_dev")
    if lib is None:
        fail("KLayout has no SG13_dev library: set KLAYOUT_PATH=%s/libs.tech/klayout" % kit)

    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    rev = {tuple(v): k for k, v in layers.items()}

    def shapes(name, params):
        cell = ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            fail("SG13_dev has no PCell %s" % name)
        out = {}
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            key = rev.get((info.layer, info.datatype))
            if key is None:
                continue
            for s in cell.shapes(li).each():
                if s.is_box() or s.is_polygon():
                    b = s.dbbox()
                    out.setdefault(key, []).append([round(b.left, 3), round(b.bottom, 3),
                                                    round(b.right, 3), round(b.top, 3)])
        for k in out:
            out[k].sort()
        return out

    def bbox(boxes):
        return [min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes)]

    reference, mos = {}, {}
    for kind in ("nmos", "pmos"):
        per_l = {}
        for l_um in (0.13, 0.4):
            params = {"w": "2u", "l": "%gu" % l_um, "ng": 2}
            s = shapes(kind, params)
            act = bbox(s["Activ.drawing"])
            polys = sorted(b for b in s["GatPoly.drawing"] if b[3] - b[1] > 1.0)
            polys = sorted({tuple(b) for b in polys})
            if len(polys) != 2:
                fail("%s reference: expected 2 gate fingers, found %d" % (kind, len(polys)))
            strips = sorted({tuple(b) for b in s["Metal1.drawing"] if b[3] - b[1] > 0.5})
            per_l[l_um] = dict(
                pitch=round(polys[1][0] - polys[0][0], 3),
                sd_end=round(polys[0][0] - act[0], 3),
                width=round(act[2] - act[0], 3),
                strip_offset=round(strips[0][0] - act[0], 3),
                strip_width=round(strips[0][2] - strips[0][0], 3),
                endcap=round(polys[0][3] - act[3], 3),
                strip_bottom=round(strips[0][1] - act[1], 3),
                strip_top=round(strips[0][3] - act[3], 3),
            )
            if l_um == 0.13:
                reference[kind] = {"params": params, "shapes": s}
                if kind == "pmos":
                    nw, psd = bbox(s["NWell.drawing"]), bbox(s["pSD.drawing"])
                    mos["pmos_nwell_enclosure_um"] = round(act[0] - nw[0], 3)
                    mos["pmos_psd_enclosure_x_um"] = round(act[0] - psd[0], 3)
                    mos["pmos_psd_enclosure_y_um"] = round(act[1] - psd[1], 3)
        a, b = per_l[0.13], per_l[0.4]
        extra_a, extra_b = round(a["pitch"] - 0.13, 3), round(b["pitch"] - 0.4, 3)
        if extra_a != extra_b or a["sd_end"] != b["sd_end"]:
            fail("%s: diffusion between gates depends on l (%g, %g um); the primitives assume it does not"
                 % (kind, extra_a, extra_b))
        # Under 0.3 um a finger sits centred in a 0.3 um tall contact diffusion, its gates further apart.
        s = shapes(kind, {"w": "0.3u", "l": "0.13u", "ng": 2})
        acts = s["Activ.drawing"]
        polys = sorted({tuple(b) for b in s["GatPoly.drawing"]})
        mos[kind + "_narrow_below_um"] = 0.3
        mos[kind + "_narrow_height_um"] = round(max(b[3] for b in acts) - min(b[1] for b in acts), 3)
        mos[kind + "_narrow_sd_end_um"] = round(polys[0][0] - min(b[0] for b in acts), 3)
        mos[kind + "_narrow_sd_inner_um"] = round(polys[1][0] - polys[0][2], 3)
        mos[kind + "_sd_inner_um"] = extra_a
        mos[kind + "_sd_end_um"] = a["sd_end"]
        mos[kind + "_strip_offset_um"] = a["strip_offset"]
        mos[kind + "_strip_width_um"] = a["strip_width"]
        mos[kind + "_poly_endcap_um"] = a["endcap"]
        if a["strip_bottom"] != 0 or a["strip_top"] != 0:
            fail("%s: source/drain Metal1 does not span the diffusion" % kind)

    taps = {}
    for kind, params in (("ptap1", {"w": "1u", "l": "0.3u"}), ("ntap1", {"w": "1u", "l": "1u"})):
        s = shapes(kind, params)
        act = bbox(s["Activ.drawing"])
        reference[kind] = {"params": params, "shapes": s}
        if kind == "ptap1":
            taps["ptap1_psd_enclosure_um"] = round(act[0] - bbox(s["pSD.drawing"])[0], 3)
        else:
            taps["ntap1_nwell_enclosure_um"] = round(act[0] - bbox(s["NWell.drawing"])[0], 3)
            taps["ntap1_draws_nbulay"] = "nBuLay.drawing" in s
        cont = s["Cont.drawing"]
        xs = sorted({b[0] for b in cont})
        taps[kind + "_cont_pitch_um"] = round(xs[1] - xs[0], 3) if len(xs) > 1 else None

    def pitch(a, b):
        # Track centres on a 20 nm step keep every wire edge on the 10 nm grid.
        return round(math.ceil(round((rules[a] + rules[b]) / 0.02, 6)) * 0.02, 3)

    m2_pitch, m3_pitch = pitch("M2.a", "M2.b"), pitch("M3.a", "M3.b")
    half = 4.0  # one column pitch: pass-through twins sit one period to the right
    n3 = int((half - rules["M3.a"] - rules["M3.b"]) // m3_pitch) + 1
    # Centring the tracks in each half makes the grid mirror-symmetric about the cell's middle.
    m3_first = round((half - (n3 - 1) * m3_pitch) / 2, 3)
    grids = {
        "placement": {"name": "placement_basic", "x_um": 0.01, "y_um": 0.01},
        "routing": {
            "m2_h": {"layer": "Metal2", "direction": "horizontal", "pitch_um": m2_pitch,
                     "width_um": rules["M2.a"]},
            "m3_v": {"layer": "Metal3", "direction": "vertical", "scope_um": [0.0, half],
                     "elements_um": [round(m3_first + k * m3_pitch, 3) for k in range(n3)],
                     "width_um": rules["M3.a"]},
        },
    }

    doc = {
        "kit": KIT,
        "sources": sorted(set(rule_sources + [lyp, "SG13_dev PCells (nmos, pmos, ptap1, ntap1)"])),
        "dbu_um": 0.001,
        "layers": layers,
        "rules_um": rules,
        "mos": mos,
        "taps": taps,
        "grids": grids,
        "reference": reference,
    }
    root = os.environ["PDK_ROOT"]
    doc["sources"] = [p.replace(root, "$PDK_ROOT") for p in doc["sources"]]
    header = ("# generated by picketcells/tech/derive.py (klayout -zz -r) from the %s kit's files "
              "and SG13_dev PCells; do not edit\n" % KIT)
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    with open(OUT, "w", encoding="utf-8") as f:
        f.write(header)
        yaml.safe_dump(doc, f, sort_keys=True, default_flow_style=None, width=100)
    print("derive: wrote %s" % OUT)


main()
