"""GDS export of a drawing"""
import os
import sys


class ExportError(Exception):
    pass


def _pya():
    try:
        import pya
    except ImportError:
        raise ExportError("the KLayout module pya is missing: run this inside klayout -zz -r")
    return pya


def write_gds(top, tech, path):
    pya = _pya()
    if pya.Library.library_by_name("SG13_dev") is None:
        raise ExportError("KLayout has no SG13_dev library: set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = tech.doc["dbu_um"]
    layer = {}

    def li(name):
        if name not in layer:
            l, d = tech.layers[name]
            layer[name] = ly.layer(l, d)
        return layer[name]

    variants, made = {}, {}

    def build(dw):
        if dw.name in made:
            if made[dw.name][1] is not dw:
                raise ExportError("two different cells are named %s" % dw.name)
            return made[dw.name][0]
        cell = ly.create_cell(dw.name)
        made[dw.name] = (cell, dw)
        for name, x1, y1, x2, y2 in dw.boxes:
            cell.shapes(li(name)).insert(pya.Box(x1, y1, x2, y2))
        for name, text, x, y in dw.labels:
            cell.shapes(li(name)).insert(pya.Text(text, pya.Trans(pya.Point(x, y))))
        for pcell, params, x, y, _ in dw.devices:
            key = (pcell, tuple(sorted(params.items())))
            if key not in variants:
                v = ly.create_cell(pcell, "SG13_dev", params)
                if v is None:
                    raise ExportError("SG13_dev has no PCell %s" % pcell)
                variants[key] = v
            cell.insert(pya.CellInstArray(variants[key].cell_index(), pya.Trans(pya.Point(x, y))))
        for sub, x, y in dw.subcells:
            sc = build(sub)
            cell.insert(pya.CellInstArray(sc.cell_index(), pya.Trans(pya.Point(x, y))))
        return cell

    build(top)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    opt = pya.SaveLayoutOptions()
    opt.format = "GDS2"
    # A fixed time stamp keeps rebuilt GDS byte-identical.
    opt.gds2_write_timestamps = False
    ly.write(path, opt)
    return path


def generate(cell, load_sizes, build, size_error):
    """Reads PK_SIZES, draws the cell and writes PK_GDS; a refusal exits 2 with one line and no GDS."""
    from picketcells.primitives.mos import LayoutError
    from picketcells.primitives.tech import Tech, TechError
    sizes_path = os.environ.get("PK_SIZES", "sizes.toml")
    out = os.environ.get("PK_GDS", "build/gds/%s.gds" % cell)
    try:
        sizes = load_sizes(sizes_path)
        tech = Tech()
        top = build(sizes, tech)
        write_gds(top, tech, out)
    except (size_error, LayoutError, TechError, ExportError) as e:
        sys.stderr.write("%s: %s\n" % (cell, e))
        sys.exit(2)
    return top, out
