"""Matched pairs and device rows"""
from .mos import LayoutError, MosUnit, Row


class Device:
    """One schematic device: total width w (nm), length l (nm), ng fingers, nets d g s."""

    def __init__(self, name, kind, w, l, ng, d, g, s):
        if ng < 1 or w % ng:
            raise LayoutError("%s: w %.3f um does not split into %d equal fingers" % (name, w / 1000, ng))
        self.name, self.kind, self.w, self.l, self.ng = name, kind, w, l, ng
        self.d, self.g, self.s = d, g, s
        self.wf = w // ng

    def units(self, tech, k, flip=False):
        """The device cut into k parallel units of ng/k fingers each."""
        return [MosUnit(tech, self.kind, self.wf, self.l, self.ng // k, self.d, self.g, self.s,
                        "%s.%d" % (self.name, i), flip) for i in range(k)]


def _divisors(n):
    return [k for k in range(1, n + 1) if n % k == 0]


def pair_rows(tech, a, b, width, dummies=(), what="pair", low=(), mirror=None):
    """Rows of units for matched devices a and b within `width` nm.

    Preference: one row A B B A, then A B / B A, then finer common-centroid cuts; a single
    row A B only when nothing symmetric fits. Each row ends in dummies when given.
    mirror: (twins, gate_twins) draws one row A B, with B the mirror image of A and the twin
    nets of the two halves on shared tracks.
    """
    if (a.kind, a.w, a.l, a.ng) != (b.kind, b.w, b.l, b.ng):
        raise LayoutError("%s: %s and %s must have equal sizes" % (what, a.name, b.name))
    options = []
    for k in _divisors(a.ng):
        for per_row in (4, 2):
            if (2 * k) % per_row == 0 and not (k == 1 and per_row == 4):
                options.append((0 if k > 1 else 1, 2 * k // per_row, k, per_row))
    options.sort()
    if mirror is not None:
        options = [(1, 1, 1, 2)]
    twins, gate_twins = mirror or (None, None)
    best = None
    for _, rows_n, k, per_row in options:
        ua, ub = a.units(tech, k), b.units(tech, k, flip=True)
        rows = []
        for r in range(rows_n):
            if per_row == 4:
                seq = [ua.pop(), ub.pop(), ub.pop(), ua.pop()] if r % 2 == 0 else \
                      [ub.pop(), ua.pop(), ua.pop(), ub.pop()]
                seq[2].flip, seq[3].flip = True, True
                seq[0].flip, seq[1].flip = False, False
            else:
                seq = [ua.pop(), ub.pop()] if r % 2 == 0 else [ub.pop(), ua.pop()]
                seq[0].flip, seq[1].flip = False, True
            if dummies:
                d0, d1 = dummies[0], dummies[-1]
                seq = [MosUnit(tech, d0.kind, d0.wf, d0.l, d0.ng, d0.d, d0.g, d0.s, "%s.%d" % (d0.name, r))] + seq + \
                      [MosUnit(tech, d1.kind, d1.wf, d1.l, d1.ng, d1.d, d1.g, d1.s, "%s.%d" % (d1.name, r), True)]
            rows.append(Row(tech, seq, low, twins, gate_twins))
        w = max(r.width for r in rows)
        if w <= width:
            return rows
        best = w if best is None else min(best, w)
    raise LayoutError("%s %s/%s does not fit: narrowest arrangement is %.3f um wide, %.3f um over the %.3f um"
                      " inside its ring" % (what, a.name, b.name, best / 1000, (best - width) / 1000, width / 1000))


def fitted_units(tech, devices, width, what):
    """Each device cut into the fewest parallel units of fewer fingers that fit `width`."""
    units = []
    for dev in devices:
        for k in _divisors(dev.ng):
            us = dev.units(tech, k)
            if us[0].width <= width:
                units.extend(us)
                break
        else:
            one = dev.units(tech, dev.ng)[0].width
            raise LayoutError("%s: %s does not fit: one finger is %.3f um wide, %.3f um over the %.3f um row"
                              % (what, dev.name, one / 1000, (one - width) / 1000, width / 1000))
    return units


def device_rows(tech, groups, width, what="devices", low=(), double=(), top=()):
    """Rows for single devices, filled in order; a group starts a new row when it does not fit whole.

    A device wider than `width` alone is cut into parallel units of fewer fingers.
    """
    rows, current = [], []

    def cur_width(units):
        return sum(u.width for u in units) + Row.GAP * (len(units) - 1)

    for group in groups:
        units = fitted_units(tech, group, width, what)
        if current and cur_width(current + units) > width:
            rows.append(Row(tech, current, low, double=double, top=top))
            current = []
        for u in units:
            if current and cur_width(current + [u]) > width:
                rows.append(Row(tech, current, low, double=double, top=top))
                current = []
            current.append(u)
    if current:
        rows.append(Row(tech, current, low, double=double, top=top))
    return rows
