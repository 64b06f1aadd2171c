"""The technology as the primitives see it: sg13g2.yaml in integer nanometres and laygo2 grids."""
import os

import numpy as np
import yaml
from laygo2.object.grid import OneDimGrid, PlacementGrid

YAML = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tech", "sg13g2.yaml")


class TechError(Exception):
    pass


def nm(um):
    return int(round(um * 1000))


def scalar(value):
    """One integer from a laygo2 grid look-up, which returns a one-element array."""
    flat = np.asarray(value).reshape(-1)
    if flat.size != 1:
        raise TechError(f"a grid look-up gave {flat.size} values, not one")
    return int(flat[0])


class Tech:
    """Rules, device offsets and grids, all in nm."""

    def __init__(self, path=YAML):
        if not os.path.isfile(path):
            raise TechError("%s is missing: run make tech" % path)
        with open(path, encoding="utf-8") as f:
            doc = yaml.safe_load(f)
        self.doc = doc
        self.layers = {k: tuple(v) for k, v in doc["layers"].items()}
        self.rule = {k: nm(v) for k, v in doc["rules_um"].items()}
        m = doc["mos"]
        self.mos = {}
        for kind in ("nmos", "pmos"):
            self.mos[kind] = dict(
                sd_inner=nm(m[kind + "_sd_inner_um"]),
                sd_end=nm(m[kind + "_sd_end_um"]),
                strip_offset=nm(m[kind + "_strip_offset_um"]),
                strip_width=nm(m[kind + "_strip_width_um"]),
                poly_endcap=nm(m[kind + "_poly_endcap_um"]),
                narrow_below=nm(m[kind + "_narrow_below_um"]),
                narrow_height=nm(m[kind + "_narrow_height_um"]),
                narrow_sd_end=nm(m[kind + "_narrow_sd_end_um"]),
                narrow_sd_inner=nm(m[kind + "_narrow_sd_inner_um"]),
            )
        self.pmos_nwell_enc = nm(m["pmos_nwell_enclosure_um"])
        self.pmos_psd_enc_x = nm(m["pmos_psd_enclosure_x_um"])
        self.pmos_psd_enc_y = nm(m["pmos_psd_enclosure_y_um"])
        g = doc["grids"]
        self.placement = PlacementGrid(
            name=g["placement"]["name"],
            vgrid=OneDimGrid("px", scope=[0, nm(g["placement"]["x_um"])], elements=[0]),
            hgrid=OneDimGrid("py", scope=[0, nm(g["placement"]["y_um"])], elements=[0]))
        r = g["routing"]
        self.m2_pitch = nm(r["m2_h"]["pitch_um"])
        self.m2_width = nm(r["m2_h"]["width_um"])
        self.m2_tracks = OneDimGrid("m2_h", scope=[0, self.m2_pitch], elements=[0])
        self.m3_width = nm(r["m3_v"]["width_um"])
        self.m3_columns = OneDimGrid("m3_v", scope=[nm(v) for v in r["m3_v"]["scope_um"]],
                                     elements=[nm(v) for v in r["m3_v"]["elements_um"]])
        self.m3_per_period = len(r["m3_v"]["elements_um"])

    def snap(self, x):
        """Nearest placement-grid point at or above x (nm)."""
        step = scalar(self.placement[1, 0][0])
        return -(-x // step) * step

    def column_x(self, index):
        return scalar(self.m3_columns[index])

    def column_index(self, x):
        return scalar(self.m3_columns.phy2abs(x))

    def track_y(self, origin, index):
        """Centre of M2 track `index` counted from a row's origin (negative goes down)."""
        return origin + scalar(self.m2_tracks[index])
