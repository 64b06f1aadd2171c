"""Guard ring"""
from .geom import Drawing
from .mos import LayoutError

RING_W = 300      # Activ and Metal1 width: a 0.16 um contact with 0.07 um Activ on each side
CONT = 160
CONT_PITCH = 340  # contact plus Cnt.b (0.18 um)


def _run(lo, hi):
    """Contact lower corners spread evenly from lo to hi - CONT, no further apart than CONT_PITCH."""
    span = hi - lo - CONT
    if span < 0:
        return []
    n = span // (CONT_PITCH + 5) + 1
    if n == 1:
        return [lo + span // 2 // 5 * 5]
    step = span / (n - 1)
    # step >= CONT_PITCH + 5, so rounding each position down to 5 nm keeps Cnt.b.
    return [int(lo + k * step) // 5 * 5 for k in range(n)]


def guard_ring(tech, name, kind, x1, y1, x2, y2):
    """Ring whose Activ outer edge is the box (x1, y1, x2, y2); returns the subcell drawing.

    The ring is its own subcell so that the ring check finds it, and an n+ ring also carries the
    NWell of the pair it holds.
    """
    if kind not in ("p", "n"):
        raise LayoutError("ring kind must be p or n")
    if x2 - x1 < 2 * RING_W + 500 or y2 - y1 < 2 * RING_W + 500:
        raise LayoutError("ring %s is too small" % name)
    dw = Drawing(name)
    sides = [(x1, y1, x2, y1 + RING_W), (x1, y2 - RING_W, x2, y2),
             (x1, y1 + RING_W, x1 + RING_W, y2 - RING_W), (x2 - RING_W, y1 + RING_W, x2, y2 - RING_W)]
    for s in sides:
        dw.box("Activ.drawing", *s)
        dw.box("Metal1.drawing", *s)
    off = (RING_W - CONT) // 2
    for yb in (y1 + off, y2 - RING_W + off):
        for xc in _run(x1 + off, x2 - off):
            dw.box("Cont.drawing", xc, yb, xc + CONT, yb + CONT)
    # Vertical sides: between the corner contacts, keeping Cnt.b to them.
    lo, hi = y1 + off + CONT + (CONT_PITCH - CONT), y2 - off - CONT - (CONT_PITCH - CONT)
    for xb in (x1 + off, x2 - RING_W + off):
        for yc in _run(lo, hi):
            dw.box("Cont.drawing", xb, yc, xb + CONT, yc + CONT)
    if kind == "p":
        e = tech.rule["pSD.c1"]
        for s in [(x1 - e, y1 - e, x2 + e, y1 + RING_W + e), (x1 - e, y2 - RING_W - e, x2 + e, y2 + e),
                  (x1 - e, y1 + RING_W + e, x1 + RING_W + e, y2 - RING_W - e),
                  (x2 - RING_W - e, y1 + RING_W + e, x2 + e, y2 - RING_W - e)]:
            dw.box("pSD.drawing", *s)
    else:
        e = tech.rule["NW.c"]
        dw.box("NWell.drawing", x1 - e, y1 - e, x2 + e, y2 + e)
    dw.ring = dict(kind=kind, outer=(x1, y1, x2, y2), width=RING_W)
    return dw


def tap_strip(tech, name, kind, x1, y1, x2):
    """One side of a ring on its own: a p+ substrate tap or an n+ well tap, RING_W tall from y1.

    An n+ strip draws no NWell; the block's own NWell must enclose it by NW.e (0.24 um).
    """
    if kind not in ("p", "n"):
        raise LayoutError("tap kind must be p or n")
    if x2 - x1 < 500:
        raise LayoutError("tap %s is too short" % name)
    dw = Drawing(name)
    y2 = y1 + RING_W
    dw.box("Activ.drawing", x1, y1, x2, y2)
    dw.box("Metal1.drawing", x1, y1, x2, y2)
    off = (RING_W - CONT) // 2
    for xc in _run(x1 + off, x2 - off):
        dw.box("Cont.drawing", xc, y1 + off, xc + CONT, y1 + off + CONT)
    if kind == "p":
        e = tech.rule["pSD.c1"]
        dw.box("pSD.drawing", x1 - e, y1 - e, x2 + e, y2 + e)
    dw.tap = dict(kind=kind, box=(x1, y1, x2, y2))
    return dw
