"""pk_fault_detector layout, 8.0 um wide."""
import os
import sys

if __name__ in ("__main__", "pya") or "pya" in sys.modules:
    sys.path.insert(0, os.getcwd())

CELL = "pk_fault_detector"
WIDTH = 8000                      # nm; two 4.0 um columns
RAIL_W = 380                      # Metal2 rails, as in pk_sense_amp
EDGE_RING = 310                   # ring Activ from the cell's west and east edges
RING_GAP = 300                    # ring Activ to the pair's Activ, Metal1 and pSD
BLOCK_GAP = 400                   # between stacked blocks
ROW_GAP = 200                     # between rows
EDGE_ROW = 300                    # free rows' Activ from the west and east edges
TAP_EDGE = 300                    # well tap Activ inside its NWell (NW.e is 0.24 um)
TAP_GAP = 300                     # well tap to the first row

# Pin columns (um); twins of the bitlines and outputs pass straight through 4.0 um to the right.
PIN_X = {"BL": 1.16, "ISVALID": 2.00, "BLB": 2.84}
PASS_X = {"X_BL": 5.16, "X_DOUT": 5.58, "X_ISVALID": 6.00, "X_DOUTB": 6.42, "X_BLB": 6.84}
# The amplifier's DOUT and DOUTB columns run down through here in the slice.
FREE_X = (1.58, 2.42)
# Shields run the cell's height beside BL, BLB and their twins, as in pk_sense_amp. Beside the
# twins they fill what the Metal4 vias of the nets above them leave free, with VSS where no VDD
# track is near and the other way round.
SHIELDS = [("VDD", 0.74), ("VSS", 3.26)]
FILLS = [("VDD", 4.74), ("VSS", 7.26)]
# Columns of each comparator's own nets, the same for BL's and BLB's: the two nodes of the latch
# and its sources at mirror images about the cell's middle, so that their wiring matches. Outside
# the latch's blocks the same columns carry the tail, the reference, u and sed. H_BLB and F_BLB
# end in Metal3 below the AOI22's top rows.
OPEN_X = (0.32, 3.68, 4.32, 7.68)
WANTED = {"a": (3.68, 3.68), "b": (4.32, 4.32), "p": (0.32, 0.32), "q": (7.68, 7.68),
          "vr": (4.32, 4.32), "t": (3.68, 3.68), "u": (7.68, 7.68), "sed": (0.32, 0.32),
          "h": (None, 0.32), "f": (None, 7.68)}
# VPRE runs between the bitlines, where it shields one from the other, up to the pmos islands.
QUIET_X = 2.00
# Nets that switch while the comparators decide; they never run beside a bitline or its twin in Metal3.
FAST = ("t_", "u_", "p_", "q_", "sed", "seb")
# Metal4: SE on the cell's middle, where both nodes of each latch see it alike (its vias step
# aside to 3.68, 4.32 or 4.74 um); H_BL and F_BL from the south end up to the AOI22 at the top,
# over the columns of p and q; each comparator's seb over the VSS fill beside X_BLB.
AXIS_X = 4.00
LIFTED = {"SE": [AXIS_X], "h_bl": [0.32], "f_bl": [7.68], "seb_bl": [7.26], "seb_blb": [7.26]}
LIFT_X = (4.74, 7.26)
# Rails, bottom edge of each from the cell's south edge (um), as in pk_sense_amp; VDD on top.
RAILS = {"VSS": 0.0, "VPRE": 0.80, "SE": 1.60}
# Between the two devices of a mirrored row of two
PAIR_GAP = 1200
# The middle device of a mirrored row whose source takes the west side
CENTRE_FLIP = ("MEQ_",)
# Internal nets labelled in the top cell, so that benches can probe them after extraction
PROBES = ("f_bl", "h_bl", "f_blb", "h_blb", "vr_bl", "vr_blb", "t_bl", "t_blb")


def _comparator(side):
    s = side.lower()
    n = lambda net: "%s_%s" % (net, s)
    return {
        "MT_" + side: ("nmos", n("t"), n("sed"), "VSS"),
        "MIS_" + side: ("nmos", n("p"), side, n("t")),
        "MIR_" + side: ("nmos", n("q"), n("vr"), n("t")),
        "MDI1_" + side: ("nmos", "VSS", "VSS", "VSS"),
        "MDI2_" + side: ("nmos", "VSS", "VSS", "VSS"),
        "MLNA_" + side: ("nmos", n("a"), n("b"), n("p")),
        "MLNB_" + side: ("nmos", n("b"), n("a"), n("q")),
        "MDN1_" + side: ("nmos", "VSS", "VSS", "VSS"),
        "MDN2_" + side: ("nmos", "VSS", "VSS", "VSS"),
        "MLPA_" + side: ("pmos", n("a"), n("b"), "VDD"),
        "MLPB_" + side: ("pmos", n("b"), n("a"), "VDD"),
        "MDP1_" + side: ("pmos", "VDD", "VDD", "VDD"),
        "MDP2_" + side: ("pmos", "VDD", "VDD", "VDD"),
        "MPA_" + side: ("pmos", n("a"), "SE", "VDD"),
        "MPB_" + side: ("pmos", n("b"), "SE", "VDD"),
        "MPP_" + side: ("pmos", n("p"), "SE", "VDD"),
        "MPQ_" + side: ("pmos", n("q"), "SE", "VDD"),
        "MSR_" + side: ("pmos", n("vr"), "SE", "VPRE"),
        "MHR_" + side: ("nmos", "VSS", n("vr"), "VSS"),
        "MC_" + side: ("pmos", n("vr"), n("seb"), n("vr")),
        "MKS_" + side: ("nmos", n("u"), side, n("u")),
        "MKR_" + side: ("nmos", n("u"), n("vr"), n("u")),
        "MKE_" + side: ("nmos", n("sed"), side, n("sed")),
        "MKF_" + side: ("nmos", n("sed"), n("vr"), n("sed")),
        "MSBP_" + side: ("pmos", n("seb"), "SE", "VDD"),
        "MSBN_" + side: ("nmos", n("seb"), "SE", "VSS"),
        "MSDP_" + side: ("pmos", n("sed"), n("seb"), "VDD"),
        "MSDN_" + side: ("nmos", n("sed"), n("seb"), "VSS"),
        "MPT_" + side: ("pmos", n("t"), "SE", "VDD"),
        "MEQ_" + side: ("pmos", n("a"), "SE", n("b")),
        "MUP_" + side: ("pmos", n("u"), n("t"), "VDD"),
        "MUN_" + side: ("nmos", n("u"), n("t"), "VSS"),
        "MOPF_" + side: ("pmos", n("f"), n("b"), "VDD"),
        "MONF_" + side: ("nmos", n("f"), n("b"), "VSS"),
        "MOPH_" + side: ("pmos", n("h"), n("a"), "VDD"),
        "MONH_" + side: ("nmos", n("h"), n("a"), "VSS"),
    }


# Instance: (kind, d, g, s); bulk is VSS for nmos and VDD for pmos.
TOPOLOGY = dict(_comparator("BL"), **_comparator("BLB"))
TOPOLOGY.update({
    "MXN1": ("nmos", "nval", "f_bl", "x1"),
    "MXN2": ("nmos", "x1", "h_blb", "VSS"),
    "MXN3": ("nmos", "nval", "h_bl", "x2"),
    "MXN4": ("nmos", "x2", "f_blb", "VSS"),
    "MXP1": ("pmos", "y1", "f_bl", "VDD"),
    "MXP2": ("pmos", "y1", "h_blb", "VDD"),
    "MXP3": ("pmos", "nval", "h_bl", "y1"),
    "MXP4": ("pmos", "nval", "f_blb", "y1"),
    "MVP": ("pmos", "ISVALID", "nval", "VDD"),
    "MVN": ("nmos", "ISVALID", "nval", "VSS"),
})


def _side_blocks(side, first):
    """Blocks of one comparator from its outer end in.

    (name, kind, devices) is packed; (name, ring, pair, dummies, twins) and (name, kind, devices,
    twins) are mirrored about the cell's middle, twin nets on shared tracks.
    """
    s = lambda name: "%s_%s" % (name, side)
    n = lambda net: "%s_%s" % (net, side.lower())
    node = {n("b"): n("a"), n("q"): n("p"), n("f"): n("h")}
    return [
        ("out_n_" + side, "nmos", [s("MONH"), s("MONF")], (node, {n("b"): n("a")})),
        ("out_p_" + side, "pmos", [s("MOPH"), s("MOPF")], (node, {n("b"): n("a")})),
        ("latch_p_" + side, "n", (s("MLPA"), s("MLPB")), (s("MDP1"), s("MDP2")), (node, {})),
        ("precharge_" + side, "pmos", [s("MPP"), s("MPA"), s("MEQ"), s("MPB"), s("MPQ")], (node, None)),
        ("latch_n_" + side, "p", (s("MLNA"), s("MLNB")), (s("MDN1"), s("MDN2")), (node, {})),
        ("input_" + side, "p", (s("MIS"), s("MIR")), (s("MDI1"), s("MDI2")), (node, {n("vr"): side})),
        ("cap_" + side, "nmos", [s("MKR"), s("MKS"), s("MUN"), s("MT"), s("MKE"), s("MKF")]
         + [s("MSBN"), s("MSDN")]),
        ("island_" + side, "pmos", [s("MSR"), s("MC"), s("MUP"), s("MPT"), s("MSBP"), s("MSDP")]),
        ("hold_" + side, "nmos", [s("MHR")]),
    ]


# Blocks, south to north: the BL comparator from the south edge in, the BLB comparator from the
# middle out, then the AOI22 and ISVALID's driver on top. Each comparator's latch sits at its
# outer end, so that its nodes stay short. F_BL and H_BL run up in Metal4 to the topmost gate rows,
# over the Metal3 of F_BLB and H_BLB, which end in the rows below.
BLOCKS = _side_blocks("BL", True) + _side_blocks("BLB", False)[::-1] + [
    ("aoi_n_blb", "nmos", ["MXN2", "MXN4"]),
    ("aoi_p_blb", "pmos", ["MXP2", "MXP4"]),
    ("aoi_p_bl", "pmos", ["MXP1", "MXP3"]),
    ("aoi_n_bl", "nmos", ["MXN1", "MXN3"]),
    ("valid_p", "pmos", ["MVP"]),
    ("valid_n", "nmos", ["MVN"]),
]


def _apart(a, b):
    """The two nodes of a latch never run side by side."""
    pair = {a, b}
    return any(pair == {"%s_%s" % (m, side), "%s_%s" % (n, side)} for side in ("bl", "blb")
               for m, n in (("a", "b"), ("p", "q")))


def _columns():
    """Metal4 columns of the lifted nets and Metal3 columns of each comparator's own nets, in nm."""
    from picketcells.primitives.tech import nm
    wanted = {"%s_%s" % (n, side): nm(x) for n, xs in WANTED.items() for side, x in zip(("bl", "blb"), xs)
              if x is not None}
    return {n: [nm(x) for x in v] for n, v in LIFTED.items()}, wanted


class SizesError(Exception):
    pass


def load_sizes(path):
    """{name: (w_nm, l_nm, ng)} of every instance from sizes.toml [pk_fault_detector.NAME]."""
    from picketcells.cells.sizes_file import cell_table
    table = cell_table(path, CELL, SizesError)
    sizes = {}
    for name, (kind, _, _, _) in TOPOLOGY.items():
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise SizesError("sizes file %s has no size for %s" % (path, name))
        try:
            w, l, ng = entry["w_um"], entry["l_um"], entry.get("ng", 1)
        except KeyError as k:
            raise SizesError("sizes file %s: %s has no %s" % (path, name, k))
        if any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in (w, l)):
            raise SizesError("sizes file %s: %s has a size that is not a number" % (path, name))
        if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
            raise SizesError("sizes file %s: %s has a bad ng %r" % (path, name, ng))
        if w <= 0 or l <= 0:
            raise SizesError("sizes file %s: %s has w %s um, l %s um" % (path, name, w, l))
        if entry.get("kind", kind) != kind:
            raise SizesError("sizes file %s: %s is %s, the cell draws %s" % (path, name, entry["kind"], kind))
        sizes[name] = (int(round(w * 1000)), int(round(l * 1000)), ng)
    return sizes


def packed_rows(tech, devices, width, what):
    """Rows for single devices: each cut into the fewest units that fit, then packed first fit, widest first."""
    from picketcells.primitives.mos import Row
    from picketcells.primitives.pair import fitted_units
    units = fitted_units(tech, devices, width, what)
    bins = []
    for u in sorted(units, key=lambda u: -u.width):
        for b in bins:
            if sum(v.width for v in b) + Row.GAP * len(b) + u.width <= width:
                b.append(u)
                break
        else:
            bins.append([u])
    # Keep each row in the order of the device list, so that shared nets stay short
    order = {d.name: i for i, d in enumerate(devices)}
    return [Row(tech, sorted(b, key=lambda u: (order[u.name.rsplit(".", 1)[0]], u.name))) for b in bins]


def mirrored_row(tech, devices, width, twins, what):
    """One row in the order given, each device whole; the second half is the first's mirror image."""
    from picketcells.primitives.mos import LayoutError, Row
    units = [d.units(tech, 1)[0] for d in devices]
    half = len(units) // 2
    for i, u in enumerate(units):
        u.flip = i >= half if len(units) % 2 == 0 or i != half else u.name.startswith(CENTRE_FLIP)
    row = Row(tech, units, (), *twins)
    if len(units) == 2:
        # Two twins stand apart, so that their gate tracks keep M2.b across the middle
        row.GAP = PAIR_GAP
    if row.width > width:
        raise LayoutError("%s: %.3f um wide, %.3f um over the %.3f um row"
                          % (what, row.width / 1000, (row.width - width) / 1000, width / 1000))
    return row


def build(sizes, tech):
    """The pk_fault_detector drawing; raises LayoutError naming the overflow in um."""
    from picketcells.primitives.geom import Drawing
    from picketcells.primitives.mos import LayoutError, Track
    from picketcells.primitives.pair import Device, pair_rows
    from picketcells.primitives.ring import RING_W, guard_ring, tap_strip
    from picketcells.primitives.route import END, Router, VIA_HALF
    from picketcells.primitives.tech import nm

    for name, layer in (("Metal4.drawing", (50, 0)), ("Via3.drawing", (49, 0))):
        tech.layers.setdefault(name, layer)
    dev = {}
    for name, (kind, d, g, s) in TOPOLOGY.items():
        w, l, ng = sizes[name]
        dev[name] = Device(name, kind, w, l, ng, d, g, s)

    top = Drawing(CELL)
    ring_inner = WIDTH - 2 * (EDGE_RING + RING_W + RING_GAP)
    row_width = WIDTH - 2 * EDGE_ROW
    blocks = []
    for name, kind, names, *rest in BLOCKS:
        if kind in ("p", "n"):
            a, b = (dev[n] for n in names)
            dummies = tuple(dev[n] for n in rest[0])
            rows = pair_rows(tech, a, b, ring_inner, dummies, what="%s pair" % name.replace("_", " "),
                             mirror=rest[1])
            blocks.append((name, kind, rows, names + rest[0]))
        elif rest:
            rows = [mirrored_row(tech, [dev[n] for n in names], row_width, rest[0], name.replace("_", " "))]
            blocks.append((name, kind, rows, tuple(names)))
        else:
            rows = packed_rows(tech, [dev[n] for n in names], row_width, "%s rows" % name.replace("_", " "))
            blocks.append((name, kind, rows, tuple(names)))

    # Wells: consecutive pmos blocks share one NWell; one with no n+ ring gets a well tap at its foot.
    is_p = lambda kind: kind in ("pmos", "n")
    tapped = set()
    for i, (name, kind, _, _) in enumerate(blocks):
        if is_p(kind) and (i == 0 or not is_p(blocks[i - 1][1])):
            group = [b[1] for b in blocks[i:]]
            end = next((j for j, k in enumerate(group) if not is_p(k)), len(group))
            if "n" not in group[:end]:
                tapped.add(name)
    # Substrate: an nmos block with no p+ ring beside it gets a substrate tap at its foot (LU.b).
    for i, (name, kind, _, _) in enumerate(blocks):
        if kind == "nmos" and all(blocks[j][1] != "p" for j in (i - 1, i + 1) if 0 <= j < len(blocks)):
            tapped.add(name)

    y = nm(RAILS["SE"]) + RAIL_W + BLOCK_GAP
    router_tracks, rings, wells, well_bottom, spans = [], [], [], None, []
    for i, (name, kind, rows, names) in enumerate(blocks):
        if is_p(kind) and well_bottom is None:
            well_bottom = y
        ring = kind if kind in ("p", "n") else None
        inset = RING_W + RING_GAP if ring else 0
        ry = y + inset
        if name in tapped:
            x1, x2 = EDGE_ROW, WIDTH - EDGE_ROW
            ty = y + TAP_EDGE
            tap = "n" if is_p(kind) else "p"
            top.place(tap_strip(tech, "%s_tap_%s" % (CELL, name), tap, x1, ty, x2))
            xs = list(range(x1 + 300, x2 - 200, 1000))
            for x in xs:
                top.box("Via1.drawing", x - VIA_HALF, ty + RING_W // 2 - VIA_HALF, x + VIA_HALF, ty + RING_W // 2 + VIA_HALF)
            router_tracks.append(Track("VDD" if tap == "n" else "VSS", ty + RING_W // 2, xs))
            ry = ty + RING_W + TAP_GAP
        for row in rows:
            x0 = (WIDTH - row.width) // 2 // 10 * 10
            router_tracks += row.draw(top, x0, ry - row.bottom)
            ry += row.height + ROW_GAP
        ry -= ROW_GAP
        if ring:
            outer = (EDGE_RING, y, WIDTH - EDGE_RING, ry + inset)
            top.place(guard_ring(tech, "%s_ring_%s" % (CELL, name), ring, *outer))
            supply = "VSS" if ring == "p" else "VDD"
            ys = y + RING_W // 2
            xs = list(range(EDGE_RING + 600, WIDTH - EDGE_RING - 400, 1000))
            for x in xs:
                top.box("Via1.drawing", x - VIA_HALF, ys - VIA_HALF, x + VIA_HALF, ys + VIA_HALF)
            router_tracks.append(Track(supply, ys, xs))
            rings.append(dict(name="%s_ring_%s" % (CELL, name), kind=ring, outer=outer, devices=names))
            ry += inset
        if is_p(kind) and (i + 1 == len(blocks) or not is_p(blocks[i + 1][1])):
            wells.append((well_bottom, ry))
            well_bottom = None
        spans.append((name, y, ry, len(rows)))
        y = ry + BLOCK_GAP
    height = (y + RAIL_W + 10) // 20 * 20
    rails = dict((k, nm(v)) for k, v in RAILS.items())
    rails["VDD"] = height - RAIL_W
    if wells and wells[-1][1] > rails["VDD"] - BLOCK_GAP:
        raise LayoutError("the top NWell reaches the VDD rail")
    for y1, y2 in wells:
        top.box("NWell.drawing", 0, y1, WIDTH, y2)

    # Rails and pass-throughs
    for net in ("VSS", "VPRE", "SE", "VDD"):
        top.box("Metal2.drawing", 0, rails[net], WIDTH, rails[net] + RAIL_W)
        top.box("Metal2.pin", 0, rails[net], WIDTH, rails[net] + RAIL_W)
        top.label("Metal2.text", net, 200, rails[net] + RAIL_W // 2)
    for net, x in PASS_X.items():
        x = nm(x)
        top.box("Metal3.drawing", x - 100, 0, x + 100, height)
        top.box("Metal3.pin", x - 100, 0, x + 100, height)
        top.label("Metal3.text", net, x, 200)
    pin_x = {k: nm(v) for k, v in PIN_X.items()}

    def router_for(lifted, wanted):
        router = Router(tech, WIDTH, height, [nm(x) for x in OPEN_X + LIFT_X + (AXIS_X,)], True)
        router.pads[nm(AXIS_X)] = [nm(AXIS_X - 0.32), nm(AXIS_X + 0.32), nm(LIFT_X[0])]
        router.add_tracks(router_tracks)
        for net in ("VSS", "VPRE", "SE", "VDD"):
            router.add_rail(net, rails[net], rails[net] + RAIL_W)
        router.pin_column("BL", pin_x["BL"], "both")
        router.pin_column("BLB", pin_x["BLB"], "both")
        router.pin_column("ISVALID", pin_x["ISVALID"], "north")
        for net, x in SHIELDS:
            router.prefer(net, [nm(x)], True, True)
        for net, x in FILLS:
            router.fill(net, nm(x), "VSS" if net == "VDD" else "VDD")
            router.restrict(nm(x), lambda n, high: high or not n.startswith(FAST))
        router.prefer("VPRE", [nm(QUIET_X)])
        router.restrict(nm(QUIET_X), lambda n, high: n in ("VPRE", "ISVALID"))
        for net, xs in lifted.items():
            router.lift(net, xs)
        for net, x in wanted.items():
            router.prefer(net, [x])
        for x in FREE_X:
            router.reserve(nm(x))
        for net, x in PASS_X.items():
            router.reserve(nm(x), net)
        router.apart = _apart
        return router

    # Every net on its wanted column, or no layout
    router = router_for(*_columns())
    try:
        router.route(Drawing("trial"))
    except LayoutError as e:
        raise LayoutError("no routing: %s" % e)
    if router.notes:
        raise LayoutError("no routing on the wanted columns: %s" % "; ".join(router.notes))
    router = router_for(*_columns())
    placed, columns = router.route(top)

    # Mirror of each SE via step that crosses a latch node's column, so that a and b see SE alike
    axis = nm(AXIS_X)
    nodes = [c for n in ("a_bl", "b_bl", "a_blb", "b_blb") for c in placed.get(n, [])]
    for y, px in router.padded.get(("SE", axis), {}).items():
        if px != axis and any(c[1] <= y <= c[2] for c in nodes):
            top.box("Metal4.drawing", 2 * axis - px - (END if px > axis else -END), y - 100,
                    axis + (100 if px > axis else -100), y + 100)

    # Pins of the bitlines over their whole length, labelled at both ends
    for net in ("BL", "BLB"):
        x = pin_x[net]
        top.box("Metal3.pin", x - 100, 0, x + 100, height)
        top.label("Metal3.text", net, x, 200)
        top.label("Metal3.text", net, x, height - 200)
    x1, y1, x2, y2 = columns["ISVALID"][0]
    top.box("Metal3.pin", x1, y1, x2, y2)
    top.label("Metal3.text", "ISVALID", (x1 + x2) // 2, y2 - 200)

    # Probe labels on each internal net's first Metal2 track
    for net in PROBES:
        t = router.tracks[net][0]
        top.label("Metal2.text", net, t.xs[0], t.y)
    top.box("prBoundary.boundary", 0, 0, WIDTH, height)
    top.facts = dict(height=height, rails=rails, pin_x=pin_x, rings=rings, columns=placed,
                     metal4=sorted(router.metal4), notes=router.notes, blocks=spans, wells=wells, tapped=sorted(tapped))
    return top


def main():
    from picketcells.export.gds import generate
    top, out = generate(CELL, load_sizes, build, SizesError)
    f = top.facts
    print("%s: wrote %s, 8.000 x %.3f um" % (CELL, out, f["height"] / 1000))
    for note in f["notes"]:
        print("%s: note: %s" % (CELL, note))
    print("%s: columns %s" % (CELL, ", ".join("%s %s" % (k, "+".join(
        "%.2f%s" % (c[0] / 1000, "m4" if (k, c[0]) in f["metal4"] else "") for c in v))
        for k, v in sorted(f["columns"].items()) if v)))


if __name__ in ("__main__", "pya") or "pya" in sys.modules:
    main()
