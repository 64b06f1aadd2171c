"""Routing on the laygo2 grids"""
from .mos import LayoutError, Track
from .tech import scalar

VIA_HALF = 95
END = 145            # via half plus the 0.05 um endcap (M2.c1, M3 alike)
M2_MIN_LEN = 720     # M2.d: 0.144 um2 at 0.2 um width
SPAN_GAP = 300       # between two nets' segments on one column: M3.b (0.21 um) with margin
EDGE_KEEP = 200      # a shield column stops short of the north and south edges, where cells stack
PAD_HALF = 360       # Metal3 pad under a Via3: M3.d (0.144 um2) at 0.2 um width
SEARCH_STEPS = 20000 # nets tried by the packed router before it gives up
NEAR = 420           # columns this close run side by side (one m3_v pitch)
CUT_PITCH = 410      # Via2 beside Via2: V2.a 0.19 um plus V2.b 0.22 um
M2_SPACE = 210       # M2.b


class Router:
    def __init__(self, tech, width, height, upper=(), packed=False):
        self.tech, self.width, self.height = tech, width, height
        # packed: automatic nets go in order of their lowest point, each on the free column fewest
        # nets may take (a colouring of their spans) rather than the one nearest its points
        self.packed = packed
        n = tech.m3_per_period * int(round(width / scalar(tech.m3_columns.range[1] - tech.m3_columns.range[0])))
        self.columns = [tech.column_x(i) for i in range(n)]
        self.used = {x: [] for x in self.columns}     # x -> [(y1, y2, net)]
        self.tracks = {}                               # net -> [Track]
        self.rails = {}                                # net -> (y1, y2)
        self.fixed = {}                                # net -> (x, edge)
        self.wish = {}                                 # net -> ([x], full, both)
        self.notes = []
        self.upper = {x: [] for x in upper}            # Metal4: x -> [(y1, y2, net)]
        self.lifted = {}                               # nets tried in Metal4 first -> columns wanted
        self.allow = {}                                # x -> test of the nets allowed on that column
        self.fills = []                                # (net, x): free stretches of x join net
        self.spare = {}                                # (net, x) -> the other shield net
        self.apart = lambda a, b: False                # packed: nets that never run side by side
        self.runs = []                                 # (net, x, y1, y2, high) of every column
        self.pads = {}                                 # Metal4 x off the grid -> Metal3 columns for its vias
        self.padded = {}                               # (net, x) -> {y: Metal3 column of that via}
        self.doubled = set()                           # nets whose Via2 cuts get a second one where it fits
        self.matched = {}                              # net -> its twin, whose column spans the same height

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
        """Net leaves the cell through Metal3 at column x on the south or north edge, or runs edge to edge."""
        if x not in self.used:
            raise LayoutError("pin %s at %.3f um is not on the m3_v grid" % (net, x / 1000))
        self.fixed[net] = (x, edge)

    def prefer(self, net, xs, full=False, both=False):
        """Columns wanted for net: all of xs, or the automatic choice when one of them is taken.

        full: the columns run the cell's height (a shield), both: every track reaches every column.
        """
        self.wish[net] = (list(xs), full, both)

    def lift(self, net, xs=()):
        """Net takes a Metal4 column before any free Metal3 one: the first free of xs, when given."""
        self.lifted[net] = list(xs)

    def restrict(self, x, allow):
        """Column x carries only the nets for which allow(net, metal4) is true."""
        self.allow[x] = allow

    def match(self, a, b):
        """The wanted columns of a and b both span the heights of the two nets' tracks together."""
        self.matched[a], self.matched[b] = b, a

    def double_cuts(self, net):
        """Each Via2 of net from a track to a column gets a second cut on the column where it fits."""
        self.doubled.add(net)

    def fill(self, net, x, spare=None):
        """After routing, every free stretch of column x that meets a track of net joins it (a shield);
        a stretch that meets none of net's tracks joins spare's instead."""
        self.fills.append((net, x))
        self.spare[(net, x)] = spare

    def _free(self, x, y1, y2, used=None):
        used = self.used if used is None else used
        return all(b[1] + SPAN_GAP <= y1 or y2 + SPAN_GAP <= b[0] for b in used[x])

    def _allowed(self, x, net, high=False):
        return x not in self.allow or self.allow[x](net, high)

    def _fill(self, net, x, dw, placed, boxes):
        lo, hi = EDGE_KEEP, self.height - EDGE_KEEP
        if net in self.rails:
            rail = sum(self.rails[net]) // 2
            lo, hi = min(lo, rail - END), max(hi, rail + END)
        edges = [lo]
        for y1, y2, _ in sorted(self.used[x]):
            edges += [y1 - SPAN_GAP, y2 + SPAN_GAP]
        edges.append(hi)
        spare = self.spare.get((net, x))
        for lo, hi in zip(edges[::2], edges[1::2]):
            for owner in (net, spare):
                ys = [t.y for t in self.tracks.get(owner, []) if lo + END <= t.y <= hi - END]
                if ys and hi - lo >= M2_MIN_LEN:
                    break
            else:
                continue
            placed.setdefault(owner, []).append((x, lo, hi))
            self.used[x].append((lo, hi, owner))
            dw.box("Metal3.drawing", x - 100, lo, x + 100, hi)
            boxes.setdefault(owner, []).append((x - 100, lo, x + 100, hi))

    def _points(self, net, lo, hi):
        ys = [t.y for t in self.tracks.get(net, []) if lo + END <= t.y <= hi - END]
        if net in self.rails:
            ys.append(sum(self.rails[net]) // 2)
        return ys

    def _pad_at(self, x, y):
        """Metal3 column for a via of a Metal4 column x at y: x itself, or a free one beside it."""
        for px in self.pads.get(x, [x]):
            if self._free(px, y - PAD_HALF, y + PAD_HALF) and all(
                    self._free(xo, y - 200, y + 200, self.upper) for xo in self.upper
                    if px != x and xo != x and abs(xo - px) <= NEAR):
                return px
        return None

    def _upper_free(self, x, net, lo, hi):
        # A via's step reaches 0.145 um past its column, so it keeps clear of the next column too.
        steps = [(y1, y2) for _, xo, y1, y2, h in self.runs if h == "step" and abs(xo - x) <= NEAR]
        return all(self._free(xo, lo, hi, self.upper) for xo in self.upper if abs(xo - x) < NEAR) and all(
            s[1] + SPAN_GAP <= lo or hi + SPAN_GAP <= s[0] for s in steps) and all(
            self._pad_at(x, y) is not None for y in self._points(net, lo, hi))

    def _claim(self, net, x, lo, hi, high):
        """Marks column x as net's over lo..hi (Metal4 with its pads when high); returns the entries."""
        if high:
            taken = [(self.upper[x], (lo, hi, net))]
            vias = self.padded.setdefault((net, x), {})
            for y in self._points(net, lo, hi):
                px = vias[y] = self._pad_at(x, y)
                taken.append((self.used[px], (y - PAD_HALF, y + PAD_HALF, net)))
                if px != x:
                    taken.append((self.upper[px], (y - 200, y + 200, net)))
                    taken.append((self.runs, (net, px, y - 200, y + 200, "step")))
        else:
            taken = [(self.used[x], (lo, hi, net))]
        taken.append((self.runs, (net, x, lo, hi, high)))
        for where, entry in taken:
            where.append(entry)
        return taken

    def _draw(self, dw, boxes, net, x, y1, y2):
        if (net, x) in self.metal4:
            pads = {}
            for y in self._points(net, y1, y2):
                px = self.padded[(net, x)][y]
                dw.box("Metal3.drawing", px - 100, y - PAD_HALF, px + 100, y + PAD_HALF)
                pads.setdefault(px, []).append(y)
                dw.box("Via3.drawing", px - VIA_HALF, y - VIA_HALF, px + VIA_HALF, y + VIA_HALF)
                if px != x:
                    # The step's end past the via keeps M4.c1's 0.05 um endcap.
                    dw.box("Metal4.drawing", min(x - 100, px - END), y - 100, max(x + 100, px + END), y + 100)
            # Pads of one net closer than M3.b join into one bar
            for px, ys in pads.items():
                ys.sort()
                for lo, hi in zip(ys, ys[1:]):
                    if hi - lo < 2 * PAD_HALF + 210:
                        dw.box("Metal3.drawing", px - 100, lo, px + 100, hi)
            dw.box("Metal4.drawing", x - 100, y1, x + 100, y2)
        else:
            dw.box("Metal3.drawing", x - 100, y1, x + 100, y2)
        boxes.setdefault(net, []).append((x - 100, y1, x + 100, y2))

    def _alone(self, net, x, lo, hi, high):
        """No net kept apart from this one runs beside it (the next column, or over or under it)."""
        for other, xo, y1, y2, ho in self.runs:
            if ho == "step":
                continue
            if other != net and y1 < hi and lo < y2 and abs(x - xo) <= NEAR and self.apart(net, other):
                return False
        return True

    def _options(self, net, lo, hi, mid, takers):
        opts = [(0, takers[x], abs(x - mid), x, False) for x in self.columns
                if self._allowed(x, net) and self._free(x, lo, hi) and self._alone(net, x, lo, hi, False)]
        opts += [(1, takers[x], abs(x - mid), x, True) for x in self.upper
                 if self._allowed(x, net, True) and self._upper_free(x, net, lo, hi) and self._alone(net, x, lo, hi, True)]
        return sorted(opts)

    def _search(self, jobs):
        """Columns for the deferred nets by a depth-first search, Metal3 before Metal4; the columns
        fewest nets may take go first, so that the others stay open."""
        jobs = sorted(jobs, key=lambda j: (j[1], j[0]))
        takers = {x: sum(self._allowed(x, n) for n in self.tracks) for x in set(self.columns) | set(self.upper)}
        steps, worst, choice = [SEARCH_STEPS], [0, jobs[0][0]], {}

        def go(i):
            if i == len(jobs):
                return True
            steps[0] -= 1
            if steps[0] < 0:
                raise LayoutError("no routing within %d search steps; the deepest miss was net %s"
                                  % (SEARCH_STEPS, worst[1]))
            net, lo, hi, mid = jobs[i]
            for *_, x, high in self._options(net, lo, hi, mid, takers):
                taken = self._claim(net, x, lo, hi, high)
                # Look ahead: every later net that meets this one must still have a column.
                blocked = next((j for j in jobs[i + 1:] if j[1] <= hi + SPAN_GAP
                                and not self._options(j[0], j[1], j[2], j[3], takers)), None)
                if blocked is None:
                    choice[net] = (x, lo, hi, high)
                    if go(i + 1):
                        return True
                elif i + 1 > worst[0]:
                    worst[:] = [i + 1, blocked[0]]
                for where, entry in taken:
                    where.remove(entry)
            if i > worst[0]:
                worst[:] = [i, net]
            return False

        if not go(0):
            raise LayoutError("no free Metal3 or Metal4 column for net %s" % worst[1])
        return choice

    def _span(self, net):
        ys = [t.y for t in self.tracks.get(net, [])]
        if net in self.rails:
            ys.append(sum(self.rails[net]) // 2)
        return min(ys), max(ys)

    def route(self, dw):
        """Draws every track, column and Via2; returns ({net: [column x]}, {net: [column boxes]})."""
        size = lambda n: self._span(n)[0] if self.packed else -(self._span(n)[1] - self._span(n)[0])
        nets = sorted(self.tracks, key=lambda n: (n not in self.fixed, n not in self.wish,
                                                  not self.wish.get(n, (0, False))[1], n not in self.lifted,
                                                  size(n), n))
        placed, boxes, both, deferred = {}, {}, set(), []
        self.metal4 = set()                            # (net, x) of Metal4 columns
        for net in nets:
            lo, hi = self._span(net)
            cols = []
            if net in self.fixed:
                x, edge = self.fixed[net]
                lo, hi = {"south": (0, hi + END), "north": (lo - END, self.height),
                          "both": (0, self.height)}[edge]
                if not self._free(x, lo, hi):
                    raise LayoutError("pin column of %s at %.3f um is taken" % (net, x / 1000))
                cols = [(x, lo, hi)]
            elif len(self.tracks[net]) == 1 and net not in self.rails and net not in self.wish or \
                    net in dict(self.fills) and net not in self.wish:
                placed[net] = []
                continue
            else:
                if net in self.matched:
                    twin = self._span(self.matched[net])
                    lo, hi = min(lo, twin[0]), max(hi, twin[1])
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
                    if self.packed and net not in self.lifted:
                        deferred.append((net, lo, hi, mid))
                        continue
                    free = [x for x in self.columns if self._allowed(x, net) and self._free(x, lo, hi)]
                    high = [x for x in self.upper if self._allowed(x, net, True) and self._upper_free(x, net, lo, hi)]
                    if self.lifted.get(net):
                        high = [c for c in self.lifted[net] if c in high][:1]
                        if not high:
                            raise LayoutError("none of the Metal4 columns wanted for %s is free" % net)
                    if net in self.lifted and high or not free and high:
                        x = min(high, key=lambda c: (abs(c - mid), c))
                        self.metal4.add((net, x))
                        self._claim(net, x, lo, hi, True)
                    elif free:
                        x = min(free, key=lambda c: (abs(c - mid), c))
                    else:
                        raise LayoutError("no free Metal3 column for net %s over y %.3f to %.3f um"
                                          % (net, lo / 1000, hi / 1000))
                    cols = [(x, lo, hi)]
            placed[net] = cols
            for x, y1, y2 in cols:
                if (net, x) not in self.metal4:
                    self._claim(net, x, y1, y2, False)
                self._draw(dw, boxes, net, x, y1, y2)
        if deferred:
            for net, (x, lo, hi, high) in self._search(deferred).items():
                placed[net] = [(x, lo, hi)]
                if high:
                    self.metal4.add((net, x))
                self._draw(dw, boxes, net, x, lo, hi)
        for net, x in self.fills:
            self._fill(net, x, dw, placed, boxes)
            both.update(n for n in (net, self.spare.get((net, x))) if n)
        for net in set(dict(self.fills)) | {n for n in self.spare.values() if n}:
            self._check_joined(net, placed.get(net, []))
        metal2, cuts = [], []
        for net, tracks in self.tracks.items():
            cols = placed.get(net, [])
            for t in tracks:
                reach = [c for c in cols if c[1] + END <= t.y <= c[2] - END]
                if reach and net not in both:
                    mid = sum(t.xs) / len(t.xs) if t.xs else self.width / 2
                    reach = [min(reach, key=lambda c: abs(c[0] - mid))]
                if cols and not reach:
                    raise LayoutError("track of %s at y %.3f um reaches none of its columns" % (net, t.y / 1000))
                # A Metal4 column's via lands on a short Metal3 pad, which has no room for a second cut.
                single = [(net, c[0]) in self.metal4 for c in reach]
                reach = [(self._via_x(net, c[0], t.y),) + tuple(c[1:]) for c in reach]
                xs = list(t.xs) + [c[0] for c in reach]
                x1, x2 = min(xs) - END, max(xs) + END
                if x2 - x1 < M2_MIN_LEN:
                    grow = (M2_MIN_LEN - (x2 - x1) + 9) // 10 * 5
                    x1, x2 = x1 - grow, x2 + grow
                metal2.append((net, (x1, t.y - 100, x2, t.y + 100)))
                cuts += [(net, c, t.y, len(metal2) - 1, one) for c, one in zip(reach, single)]
        for i, (_, box) in enumerate(metal2):
            dw.box("Metal2.drawing", *box)
            for _, c, y, _, _ in (cut for cut in cuts if cut[3] == i):
                dw.box("Via2.drawing", c[0] - VIA_HALF, y - VIA_HALF, c[0] + VIA_HALF, y + VIA_HALF)
        metal2 += [(net, (0, y1, self.width, y2)) for net, (y1, y2) in self.rails.items()]
        for net, c, y, own, one in cuts:
            if net in self.doubled and not one:
                self._second_cut(net, c, y, own, metal2, dw)
        for net, (y1, y2) in self.rails.items():
            y = (y1 + y2) // 2
            cols = [c for c in placed.get(net, []) if c[1] + END <= y <= c[2] - END]
            if not cols:
                raise LayoutError("rail %s has no column" % net)
            for c in cols:
                vx = self._via_x(net, c[0], y)
                dw.box("Via2.drawing", vx - VIA_HALF, y - VIA_HALF, vx + VIA_HALF, y + VIA_HALF)
        return placed, boxes

    def _second_cut(self, net, col, y, own, metal2, dw):
        """A second Via2 one cut pitch above or below a track's via, on a Metal2 stub along the column,
        where the column covers it and the stub keeps M2.b from every other Metal2 shape."""
        x = col[0]
        for dy in (CUT_PITCH, -CUT_PITCH):
            y2 = y + dy
            if not col[1] + END <= y2 <= col[2] - END:
                continue
            stub = (x - 100, min(y, y2) - END, x + 100, max(y, y2) + END)
            if all(i == own or b[2] + M2_SPACE <= stub[0] or stub[2] + M2_SPACE <= b[0] or
                   b[3] + M2_SPACE <= stub[1] or stub[3] + M2_SPACE <= b[1] for i, (_, b) in enumerate(metal2)):
                metal2.append((net, stub))
                dw.box("Metal2.drawing", *stub)
                dw.box("Via2.drawing", x - VIA_HALF, y2 - VIA_HALF, x + VIA_HALF, y2 + VIA_HALF)
                return

    def _check_joined(self, net, cols):
        """The columns of a net that tracks join must form one piece with its rail."""
        parent = list(range(len(cols) + 1))

        def root(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        ys = [t.y for t in self.tracks.get(net, [])]
        if net in self.rails:
            ys.append(sum(self.rails[net]) // 2)
        for k, y in enumerate(ys):
            hit = [i for i, c in enumerate(cols) if c[1] + END <= y <= c[2] - END]
            if net in self.rails and k == len(ys) - 1:
                hit.append(len(cols))
            for i in hit[1:]:
                parent[root(i)] = root(hit[0])
        if len({root(i) for i in range(len(cols) + (net in self.rails))}) > 1:
            raise LayoutError("the columns of %s fall apart into pieces" % net)

    def _via_x(self, net, x, y):
        return self.padded.get((net, x), {}).get(y, x)
