"""pk_sense_amp layout, 8.0 um wide."""
import os
import re
import sys

if __name__ in ("__main__", "pya") or "pya" in sys.modules:
    sys.path.insert(0, os.getcwd())

CELL = "pk_sense_amp"
WIDTH = 8000                      # nm; two 4.0 um columns
HALF = 4000
RAIL_W = 380                      # Metal2 rails stay under the 0.39 um wide-metal spacing class
EDGE_RING = 320                   # ring Activ from the cell's west and east edges (an n+ ring's NWell fits inside)
RING_GAP = 300                    # ring Activ to the pair's Activ, Metal1 and pSD
BLOCK_GAP = 400                   # between stacked blocks
ROW_GAP = 200                     # between rows: Metal1 pads 0.2 um apart
EDGE_ROW = 300                    # free rows' Activ from the west and east edges

# Pin columns on the m3_v grid (um); twins sit 4.0 um to the right.
# The pins fill the middle of the left half, so that the columns next to the cell's middle
# (3.68, 4.32 um) carry sn and snb, shielded by VSS and VDD from BLB and X_BL.
PIN_X = {"BL": 1.16, "DOUT": 1.58, "ISVALID": 2.00, "DOUTB": 2.42, "BLB": 2.84}
# Internal columns (um). Shields run the cell's height beside every bitline wire. tail sits
# behind the VDD shield at 0.32: beside BL and BLB it put about 4 mV of kick on them. sek shares
# that column below tail.
COLUMNS = [("sn", [3.68], False, False), ("snb", [4.32], False, False),
           ("VSS", [3.26, 7.26], True, False), ("VDD", [0.74, 4.74], True, False),
           ("tail", [0.32], False, False), ("sek", [0.32], False, False),
           ("SE", [7.68], False, False)]
SOUTH, NORTH = ("BL", "BLB"), ("DOUT", "DOUTB")
# Below sn and snb their columns join VSS, so the tail switch has four ways to the VSS rail.
VSS_FILL = (3.68, 4.32)
# Via2 cuts of the nets that carry the read current come in pairs where the tracks leave room.
DOUBLE_CUTS = ("tail", "VSS", "VDD", "SE")
# Rails, bottom edge of each from the cell's south edge (um); VPRE's slot stays empty for the detector.
RAILS = {"VSS": 0.0, "VPRE": 0.80, "SE": 1.60}

# Instance: (kind, d, g, s); bulk is VSS for nmos and VDD for pmos.
TOPOLOGY = {
    "MTAIL": ("nmos", "tail", "SE", "VSS"),
    "MI_BL": ("nmos", "sn", "BL", "tail"),
    "MI_BLB": ("nmos", "snb", "BLB", "tail"),
    "MD_1": ("nmos", "VSS", "VSS", "VSS"),
    "MD_2": ("nmos", "VSS", "VSS", "VSS"),
    "MLN_1": ("nmos", "sn", "snb", "tail"),
    "MLN_2": ("nmos", "snb", "sn", "tail"),
    "MLP_1": ("pmos", "sn", "snb", "VDD"),
    "MLP_2": ("pmos", "snb", "sn", "VDD"),
    "MPRE_1": ("pmos", "sn", "SE", "VDD"),
    "MPRE_2": ("pmos", "snb", "SE", "VDD"),
    "MEQ": ("pmos", "sn", "SE", "snb"),
    "MOP_1": ("pmos", "DOUT", "sn", "VDD"),
    "MON_1": ("nmos", "DOUT", "sn", "VSS"),
    "MOP_2": ("pmos", "DOUTB", "snb", "VDD"),
    "MON_2": ("nmos", "DOUTB", "snb", "VSS"),
    "MKPASS": ("nmos", "sek", "VDD", "SE"),
    "MK_BL": ("nmos", "sek", "BL", "sek"),
    "MK_BLB": ("nmos", "sek", "BLB", "sek"),
}


class SizesError(Exception):
    pass


def _length_nm(value, what):
    """A length in um (number) or a SPICE-style string such as '2u' or '400n', in nm."""
    if isinstance(value, bool):
        raise SizesError("%s: %r is not a length" % (what, value))
    if isinstance(value, (int, float)):
        return int(round(value * 1000))
    m = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:e-?[0-9]+)?)\s*(u|n|um|nm)?\s*", str(value), re.I)
    if not m:
        raise SizesError("%s: %r is not a length" % (what, value))
    v = float(m.group(1))
    unit = (m.group(2) or "u").lower()
    return int(round(v if unit.startswith("n") else v * 1000))


def load_sizes(path):
    """Sizes of every instance as {name: (w_nm, l_nm, ng)}.

    Reads sizes.toml ([pk_sense_amp.NAME] with w_um, l_um, ng; or w, l as '2u') or, before
    it exists, a SPICE netlist of the cell (XNAME ... w= l= ng=).
    """
    if not os.path.isfile(path):
        raise SizesError("sizes file %s not found" % path)
    raw = {}
    if path.endswith(".toml"):
        import tomllib
        try:
            with open(path, "rb") as f:
                data = tomllib.load(f)
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
            raise SizesError("sizes file %s is not valid TOML: %s" % (path, e))
        table = data.get(CELL, data)
        if not isinstance(table, dict):
            raise SizesError("sizes file %s: [%s] is not a table" % (path, CELL))
        for key, entry in table.items():
            name = key[1:] if key.upper().startswith("X") and key[1:] in TOPOLOGY else key
            if name in TOPOLOGY:
                if not isinstance(entry, dict):
                    raise SizesError("sizes file %s: %s is not a table" % (path, key))
                raw[name] = entry
    else:
        for line in open(path, encoding="utf-8", errors="replace"):
            tok = line.split()
            if tok and tok[0].upper().startswith("X") and tok[0][1:] in TOPOLOGY:
                raw[tok[0][1:]] = dict(t.split("=", 1) for t in tok if "=" in t)
    sizes = {}
    for name in TOPOLOGY:
        if name not in raw:
            raise SizesError("sizes file %s has no size for %s" % (path, name))
        e = {k.lower(): v for k, v in raw[name].items()}
        try:
            w = _length_nm(e["w_um"] if "w_um" in e else e["w"], "%s w" % name)
            l = _length_nm(e["l_um"] if "l_um" in e else e["l"], "%s l" % name)
            ng = e.get("ng", e.get("nf", 1))
            ng = int(float(ng))
        except KeyError as k:
            raise SizesError("sizes file %s: %s has no %s" % (path, name, k))
        except (TypeError, ValueError):
            raise SizesError("sizes file %s: %s has a bad ng %r" % (path, name, e.get("ng")))
        if w <= 0 or l <= 0 or ng < 1:
            raise SizesError("sizes file %s: %s has w %d nm, l %d nm, ng %d" % (path, name, w, l, ng))
        sizes[name] = (w, l, ng)
    return sizes


def build(sizes, tech):
    """The pk_sense_amp drawing; raises LayoutError naming the overflow in um."""
    from picketcells.primitives.geom import Drawing
    from picketcells.primitives.mos import LayoutError
    from picketcells.primitives.pair import Device, device_rows, pair_rows
    from picketcells.primitives.ring import RING_W, guard_ring
    from picketcells.primitives.route import Router, VIA_HALF
    from picketcells.primitives.tech import nm

    dev = {}
    for name, (kind, d, g, s) in TOPOLOGY.items():
        w, l, ng = sizes[name]
        dev[name] = Device(name, kind, w, l, ng, d, g, s)

    top = Drawing(CELL)
    ring_inner = WIDTH - 2 * (EDGE_RING + RING_W + RING_GAP)
    row_width = WIDTH - 2 * EDGE_ROW
    # sn and snb span every block that holds them, so the blocks without them (MKPASS, MTAIL)
    # sit below the input pair; their wiring sets the delay at ss_hot (docs/postlayout.md). The
    # output inverters sit at the top, so DOUT and DOUTB reach the north edge in a few microns.
    blocks = [
        ("canceller", "p", pair_rows(tech, dev["MK_BL"], dev["MK_BLB"], ring_inner, what="canceller pair")),
        ("pass", None, device_rows(tech, [[dev["MKPASS"]]], row_width, what="canceller drive")),
        ("tail", None, device_rows(tech, [[dev["MTAIL"]]], row_width, what="tail switch", double=("VSS",))),
        ("input", "p", pair_rows(tech, dev["MI_BL"], dev["MI_BLB"], ring_inner, (dev["MD_1"], dev["MD_2"]),
                                 what="input pair")),
        ("latch_n", "p", pair_rows(tech, dev["MLN_1"], dev["MLN_2"], ring_inner, what="nmos latch pair")),
        ("pmos", None, device_rows(tech, [[dev["MPRE_1"], dev["MEQ"], dev["MPRE_2"]]], row_width, what="pmos rows",
                                   top=("VDD",))),
        ("latch_p", "n", pair_rows(tech, dev["MLP_1"], dev["MLP_2"], ring_inner, what="pmos latch pair")),
        ("out_p", None, device_rows(tech, [[dev["MOP_1"], dev["MOP_2"]]], row_width, what="output pmos",
                                    top=("VDD",))),
        ("out_n", None, device_rows(tech, [[dev["MON_1"], dev["MON_2"]]], row_width, what="output nmos",
                                    top=("VSS",))),
    ]

    y = nm(RAILS["SE"]) + RAIL_W + BLOCK_GAP
    router_tracks, rings, nwell_bottom = [], [], None
    for name, ring, rows in blocks:
        inset = RING_W + RING_GAP if ring else 0
        if name == "pmos":
            nwell_bottom = y
        if name == "out_n":
            nwell_top = y - BLOCK_GAP
        ry = y + inset
        for row in rows:
            x0 = (WIDTH - row.width) // 2 // 10 * 10
            router_tracks += row.draw(top, x0, ry - row.bottom)
            ry += row.height + ROW_GAP
        ry -= ROW_GAP
        if ring:
            outer = (EDGE_RING, y, WIDTH - EDGE_RING, ry + inset)
            sub = guard_ring(tech, "%s_ring_%s" % (CELL, name), ring, *outer)
            top.place(sub)
            supply = "VSS" if ring == "p" else "VDD"
            ys = y + RING_W // 2
            xs = list(range(EDGE_RING + 600, WIDTH - EDGE_RING - 400, 1000))
            for x in xs:
                top.box("Via1.drawing", x - VIA_HALF, ys - VIA_HALF, x + VIA_HALF, ys + VIA_HALF)
            from picketcells.primitives.mos import Track
            router_tracks.append(Track(supply, ys, xs))
            rings.append((name, ring, outer))
            ry += inset
        y = ry + BLOCK_GAP
    height = (y - BLOCK_GAP + BLOCK_GAP + RAIL_W + 10) // 20 * 20
    rails = dict((k, nm(v)) for k, v in RAILS.items())
    rails["VDD"] = height - RAIL_W

    # Wells: one NWell over the precharge row, the pmos latch ring and the output pmos row, edge to edge
    top.box("NWell.drawing", 0, nwell_bottom, WIDTH, nwell_top)

    router = Router(tech, WIDTH, height)
    router.add_tracks(router_tracks)
    for net in ("VSS", "SE", "VDD"):
        router.add_rail(net, rails[net], rails[net] + RAIL_W)
        top.box("Metal2.drawing", 0, rails[net], WIDTH, rails[net] + RAIL_W)
        top.box("Metal2.pin", 0, rails[net], WIDTH, rails[net] + RAIL_W)
        top.label("Metal2.text", net, 200, rails[net] + RAIL_W // 2)
    pin_x = {k: nm(v) for k, v in PIN_X.items()}
    for net in SOUTH:
        router.pin_column(net, pin_x[net], "south")
    for net in NORTH:
        router.pin_column(net, pin_x[net], "north")
    for net, xs, full, both in COLUMNS:
        router.prefer(net, [nm(x) for x in xs], full, both)
    router.match("sn", "snb")
    for x in VSS_FILL:
        router.fill("VSS", nm(x))
    for net in DOUBLE_CUTS:
        router.double_cuts(net)
    router.reserve(pin_x["ISVALID"])
    router.reserve(pin_x["ISVALID"] + HALF)
    for net in SOUTH + NORTH:
        x = pin_x[net] + HALF
        router.reserve(x, "X_" + net)
        top.box("Metal3.drawing", x - 100, 0, x + 100, height)
        top.box("Metal3.pin", x - 100, 0, x + 100, height)
        top.label("Metal3.text", "X_" + net, x, 200)
    placed, columns = router.route(top)
    for net in SOUTH + NORTH:
        x1, y1, x2, y2 = columns[net][0]
        top.box("Metal3.pin", x1, y1, x2, y2)
        top.label("Metal3.text", net, (x1 + x2) // 2, y1 + 200 if net in SOUTH else y2 - 200)
    top.box("prBoundary.boundary", 0, 0, WIDTH, height)
    top.facts = dict(height=height, rails=rails, pin_x=pin_x, rings=rings, columns=placed, notes=router.notes)
    return top


def main():
    from picketcells.export.gds import generate
    top, out = generate(CELL, load_sizes, build, SizesError)
    f = top.facts
    print("%s: wrote %s, 8.000 x %.3f um" % (CELL, out, f["height"] / 1000))
    for note in f["notes"]:
        print("%s: note: %s" % (CELL, note))
    print("%s: columns %s" % (CELL, ", ".join("%s %s" % (k, "+".join("%.2f" % (c[0] / 1000) for c in v))
                                                for k, v in sorted(f["columns"].items()) if v)))


if __name__ in ("__main__", "pya") or "pya" in sys.modules:
    main()
