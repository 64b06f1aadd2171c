"""A drawing in nm: boxes on named layers, SG13_dev PCell devices, labels and subcells.

The export package turns it into GDS through KLayout.
"""


class Drawing:
    def __init__(self, name):
        self.name = name
        self.boxes = []      # (layer, x1, y1, x2, y2)
        self.devices = []    # (pcell, params, x, y, instance name)
        self.labels = []     # (layer, text, x, y)
        self.subcells = []   # (Drawing, x, y)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((int(x1), int(x2)))
        y1, y2 = sorted((int(y1), int(y2)))
        if x2 > x1 and y2 > y1:
            self.boxes.append((layer, x1, y1, x2, y2))

    def device(self, pcell, params, x, y, name):
        self.devices.append((pcell, dict(params), int(x), int(y), name))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, int(x), int(y)))

    def place(self, sub, x=0, y=0):
        self.subcells.append((sub, int(x), int(y)))

    def extent(self, layers=None):
        """Bounding box of this drawing's own boxes (not subcells) on the given layers."""
        bs = [b for b in self.boxes if layers is None or b[0] in layers]
        if not bs:
            return None
        return (min(b[1] for b in bs), min(b[2] for b in bs),
                max(b[3] for b in bs), max(b[4] for b in bs))
