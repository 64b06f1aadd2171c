"""MOS units and rows"""
from .tech import scalar

VIA_HALF = 95          # half of Via1 (V1.a = 0.19 um)
M1_MIN_AREA = 95000    # nm2; M1.d is 0.09 um2


class LayoutError(Exception):
    pass


def um(v):
    return "%gu" % (v / 1000.0)


class MosUnit:
    """One PCell instance: `ng` fingers of width `wf` and length `l` (nm)."""

    def __init__(self, tech, kind, wf, l, ng, d, g, s, name, flip=False):
        if kind not in ("nmos", "pmos"):
            raise LayoutError("%s: unknown device kind %s" % (name, kind))
        if wf < 150:
            raise LayoutError("%s: finger width %.3f um is under the 0.15 um minimum" % (name, wf / 1000))
        if wf % 10:
            # SG13_dev draws no contacts on a finger that is off the 10 nm step.
            raise LayoutError("%s: finger width %.4f um is not a multiple of 10 nm" % (name, wf / 1000))
        if l < tech.rule["Gat.a"] or l % 10:
            raise LayoutError("%s: length %.4f um is under 0.13 um or off the 10 nm step" % (name, l / 1000))
        self.tech, self.kind, self.wf, self.l, self.ng = tech, kind, wf, l, ng
        self.d, self.g, self.s, self.name, self.flip = d, g, s, name, flip
        m = tech.mos[kind]
        self.sd_end, self.sd_inner = m["sd_end"], m["sd_inner"]
        self.h, self.chan = wf, 0      # diffusion height; channel's offset above the diffusion's bottom
        if wf < m["narrow_below"]:
            # SG13_dev centres a narrow finger in a contact-high diffusion, gates further apart.
            self.sd_end, self.sd_inner = m["narrow_sd_end"], m["narrow_sd_inner"]
            self.h = m["narrow_height"]
            self.chan = (self.h - wf) // 2
        self.strip_w, self.strip_off = m["strip_width"], m["strip_offset"]
        self.width = 2 * self.sd_end + ng * l + (ng - 1) * self.sd_inner

    def gate_x(self, i):
        return self.sd_end + i * (self.l + self.sd_inner) + self.l // 2

    def strip_x(self, j):
        if j == 0:
            return self.strip_off + self.strip_w // 2
        if j == self.ng:
            return self.width - self.strip_off - self.strip_w // 2
        return self.sd_end + j * self.l + (j - 1) * self.sd_inner + self.sd_inner // 2

    def strip_net(self, j):
        k = self.ng - j if self.flip else j
        return self.s if k % 2 == 0 else self.d

    def params(self):
        return {"w": um(self.wf * self.ng), "l": um(self.l), "ng": str(self.ng)}


class Track:
    """Via1 points of one net on one Metal2 track of a row."""

    def __init__(self, net, y, xs):
        self.net, self.y, self.xs = net, y, sorted(xs)


class Row:
    GAP = 300          # between units: Activ, Metal1 pads and pSD with margin

    def __init__(self, tech, units, low=(), twins=None, gate_twins=None, double=(), top=()):
        if not units:
            raise LayoutError("empty row")
        kinds = {u.kind for u in units}
        if len(kinds) != 1:
            raise LayoutError("a row holds one device kind, got %s" % sorted(kinds))
        self.tech, self.units, self.kind = tech, units, units[0].kind
        # Twin nets of a mirrored row share one track height, one at each end of the row
        self.twin = dict(twins or {})
        self.gate_twin = self.twin if gate_twins is None else dict(gate_twins)
        self.wmax = max(u.h for u in units)
        self.sd_nets, self.gate_nets, count = [], [], {}
        for u in units:
            for j in range(u.ng + 1):
                net = self.twin.get(u.strip_net(j), u.strip_net(j))
                if net not in self.sd_nets:
                    self.sd_nets.append(net)
                count[net] = count.get(net, 0) + 1
            g = self.gate_twin.get(u.g, u.g)
            if g not in self.gate_nets:
                self.gate_nets.append(g)
        # The nets with the most strips get tracks over the diffusion, where they cost no height;
        # nets named low take the lowest tracks, so that their columns end below the others' start.
        self.sd_nets.sort(key=lambda n: (n in low, -count[n]))
        # Nets named double get a second track, which doubles their Via1 and Via2 cuts.
        self.sd_nets += [n for n in self.sd_nets if n in double]
        p = tech.m2_pitch
        fit = (self.wmax - 290) // p + 1 if self.wmax >= 290 else 0
        self.n_inside = min(fit, len(self.sd_nets))
        # A net named top takes the highest track over the diffusion, between the others and the gates.
        for net in top:
            if net in self.sd_nets and self.n_inside:
                self.sd_nets.remove(net)
                self.sd_nets.insert(self.n_inside - 1, net)
        self.inside0 = (self.wmax // 2 - (self.n_inside - 1) * p // 2) // 5 * 5
        self.sd0 = -(tech.mos[self.kind]["poly_endcap"] + 170)       # first S/D track centre below
        self.bar_bot = self.wmax + tech.rule["M1.b"]                   # gate contact bar, Metal1
        self.bar_mid = self.bar_bot + 150
        below = len(self.sd_nets) - self.n_inside
        # Row edges on the 10 nm placement step; with no track below, the pmos NWell (0.31 um) bounds it.
        self.bottom = (self.sd0 - (below - 1) * p - 145) // 10 * 10 if below else -320
        self.top = -(-max(self.bar_bot + 300, self.bar_mid + (len(self.gate_nets) - 1) * p + 145) // 10) * 10

    def sd_tracks(self, y0, net):
        net = self.twin.get(net, net)
        ys = []
        for k, other in enumerate(self.sd_nets):
            if other != net:
                continue
            if k < self.n_inside:
                ys.append(y0 + self.inside0 + k * self.tech.m2_pitch)
            else:
                ys.append(self.tech.track_y(y0 + self.sd0, -(k - self.n_inside)))
        return ys

    @property
    def width(self):
        return sum(u.width for u in self.units) + self.GAP * (len(self.units) - 1)

    @property
    def height(self):
        return self.top - self.bottom

    def draw(self, dw, x0, y0):
        """Draws the row with its actives' bottom at y0 and left edge at x0; returns its tracks."""
        t = self.tech
        grid = t.placement
        p = t.m2_pitch
        points = {}
        x = x0
        for u in self.units:
            mn = grid.mn([t.snap(x), y0])
            ux, uy = (scalar(v) for v in grid[mn[0], mn[1]])
            dw.device(u.kind, u.params(), ux, uy, u.name)
            for j in range(u.ng + 1):
                net = u.strip_net(j)
                sx = ux + u.strip_x(j)
                hw = u.strip_w // 2
                for ty in self.sd_tracks(y0, net):
                    if ty < uy:
                        dw.box("Metal1.drawing", sx - hw, ty - 145, sx + hw, uy + 40)
                    else:
                        top = max(uy + u.h, ty + 145)
                        if top > uy + u.h - 40:
                            dw.box("Metal1.drawing", sx - hw, uy + u.h - 40, sx + hw, top)
                        # M1.d: a short strip grows down past its diffusion to 0.09 um2 with margin.
                        need = -(-(M1_MIN_AREA - (210 - 2 * hw) * 290) // (20 * hw)) * 10
                        if top - uy < need:
                            dw.box("Metal1.drawing", sx - hw, top - need, sx + hw, uy + 40)
                    dw.box("Metal1.drawing", sx - 105, ty - 145, sx + 105, ty + 145)
                    dw.box("Via1.drawing", sx - VIA_HALF, ty - VIA_HALF, sx + VIA_HALF, ty + VIA_HALF)
                    points.setdefault((net, ty), []).append(sx)
            gxs = [ux + u.gate_x(i) for i in range(u.ng)]
            half = max(160, u.l // 2)
            for gx in gxs:
                dw.box("GatPoly.drawing", gx - u.l // 2, uy + u.chan + u.wf, gx + u.l - u.l // 2, uy + self.bar_mid)
                dw.box("Cont.drawing", gx - 80, uy + self.bar_mid - 80, gx + 80, uy + self.bar_mid + 80)
            dw.box("GatPoly.drawing", gxs[0] - half, uy + self.bar_mid - 160, gxs[-1] + half, uy + self.bar_mid + 160)
            dw.box("Metal1.drawing", gxs[0] - 160, uy + self.bar_bot, gxs[-1] + 160, uy + self.bar_bot + 300)
            cx = (gxs[0] + gxs[-1]) // 2 // 5 * 5
            ty = t.track_y(y0 + self.bar_mid, self.gate_nets.index(self.gate_twin.get(u.g, u.g)))
            if ty > uy + self.bar_mid:
                dw.box("Metal1.drawing", cx - 105, uy + self.bar_bot, cx + 105, ty + 145)
            dw.box("Via1.drawing", cx - VIA_HALF, ty - VIA_HALF, cx + VIA_HALF, ty + VIA_HALF)
            points.setdefault((u.g, ty), []).append(cx)
            x += u.width + self.GAP
        return [Track(net, y, xs) for (net, y), xs in points.items()]
