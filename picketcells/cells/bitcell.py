"""pk_bitcell_6t layout, 4.0 um wide."""
import os
import sys

if __name__ in ("__main__", "pya") or "pya" in sys.modules:
    sys.path.insert(0, os.getcwd())

CELL = "pk_bitcell_6t"
WIDTH = 4000
DEVICES = ("MPG_L", "MPG_R", "MPD_L", "MPD_R", "MPU_L", "MPU_R")
TWINS = (("MPG_L", "MPG_R"), ("MPD_L", "MPD_R"), ("MPU_L", "MPU_R"))
PIN_X = {"BL": 1160, "BLB": 2840}

# Rules in nm (IHP SG13G2 design rules; the ones a 6T cell runs into)
CONT = 160
CONT_ACT = 70          # Cnt.c
CONT_GATE = 110        # Cnt.f
POLY_CONT_ACT = 140    # Cnt.e
POLY_ACT = 70          # Gat.d
ENDCAP = 180           # Gat.c
VIA = 190
NWELL_ACT = 310        # NW.c and NW.d
RAIL = 160             # each cell's half of a shared Metal1 rail
WIDE_M1_SPACE = 220    # M1.e: the two halves make a 0.32 um rail
M1_SPACE = 180
M2_SPACE = 210

EDGE_N = 180           # nmos Activ from the west and east edges
EDGE_P = 310           # pmos Activ inside the NWell, which stops at the edges

# Rows from the south edge: VSS rail, word-line pads, then the nmos row's top edge
Y_WL = RAIL + WIDE_M1_SPACE + 105
Y_TOP_N = Y_WL + 575


def pull_down_limit_nm():
    """Widest pull-down that keeps the height the word line and rails set."""
    return Y_TOP_N - ENDCAP - 90


class SizesError(Exception):
    pass


def load_sizes(path):
    """{name: (w_nm, l_nm)} of the six devices from sizes.toml [pk_bitcell_6t.NAME]."""
    from picketcells.cells.sizes_file import cell_table
    table = cell_table(path, CELL, SizesError)
    sizes = {}
    for name in DEVICES:
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise SizesError("sizes file %s has no size for %s" % (path, name))
        try:
            w, l, ng = entry["w_um"], entry["l_um"], entry.get("ng", 1)
        except KeyError as k:
            raise SizesError("sizes file %s: %s has no %s" % (path, name, k))
        if any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in (w, l, ng)):
            raise SizesError("sizes file %s: %s has a size that is not a number" % (path, name))
        if ng != 1:
            raise SizesError("sizes file %s: %s has %s fingers; the cell draws one" % (path, name, ng))
        sizes[name] = (int(round(w * 1000)), int(round(l * 1000)))
    for a, b in TWINS:
        if sizes[a] != sizes[b]:
            raise SizesError("%s and %s differ (%s, %s); the cell is drawn symmetric" % (a, b, sizes[a], sizes[b]))
    return sizes


def build(sizes, tech):
    """The pk_bitcell_6t drawing; raises LayoutError when the sizes do not fit."""
    from picketcells.primitives.geom import Drawing
    from picketcells.primitives.mos import LayoutError

    wpg, lpg = sizes["MPG_L"]
    wpd, lpd = sizes["MPD_L"]
    wpu, lpu = sizes["MPU_L"]
    for name, (w, l) in sizes.items():
        if w < 2 * CONT_ACT + CONT or w % 10 or l < tech.rule["Gat.a"] or l % 10:
            raise LayoutError("%s: w %.3f um, l %.3f um; the cell needs w of at least 0.3 um, l of at "
                              "least 0.13 um, both on the 10 nm step" % (name, w / 1000, l / 1000))
    if wpd < wpg:
        raise LayoutError("pull-down %.3f um is narrower than the access device %.3f um" % (wpd / 1000, wpg / 1000))

    dw = Drawing(CELL)
    half = WIDTH // 2

    def box(layer, x1, y1, x2, y2, mirror=True):
        dw.box(layer, x1, y1, x2, y2)
        if mirror:
            dw.box(layer, WIDTH - x2, y1, WIDTH - x1, y2)

    # Columns of the nmos row, west half
    x_vss = EDGE_N + CONT_ACT
    x_gate_n = x_vss + CONT + CONT_GATE
    x_q = x_gate_n + lpd + CONT_GATE
    x_pg = x_q + CONT + CONT_GATE
    x_bl = x_pg + lpg + CONT_GATE
    x_nact_end = x_bl + CONT + CONT_ACT
    # Columns of the pmos row, west half
    x_vdd = EDGE_P + CONT_ACT
    x_gate_p = x_vdd + CONT + CONT_GATE
    x_qp = x_gate_p + lpu + CONT_GATE
    x_pact_end = x_qp + CONT + CONT_ACT

    # Taps in the middle
    tap_x1, tap_x2 = half - 210, half + 210
    if tap_x1 - 100 - x_nact_end < 180:
        raise LayoutError("the nmos row ends at %.3f um, too close to the substrate tap" % (x_nact_end / 1000))
    if x_pact_end + 180 > half - 500:
        raise LayoutError("the pmos row ends at %.3f um, too close to the well tap" % (x_pact_end / 1000))

    # Rows, bottom to top
    y_wl = Y_WL
    # A wide pull-down pushes the row up: its gate's end cap stays off the mirrored neighbour's
    y_top_n = max(Y_TOP_N, wpd + ENDCAP + 90)
    y_cont_n = y_top_n - CONT_ACT - CONT
    y_nwell = y_top_n + NWELL_ACT
    y_pad = y_top_n + 310
    y_pact = y_nwell + NWELL_ACT
    y_cont_p = y_pact + (wpu - CONT) // 2
    y_m2b = y_pact + 110
    y_q_top = max(y_cont_p + CONT + 50, y_m2b + 145)
    height = y_q_top + WIDE_M1_SPACE + RAIL
    height = -(-height // 10) * 10
    y_vdd_rail = height - RAIL

    # nmos Activ: pull-down part wpd tall, access part wpg tall, tops aligned
    step = x_gate_n + lpd + 230
    box("Activ.drawing", EDGE_N, y_top_n - wpd, step, y_top_n)
    box("Activ.drawing", EDGE_N, y_top_n - wpg, x_nact_end, y_top_n)
    # pmos Activ
    box("Activ.drawing", EDGE_P, y_pact, x_pact_end, y_pact + wpu)

    # nmos contacts: VSS, Q, BL
    for x in (x_vss, x_q, x_bl):
        box("Cont.drawing", x, y_cont_n, x + CONT, y_cont_n + CONT)
    # pmos contacts: VDD, Q
    for x in (x_vdd, x_qp):
        box("Cont.drawing", x, y_cont_p, x + CONT, y_cont_p + CONT)

    # Inverter gate: nmos column, pad with the jog, pmos column
    pad_lo, pad_hi = y_pad - 150, y_pad + 150
    pad_x1 = x_vss - 20
    box("GatPoly.drawing", x_gate_n, y_top_n - wpd - ENDCAP, x_gate_n + lpd, pad_hi)
    box("GatPoly.drawing", pad_x1, pad_lo, max(x_gate_n + lpd, x_gate_p + lpu), pad_hi)
    box("GatPoly.drawing", x_gate_p, pad_lo, x_gate_p + lpu, y_pact + wpu + ENDCAP)
    pad_cont = pad_x1 + CONT_ACT
    box("Cont.drawing", pad_cont, y_pad - 80, pad_cont + CONT, y_pad + 80)

    # Access gate down to the word-line contact
    x_wl = x_pg + 150
    box("GatPoly.drawing", x_pg, y_wl - 150, x_pg + lpg, y_top_n + ENDCAP)
    box("GatPoly.drawing", x_wl - 150, y_wl - 150, x_wl + 150, y_wl + 150)
    box("Cont.drawing", x_wl - 80, y_wl - 80, x_wl + 80, y_wl + 80)
    if y_wl + 150 > y_top_n - wpg - POLY_ACT:
        raise LayoutError("access device %.3f um wide leaves no room for the word-line contact" % (wpg / 1000))

    # Substrate tap and well tap
    ptap_lo = y_top_n - 330
    box("Activ.drawing", tap_x1, ptap_lo, tap_x2, ptap_lo + 300, mirror=False)
    box("pSD.drawing", tap_x1 - 100, ptap_lo - 90, tap_x2 + 100, y_top_n, mirror=False)
    box("Cont.drawing", half - 80, ptap_lo + 70, half + 80, ptap_lo + 230, mirror=False)
    box("Activ.drawing", tap_x1, y_pact, tap_x2, y_pact + 300, mirror=False)
    box("Cont.drawing", half - 80, y_pact + 70, half + 80, y_pact + 230, mirror=False)

    # Wells and implant
    dw.box("NWell.drawing", 0, y_nwell, WIDTH, height)
    box("pSD.drawing", 0, y_nwell, half - 500, height)

    # Metal1 rails
    dw.box("Metal1.drawing", 0, 0, WIDTH, RAIL)
    dw.box("Metal1.drawing", 0, y_vdd_rail, WIDTH, height)
    # VSS and VDD straps, 0.26 um wide so the contact needs no endcap
    box("Metal1.drawing", x_vss - 50, 0, x_vss + CONT + 50, y_cont_n + CONT)
    box("Metal1.drawing", x_vdd - 50, y_cont_p, x_vdd + CONT + 50, height)
    box("Metal1.drawing", half - 80, 0, half + 80, ptap_lo + 280, mirror=False)
    box("Metal1.drawing", half - 80, y_pact + 20, half + 80, height, mirror=False)

    # Storage nodes: nmos column, jog, pmos column
    jog = y_pad + 90
    box("Metal1.drawing", x_q, y_cont_n - 50, x_q + CONT, jog + 200)
    box("Metal1.drawing", x_q, jog, x_qp + CONT, jog + 200)
    box("Metal1.drawing", x_qp, jog, x_qp + CONT, y_q_top)

    # Gate pad Metal1 with Via1
    pad_mid = pad_cont + CONT // 2
    box("Metal1.drawing", pad_mid - 155, y_pad - 150, pad_mid + 155, y_pad + 150)
    box("Via1.drawing", pad_mid - 95, y_pad - 95, pad_mid + 95, y_pad + 95)

    # Word line: Metal1 pads, Via1, Metal2 across the cell
    box("Metal1.drawing", x_wl - 215, y_wl - 105, x_wl + 215, y_wl + 105)
    box("Via1.drawing", x_wl - 95, y_wl - 95, x_wl + 95, y_wl + 95)
    dw.box("Metal2.drawing", 0, y_wl - 100, WIDTH, y_wl + 100)

    # Bitline contacts up to Metal3
    bl_mid = x_bl + CONT // 2
    y_bl = y_cont_n + CONT // 2
    box("Metal1.drawing", bl_mid - 220, y_bl - 105, bl_mid + 220, y_bl + 105)
    box("Via1.drawing", bl_mid - 95, y_bl - 95, bl_mid + 95, y_bl + 95)
    m2_x1 = min(PIN_X["BL"] - 145, bl_mid + 145 - 640)
    box("Metal2.drawing", m2_x1, y_bl - 115, max(bl_mid + 145, PIN_X["BL"] + 145), y_bl + 115)
    box("Via2.drawing", PIN_X["BL"] - 95, y_bl - 95, PIN_X["BL"] + 95, y_bl + 95)
    for net, x in PIN_X.items():
        dw.box("Metal3.drawing", x - 100, 0, x + 100, height)
        dw.box("Metal3.pin", x - 100, 0, x + 100, height)
        # Labels at both ends, so the extracted bitline runs the full height
        dw.label("Metal3.text", net, x, 100)
        dw.label("Metal3.text", net, x, height - 100)

    # Cross-coupling in Metal2: west gate from QB at y_pad, east gate from Q above
    qb_mid = WIDTH - (x_q + CONT // 2)
    dw.box("Metal1.drawing", qb_mid - 105, y_pad - 145, qb_mid + 105, y_pad + 145)
    dw.box("Via1.drawing", qb_mid - 95, y_pad - 95, qb_mid + 95, y_pad + 95)
    dw.box("Metal2.drawing", pad_mid - 145, y_pad - 100, qb_mid + 145, y_pad + 100)
    q_mid = x_qp + CONT // 2
    dw.box("Metal1.drawing", q_mid - 105, y_m2b - 145, q_mid + 105, y_m2b + 145)
    dw.box("Via1.drawing", q_mid - 95, y_m2b - 95, q_mid + 95, y_m2b + 95)
    east_pad = WIDTH - pad_mid
    dw.box("Metal2.drawing", q_mid - 145, y_m2b - 100, east_pad + 100, y_m2b + 100)
    dw.box("Metal2.drawing", east_pad - 100, y_pad - 145, east_pad + 100, y_m2b + 100)

    # Pins on the edges
    for net, y1, y2, layer in (("VSS", 0, RAIL, "Metal1"), ("VDD", y_vdd_rail, height, "Metal1"),
                               ("WL", y_wl - 100, y_wl + 100, "Metal2")):
        dw.box(layer + ".pin", 0, y1, WIDTH, y2)
        dw.label(layer + ".text", net, 200, (y1 + y2) // 2)
    dw.box("prBoundary.boundary", 0, 0, WIDTH, height)
    dw.facts = dict(height=height, y_wl=y_wl, y_bl=y_bl)
    return dw


def main():
    from picketcells.export.gds import generate
    top, out = generate(CELL, load_sizes, build, SizesError)
    print("%s: wrote %s, 4.000 x %.3f um" % (CELL, out, top.facts["height"] / 1000))


if __name__ in ("__main__", "pya") or "pya" in sys.modules:
    main()
