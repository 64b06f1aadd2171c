"""Routing on the laygo2 grids: each row's Metal2 tracks join through Metal3 columns.

A net with points in more than one place gets one Metal3 column on the m3_v grid. Nets whose
vertical spans do not meet may share a column. Pins hold fixed columns; reserved columns stay empty.
"""
from .mos import LayoutError, Track
from .tech import scalar

VIA_HALF = 95
END = 145            # via half plus the 0.05 um endcap (M2.c1, M3 alike)
M2_MIN_LEN = 720     # M2.d: 0.144 um2 at 0.2 um width
SPAN_GAP = 300       # between two nets' segments on one column: M3.b (0.21 um) with margin
EDGE_KEEP = 200      # a shield column stops short of the north and south edges, where cells stack


class Router:
    def __init__(self, tech, width, height):
        self.tech, self.width, self.height = tech, width, height
        n = tech.m3_per_period * int(round(width / scalar(tech.m3_columns.range[1] - tech.m3_columns.range[0])))
        self.columns = [tech.column_x(i) for i in range(n)]
        self.used = {x: [] for x in self.columns}     # x -> [(y1, y2, net)]
        self.tracks = {}                               # net -> [Track]
        self.rails = {}                                # net -> (y1, y2)
        self.fixed = {}                                # net -> (x, edge)
        self.wish = {}                                 # net -> ([x], full, both)
        self.notes = []

    def add_tracks(self, tracks):
        for t in tracks:
            self.tracks.setdefault(t.net, []).append(t)

    def add_rail(self, net, y1, y2):
        self.rails[net] = (y1, y2)

    def reserve(self, x, net=None):
        """A full-height column: a pass-through wire (net) or a slot kept empty (None)."""
        if x not in self.used:
            raise LayoutError("column %.3f um is not on the m3_v grid" % (x / 1000))
        self.used[x].append((0, self.height, net))

    def pin_column(self, net, x, edge):
        """Net leaves the cell through Metal3 at column x on the south or north edge."""
        if x not in self.used:
            raise LayoutError("pin %s at %.3f um is not on the m3_v grid" % (net, x / 1000))
        self.fixed[net] = (x, edge)

    def prefer(self, net, xs, full=False, both=False):
        """Columns wanted for net: all of xs, or the automatic choice when one of them is taken.

        full: the columns run the cell's height (a shield), both: every track reaches every column.
        """
        self.wish[net] = (list(xs), full, both)

    def _free(self, x, y1, y2):
        return all(b[1] + SPAN_GAP <= y1 or y2 + SPAN_GAP <= b[0] for b in self.used[x])

    def _span(self, net):
        ys = [t.y for t in self.tracks.get(net, [])]
        if net in self.rails:
            ys.append(sum(self.rails[net]) // 2)
        return min(ys), max(ys)

    def route(self, dw):
        """Draws every track, column and Via2; returns ({net: [column x]}, {net: [column boxes]})."""
        nets = sorted(self.tracks, key=lambda n: (n not in self.fixed, n not in self.wish,
                                                  not self.wish.get(n, (0, False))[1],
                                                  -(self._span(n)[1] - self._span(n)[0]), n))
        placed, boxes, both = {}, {}, set()
        for net in nets:
            lo, hi = self._span(net)
            cols = []
            if net in self.fixed:
                x, edge = self.fixed[net]
                lo, hi = (0, hi + END) if edge == "south" else (lo - END, self.height)
                if not self._free(x, lo, hi):
                    raise LayoutError("pin column of %s at %.3f um is taken" % (net, x / 1000))
                cols = [(x, lo, hi)]
            elif len(self.tracks[net]) == 1 and net not in self.rails and net not in self.wish:
                placed[net] = []
                continue
            else:
                lo, hi = lo - END, hi + END
                if net in self.wish:
                    xs, full, every = self.wish[net]
                    if full:
                        lo, hi = min(lo, EDGE_KEEP), max(hi, self.height - EDGE_KEEP)
                    if all(x in self.used and self._free(x, lo, hi) for x in xs):
                        cols = [(x, lo, hi) for x in xs]
                        if every:
                            both.add(net)
                    else:
                        self.notes.append("%s: wanted columns %s um are taken; placed automatically"
                                          % (net, "+".join("%.2f" % (x / 1000) for x in xs)))
                        lo, hi = self._span(net)[0] - END, self._span(net)[1] + END
                if not cols:
                    xs = [x for t in self.tracks[net] for x in t.xs]
                    mid = sum(xs) / len(xs) if xs else self.width / 2
                    free = [x for x in self.columns if self._free(x, lo, hi)]
                    if not free:
                        raise LayoutError("no free Metal3 column for net %s over y %.3f to %.3f um"
                                          % (net, lo / 1000, hi / 1000))
                    x = min(free, key=lambda c: (abs(c - mid), c))
                    cols = [(x, lo, hi)]
            placed[net] = cols
            for x, y1, y2 in cols:
                self.used[x].append((y1, y2, net))
                dw.box("Metal3.drawing", x - 100, y1, x + 100, y2)
                boxes.setdefault(net, []).append((x - 100, y1, x + 100, y2))
        for net, tracks in self.tracks.items():
            cols = placed.get(net, [])
            for t in tracks:
                reach = [c for c in cols if c[1] + END <= t.y <= c[2] - END]
                if reach and net not in both:
                    mid = sum(t.xs) / len(t.xs) if t.xs else self.width / 2
                    reach = [min(reach, key=lambda c: abs(c[0] - mid))]
                if cols and not reach:
                    raise LayoutError("track of %s at y %.3f um reaches none of its columns" % (net, t.y / 1000))
                xs = list(t.xs) + [c[0] for c in reach]
                x1, x2 = min(xs) - END, max(xs) + END
                if x2 - x1 < M2_MIN_LEN:
                    grow = (M2_MIN_LEN - (x2 - x1) + 9) // 10 * 5
                    x1, x2 = x1 - grow, x2 + grow
                dw.box("Metal2.drawing", x1, t.y - 100, x2, t.y + 100)
                for c in reach:
                    dw.box("Via2.drawing", c[0] - VIA_HALF, t.y - VIA_HALF, c[0] + VIA_HALF, t.y + VIA_HALF)
        for net, (y1, y2) in self.rails.items():
            y = (y1 + y2) // 2
            cols = [c for c in placed.get(net, []) if c[1] + END <= y <= c[2] - END]
            if not cols:
                raise LayoutError("rail %s has no column" % net)
            for c in cols:
                dw.box("Via2.drawing", c[0] - VIA_HALF, y - VIA_HALF, c[0] + VIA_HALF, y + VIA_HALF)
        return placed, boxes
