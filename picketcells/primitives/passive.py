"""MIM capacitors and rppd resistor chains"""
from .geom import Drawing
from .mos import VIA_HALF, LayoutError, Track

LAYERS = {
    "Metal4.drawing": (50, 0),
    "Via4.drawing": (66, 0),
    "Metal5.drawing": (67, 0),
    "TopVia1.drawing": (125, 0),
    "TopMetal1.drawing": (126, 0),
}

GRID = 5

# MIM rules (nm)
MIM_MIN = 1140            # MIM.a
MIM_MIN_AREA = 1300000    # MIM.f, nm2
MIM_MAX_AREA = 5625 * 10 ** 6  # MIM.g, nm2
MIM_M5_ENC = 600          # MIM.c, drawn by the PCell
TM1_MIN = 1640            # TM1.a and TM1.b
TV1_HALF = 210            # TV1.a 0.42 um
TV1_M5_ENC = 100          # TV1.c
TV1_TM1_ENC = 420         # TV1.d
M5_SPACE = 210            # M5.b
M5_WIDE_SPACE = 240       # M5.e, plates side by side over more than 1 um
V4_END = 145              # Via4 half plus the 0.05 um endcap of M4.c1 and M5.c1
M4_PAD_HALF = 360         # M4.d: 0.144 um2 at 0.2 um width

# The SG13_dev cmim PCell's Vmim cuts: 0.42 um, 0.84 um apart, 0.36 um inside the MIM (MIM.d)
VMIM = 420
VMIM_GAP = 840
VMIM_OVER = 360

# cap_cmim at the typical corner: area and perimeter terms of the kit's cmim_core model
CMIM_AREA_FF = 1.5        # fF/um2
CMIM_EDGE_FF = 0.04       # fF/um

# rppd (nm)
RPPD_MIN_W = 500          # Rppd.a
RPPD_MIN_L = 500          # Rppd.e
RPPD_GATE_SPACE = 180     # Gat.b between the heads of side-by-side segments
RPPD_SIDE = 200           # SalBlock past the poly on each side
RPPD_END = 610            # pSD and EXTBlock past each end of the body
RPPD_PAD = (130, 430)     # head Metal1 pad, from the end of the body outward
RPPD_PAD_INSET = 20       # head Metal1 pad inside the poly's sides

# rppd at the typical corner: the kit's res_rppd sheet, width offset and head term. The width
# grows by 6 nm in the rppd subcircuit and by r3_cmc's xw of 6 nm again, so the PCell's own
# figure (0.506 um) reads about 1 % high.
RPPD_SHEET = 260.0        # ohm/sq
RPPD_DW = 12              # nm
RPPD_HEAD = 35.0          # ohm um for each head, over w


def _layers(tech):
    for name, layer in LAYERS.items():
        tech.layers.setdefault(name, layer)


def _on_grid(what, *values):
    for v in values:
        if int(v) != v or v % GRID:
            raise LayoutError("%s: %.4f um is off the 5 nm grid" % (what, v / 1000))


def _columns(tech, lo, hi):
    """The Metal3/Metal4 column x's from lo to hi."""
    xs, i = [], 0
    while tech.column_x(i) <= hi:
        if tech.column_x(i) >= lo:
            xs.append(tech.column_x(i))
        i += 1
    return xs


def _is_column(tech, x):
    return x in _columns(tech, x, x)


def _vmim_span(side):
    """Offset and width of the cmim PCell's TopMetal1 along one side of the MIM."""
    pitch = VMIM + VMIM_GAP
    n = (side - 2 * VMIM_OVER + VMIM_GAP) // pitch
    used = n * pitch - VMIM_GAP + 2 * VMIM_OVER
    # The PCell rounds the cuts' offset down to its 5 nm grid.
    offset = (side - used) // (2 * GRID) * GRID
    return offset + VMIM_OVER - TV1_TM1_ENC, n * pitch


def cmim_value_ff(w_nm, l_nm):
    w, l = w_nm / 1000, l_nm / 1000
    return CMIM_AREA_FF * w * l + CMIM_EDGE_FF * 2 * (w + l)


def mim_cap(tech, name, w_nm, l_nm, x=0, side="east", top_x=None, bottom_x=None):
    """A cmim whose plates land on Metal4 pads on two columns; the subcell's origin is its
    footprint's lower-left corner, to be placed at cell x = x.

    The bottom plate lands by Via4 under its own Metal5, the top plate through a TopMetal1
    strap, TopVia1 and a Metal5 island beside the plate. side puts the island east or west.
    top_x and bottom_x choose other columns (cell x) than the nearest ones.
    """
    _layers(tech)
    _on_grid("%s origin" % name, x)
    _on_grid("%s w" % name, w_nm)
    _on_grid("%s l" % name, l_nm)
    if w_nm < MIM_MIN or l_nm < MIM_MIN:
        raise LayoutError("%s: %.3f x %.3f um is under the 1.14 um MIM minimum (MIM.a)"
                          % (name, w_nm / 1000, l_nm / 1000))
    if w_nm * l_nm < MIM_MIN_AREA:
        raise LayoutError("%s: %.3f x %.3f um is %.4f um2, under the 1.30 um2 MIM minimum (MIM.f)"
                          % (name, w_nm / 1000, l_nm / 1000, w_nm * l_nm / 1e6))
    if w_nm * l_nm > MIM_MAX_AREA:
        raise LayoutError("%s: %.3f x %.3f um is over the 5625 um2 MIM maximum (MIM.g)"
                          % (name, w_nm / 1000, l_nm / 1000))
    if side not in ("east", "west"):
        raise LayoutError("%s: side must be east or west, not %s" % (name, side))
    for what, cx in (("top", top_x), ("bottom", bottom_x)):
        if cx is not None and not _is_column(tech, cx):
            raise LayoutError("%s: %s landing %.3f um is not on the Metal3/Metal4 column grid" % (name, what, cx / 1000))
    plate_w = w_nm + 2 * MIM_M5_ENC

    # Place plate, island and columns in cell x
    if side == "east":
        plate = [x, x + plate_w]
        if bottom_x is None:
            found = _columns(tech, x + V4_END, x + plate_w - V4_END)
            if not found:
                raise LayoutError("%s: no column under the bottom plate" % name)
            bottom_x = found[-1]
        elif bottom_x < x + V4_END:
            raise LayoutError("%s: bottom landing %.3f um is west of the plate" % (name, bottom_x / 1000))
        plate[1] = max(plate[1], bottom_x + V4_END)
        island = [plate[1] + M5_SPACE, plate[1] + M5_SPACE + 2 * (TV1_HALF + TV1_M5_ENC)]
        via_x = island[0] + TV1_M5_ENC + TV1_HALF
        first = island[0] + V4_END
        if top_x is None:
            top_x = _columns(tech, first, first + 1000)[0]
        elif top_x < first:
            raise LayoutError("%s: top landing %.3f um is under the plate; it must be at %.3f um or east"
                              % (name, top_x / 1000, first / 1000))
        island[1] = max(island[1], top_x + V4_END)
        strap_end = via_x + TV1_HALF + TV1_TM1_ENC
        x2 = max(strap_end, island[1])
    else:
        strap_end = x
        via_x = x + TV1_TM1_ENC + TV1_HALF
        island = [via_x - TV1_HALF - TV1_M5_ENC, via_x + TV1_HALF + TV1_M5_ENC]
        if top_x is None:
            top_x = _columns(tech, x + V4_END, island[1] - V4_END)[-1]
        elif top_x < x + V4_END:
            raise LayoutError("%s: top landing %.3f um is west of the footprint" % (name, top_x / 1000))
        island = [min(island[0], top_x - V4_END), max(island[1], top_x + V4_END)]
        plate = [island[1] + M5_SPACE, island[1] + M5_SPACE + plate_w]
        first = plate[0] + V4_END
        if bottom_x is None:
            bottom_x = _columns(tech, first, plate[1] - V4_END)[0]
        elif bottom_x < first:
            raise LayoutError("%s: bottom landing %.3f um is west of the plate; it must be at %.3f um or east"
                              % (name, bottom_x / 1000, first / 1000))
        plate[1] = max(plate[1], bottom_x + V4_END)
        x2 = plate[1]
    mim_x = plate[0] + MIM_M5_ENC - x
    mim_y = MIM_M5_ENC

    dw = Drawing(name)
    dw.device("cmim", {"w": "%gu" % (w_nm / 1000), "l": "%gu" % (l_nm / 1000)}, mim_x, mim_y, name)

    # TopMetal1 strap over the PCell's own, at least TM1.a tall
    tx, tw = _vmim_span(w_nm)
    ty, th = _vmim_span(l_nm)
    t1, t2 = mim_y + ty, mim_y + ty + th
    if th < TM1_MIN:
        mid = (t1 + t2) // 2
        t1, t2 = mid - TM1_MIN // 2, mid + TM1_MIN // 2
    mid = (t1 + t2) // 2
    if side == "east":
        dw.box("TopMetal1.drawing", mim_x + tx, t1, strap_end - x, t2)
    else:
        dw.box("TopMetal1.drawing", 0, t1, mim_x + tx + tw, t2)

    # Island with its TopVia1 and Via4
    lx = via_x - x
    dw.box("TopVia1.drawing", lx - TV1_HALF, mid - TV1_HALF, lx + TV1_HALF, mid + TV1_HALF)
    half = TV1_HALF + TV1_M5_ENC
    dw.box("Metal5.drawing", island[0] - x, mid - half, island[1] - x, mid + half)
    landings = {}
    for plate_name, cx in (("top", top_x), ("bottom", bottom_x)):
        lx = cx - x
        dw.box("Via4.drawing", lx - VIA_HALF, mid - VIA_HALF, lx + VIA_HALF, mid + VIA_HALF)
        dw.box("Metal4.drawing", lx - 100, mid - M4_PAD_HALF, lx + 100, mid + M4_PAD_HALF)
        landings[plate_name] = (lx, mid)

    # Plate grown to a landing past the PCell's Metal5
    if plate[1] > plate[0] + plate_w:
        dw.box("Metal5.drawing", plate[0] - x, 0, plate[1] - x, l_nm + 2 * MIM_M5_ENC)

    height = l_nm + 2 * MIM_M5_ENC
    dw.facts = dict(footprint=(0, 0, x2 - x, height), x=x, top=landings["top"], bottom=landings["bottom"],
                    columns=(top_x, bottom_x), value_ff=cmim_value_ff(w_nm, l_nm), w=w_nm, l=l_nm,
                    mim=(mim_x, mim_y, mim_x + w_nm, mim_y + l_nm), topmetal=(t1, t2), side=side)
    return dw


def stack_pitch(lower, upper):
    """Least distance from lower's origin up to upper's, two caps whose plates overlap in x."""
    a, b = lower.facts, upper.facts
    plates = a["footprint"][3] + M5_WIDE_SPACE - b["footprint"][1]
    straps = a["topmetal"][1] + TM1_MIN - b["topmetal"][0]
    return max(plates, straps)


def rppd_value_ohm(w_nm, lengths):
    """Typical resistance of rppd segments of width w in series, each with its two heads."""
    weff = (w_nm + RPPD_DW) / 1000
    return sum(RPPD_SHEET * l / 1000 / weff + 2 * RPPD_HEAD / (w_nm / 1000) for l in lengths)


def rppd_chain(tech, name, w_nm, l_nm, segments, nets=("A", "B")):
    """An rppd of total length l as equal vertical segments side by side, joined head to head
    in Metal1; the subcell's origin is its footprint's lower-left corner.

    facts["tracks"] holds one Track for each end (nets[0] on the west segment), in the subcell's
    coordinates, with the Metal1 pad and Via1 drawn. With an even count both ends are at the
    bottom, the east one a Metal2 pitch below the west one.
    """
    _layers(tech)
    _on_grid("%s w" % name, w_nm)
    _on_grid("%s l" % name, l_nm)
    if w_nm < RPPD_MIN_W:
        raise LayoutError("%s: width %.3f um is under the 0.5 um rppd minimum (Rppd.a)" % (name, w_nm / 1000))
    if not isinstance(segments, int) or segments < 1:
        raise LayoutError("%s: %r is no count of segments" % (name, segments))
    seg = l_nm // segments
    if seg * segments != l_nm or seg % GRID:
        raise LayoutError("%s: l %.3f um does not split into %d equal segments on the 5 nm grid"
                          % (name, l_nm / 1000, segments))
    if seg < RPPD_MIN_L:
        raise LayoutError("%s: %d segments of %.3f um are under the 0.5 um rppd minimum length (Rppd.e)"
                          % (name, segments, seg / 1000))
    pitch = w_nm + RPPD_GATE_SPACE
    pad_lo, pad_hi = RPPD_PAD
    even = segments % 2 == 0
    # An even chain's east end drops one Metal2 pitch on a Metal1 tail.
    drop = tech.m2_pitch if even else 0
    pad_mid = -(pad_lo + pad_hi) // 2
    bottom = min(-RPPD_END, pad_mid - drop - VIA_HALF - 50)
    x0, y0 = RPPD_SIDE, -bottom

    dw = Drawing(name)
    heads = []
    for i in range(segments):
        sx = x0 + i * pitch
        dw.device("rppd", {"w": "%gu" % (w_nm / 1000), "l": "%gu" % (seg / 1000), "b": "0"}, sx, y0,
                  "%s.%d" % (name, i))
        heads.append((sx + RPPD_PAD_INSET, sx + w_nm - RPPD_PAD_INSET))

    # Join heads, top of 0 and 1 first
    for i in range(segments - 1):
        if i % 2 == 0:
            y1, y2 = y0 + seg + pad_lo, y0 + seg + pad_hi
        else:
            y1, y2 = y0 - pad_hi, y0 - pad_lo
        dw.box("Metal1.drawing", heads[i][0], y1, heads[i + 1][1], y2)

    # Metal1 pad and Via1 at each end
    dw.box("Metal1.drawing", heads[0][0], y0 - pad_hi, heads[0][1], y0 - pad_lo)
    ends = [(heads[0], y0 + pad_mid)]
    last = heads[-1]
    if even:
        ends.append((last, y0 + pad_mid - drop))
        dw.box("Metal1.drawing", last[0], y0 + pad_mid - drop - VIA_HALF - 50, last[1], y0 - pad_lo)
    else:
        ends.append((last, y0 + seg - pad_mid))
        dw.box("Metal1.drawing", last[0], y0 + seg + pad_lo, last[1], y0 + seg + pad_hi)
    tracks = []
    for net, ((hx1, hx2), vy) in zip(nets, ends):
        vx = (hx1 + hx2) // 2 // GRID * GRID
        dw.box("Via1.drawing", vx - VIA_HALF, vy - VIA_HALF, vx + VIA_HALF, vy + VIA_HALF)
        tracks.append(Track(net, vy, [vx]))

    width = 2 * RPPD_SIDE + (segments - 1) * pitch + w_nm
    height = y0 + seg + RPPD_END
    lengths = [seg] * segments
    dw.facts = dict(footprint=(0, 0, width, height), tracks=tracks, segments=lengths, w=w_nm, l=l_nm,
                    pitch=pitch, value_ohm=rppd_value_ohm(w_nm, lengths),
                    head_ohm=2 * RPPD_HEAD / (w_nm / 1000))
    return dw


def tracks_at(dw, x, y):
    """A chain's end tracks with the subcell placed at (x, y)."""
    return [Track(t.net, t.y + y, [v + x for v in t.xs]) for t in dw.facts["tracks"]]
