"""LEF abstract from the GDS"""
import os
import sys

try:
    import pya as db
except ImportError:
    import klayout.db as db

METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50)]
DRAWING, PIN, TEXT, BOUNDARY = 0, 2, 25, (189, 4)
# Pin directions of the interface; any other label is INOUT.
DIRECTION = {"BL": "INPUT", "BLB": "INPUT", "SE": "INPUT", "VPRE": "INPUT",
             "DOUT": "OUTPUT", "DOUTB": "OUTPUT", "ISVALID": "OUTPUT"}
# The bitcell drives its bitlines on a read
CELL_DIRECTION = {"pk_bitcell_6t": {"BL": "INOUT", "BLB": "INOUT", "WL": "INPUT"}}
USE = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def abstract(gds, cell_name):
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(cell_name)
    if cell is None:
        raise LefError("%s has no cell %s" % (gds, cell_name))
    dbu = ly.dbu
    bl = ly.find_layer(*BOUNDARY)
    if bl is None:
        raise LefError("%s: %s has no prBoundary (189/4)" % (gds, cell_name))
    size = db.Region(cell.begin_shapes_rec(bl)).bbox()
    if size.left != 0 or size.bottom != 0:
        raise LefError("%s: the boundary of %s does not start at the origin" % (gds, cell_name))
    pins, obs = {}, {}
    for name, num in METALS:
        li_draw, li_pin, li_text = (ly.find_layer(num, d) for d in (DRAWING, PIN, TEXT))
        metal = db.Region(cell.begin_shapes_rec(li_draw)) if li_draw is not None else db.Region()
        pin_shapes = db.Region(cell.shapes(li_pin)) if li_pin is not None else db.Region()
        texts = []
        if li_text is not None:
            for s in cell.shapes(li_text).each():
                if s.is_text():
                    texts.append((s.text_string, s.text_pos))
        for poly in pin_shapes.merged().each():
            box = poly.bbox()
            names = {t for t, p in texts if box.contains(p)}
            if len(names) != 1:
                raise LefError("%s pin shape at %s holds labels %s" % (name, box.to_dtype(dbu), sorted(names)))
            net = names.pop()
            if not (metal & db.Region(box)).area() == box.area():
                raise LefError("pin %s on %s is not all metal" % (net, name))
            pins.setdefault(net, []).append((name, box))
        rest = metal - pin_shapes
        rects = []
        for poly in rest.merged().each():
            for trap in poly.decompose_trapezoids(0):
                rects.append(trap.bbox())
        obs[name] = rects
    return size, dbu, pins, obs


def write_lef(gds, cell_name, path):
    size, dbu, pins, obs = abstract(gds, cell_name)
    f = lambda v: "%.3f" % (v * dbu)
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           "MACRO %s" % cell_name, "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
           "  FOREIGN %s 0 0 ;" % cell_name, "  SIZE %s BY %s ;" % (f(size.width()), f(size.height())),
           "  SYMMETRY X Y ;"]
    direction = dict(DIRECTION, **CELL_DIRECTION.get(cell_name, {}))
    for net in sorted(pins):
        out += ["  PIN %s" % net, "    DIRECTION %s ;" % direction.get(net, "INOUT"),
                "    USE %s ;" % USE.get(net, "SIGNAL")]
        if net in USE:
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for layer, box in sorted(pins[net], key=lambda p: (p[0], p[1].left, p[1].bottom)):
            out += ["      LAYER %s ;" % layer,
                    "        RECT %s %s %s %s ;" % (f(box.left), f(box.bottom), f(box.right), f(box.top))]
        out += ["    END", "  END %s" % net]
    out.append("  OBS")
    for layer, rects in obs.items():
        if rects:
            out.append("    LAYER %s ;" % layer)
            for b in sorted(rects, key=lambda b: (b.left, b.bottom, b.right, b.top)):
                out.append("      RECT %s %s %s %s ;" % (f(b.left), f(b.bottom), f(b.right), f(b.top)))
    out += ["  END", "END %s" % cell_name, "", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", encoding="utf-8") as fh:
        fh.write("\n".join(out))
    return pins


def main():
    cell = os.environ.get("PK_CELL", "pk_sense_amp")
    gds = os.environ.get("PK_GDS", "build/gds/%s.gds" % cell)
    lef = os.environ.get("PK_LEF", "build/lef/%s.lef" % cell)
    if not os.path.isfile(gds):
        sys.stderr.write("lef: %s not found: run make gds\n" % gds)
        sys.exit(2)
    try:
        pins = write_lef(gds, cell, lef)
    except LefError as e:
        sys.stderr.write("lef: %s\n" % e)
        sys.exit(2)
    print("lef: wrote %s with pins %s" % (lef, " ".join(sorted(pins))))


if __name__ in ("__main__", "pya") or "pya" in sys.modules:
    main()
