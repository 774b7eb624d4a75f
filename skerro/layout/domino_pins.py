"""Metal2 access bars for the domino cells' signal pins (issue 13, item 2).

A block router reaches a pin with a via centred on one of its vertical Metal2
tracks: 0.48 um pitch on the kit tech LEF's grid, 0.42 on the ORFS platform's
(its make_tracks.tcl), so a cell on a 0.48 um site meets seven track offsets.
The domino's input gates sit at the contacted pitch, 0.51 um, and each takes
its Metal1 pad on the one pad level between the rows, about 0.30 um wide:
one 0.48-grid track, and at most offsets of the 0.42 grid none (55 to 112
misses a cell in `skerro.lef.track_access_problems`; DRT-0085 beside the
dominoes in a block).

Two ways were weighed.  (a) Metal1 only, the static cells' way: a bar of
`template.pin_access_bar()` (0.77 um) per pin, even inputs on the pad level,
odd ones on a second band (b1) with the odd gates' poly run up to it.  b1 is
where every style joins the inverter column to the keeper's D strip and the
clock pad sits, and df and lck run more lines over the array there, so each
style would need its own rerouting, and the X pin (a 0.16 um line on b2 and
a strap) has no Metal1 room for a bar at all.  (b), taken here: every pin
keeps its Metal1 and the cell's devices and Metal1 stay as they are; a Via1
on the pin's Metal1 lifts it to a Metal2 leg and a horizontal Metal2 bar as
long as a site plus a Via2 with its Metal2 end caps (PIN_ACCESS_SPAN + Vn.a
+ 2 M2.c1 = 0.77 um), so a Via2 or a Metal2 wire on any vertical track at
any offset lands inside the pin's own Metal2 (LEF PORT on Metal1 and
Metal2).  The cells keep their width.  The cost: the bars occupy Metal2 over
the cell, which the router then crosses on Metal4 (or on Metal2 between the
bars); the pins gain a little Metal2 capacitance.

Placement (`metal2_pins`): the pins' via positions, left to right; each pin
takes a bar on one of a few rows above or below the pad level (neighbours
alternate, so the bars of one row are two gate pitches apart and 0.77 long
fit), leftmost first; a depth-first search backtracks over the rows, the via
position and the Metal2 pad orientation when a later pin finds no room.
Every spacing is checked on the drawn Metal2 with the kit's rules (Mn.b),
so what is drawn is what the search accepted.
"""
from __future__ import annotations

import klayout.db as db

from .. import template as T
from ..errors import SkerroError
from ..tech import rule
from .cell import CellLayout

NM = 1000


def nm(v: float) -> int:
    return int(round(v * NM))


def bar_length() -> float:
    """A Metal2 bar that holds a Via2 centre anywhere along one site, with the
    via's Metal2 end caps (M2.c1 is the kit deck's literal 0.05, = M1.c1)."""
    return T.PIN_ACCESS_SPAN + rule("Vn_a") + 2 * rule("M1_c1")


def bar_rows() -> list[tuple[str, float]]:
    """Bar rows (name, bottom y in um), nearest to the pad level first.

    The pad level holds the pads' vias (Metal2 pads at most PAD_LEVEL's
    centre +- (V1.a/2 + M2.c1)); the first rows keep Mn.b from them, the
    next ones Mn.b from the first; all stay Mn.b + a rail via's room from the
    rails (the PDN drops via stacks on them)."""
    w, s = rule("Mn_a"), rule("Mn_b")
    yc = (T.PAD_LEVEL[0] + T.PAD_LEVEL[1]) / 2
    reach = rule("V1_a") / 2 + rule("M1_c1")
    up1 = _snap_up(yc + reach + s)
    dn1 = _snap(yc - reach - s - w)
    rows = [("U1", up1), ("D1", dn1), ("U2", _snap_up(up1 + w + s)), ("D2", _snap(dn1 - w - s)),
            ("U3", _snap_up(up1 + 2 * (w + s)))]
    lo, hi = T.PIN_Y_MIN, T.PIN_Y_MAX
    return [(n, y) for n, y in rows if y >= lo - 1e-9 and y + w <= hi + 1e-9]


def _snap(v: float) -> float:
    return round(round(v / 0.005) * 0.005, 3)


def _snap_up(v: float) -> float:
    import math
    return round(math.ceil(round(v / 0.005, 6)) * 0.005, 3)


def via_spots(rects) -> list[tuple[int, int, int, int]]:
    """Via1 centre ranges (x0, x1, y, m1_along_x) in nm inside a pin's Metal1
    rectangles: the via with its Metal1 enclosure (V1.c, and V1.c1 on two
    opposite sides) inside one rectangle."""
    v, c, c1 = rule("V1_a") / 2, rule("V1_c"), rule("V1_c1")
    out = []
    for x0, y0, x1, y1 in rects:
        for hx, hy in ((v + c1, v + c), (v + c, v + c1)):
            if x1 - x0 >= 2 * hx - 1e-9 and y1 - y0 >= 2 * hy - 1e-9:
                yc = _snap((y0 + y1) / 2)
                out.append((nm(x0 + hx), nm(x1 - hx), nm(yc)))
                break
    return out


class _Placer:
    """The depth-first search of metal2_pins, in nm."""

    def __init__(self, cl: CellLayout, width: float):
        self.cl = cl
        self.W = nm(width)
        self.w2 = nm(rule("Mn_a")) // 2
        self.space = nm(rule("Mn_b"))
        self.v = nm(rule("V1_a")) // 2
        self.m2c, self.m2e = nm(rule("Mn_c")), nm(rule("M1_c1"))
        self.L = nm(bar_length())
        self.edge = nm(_snap_up(rule("Mn_b") / 2))
        self.rows = [(n, nm(y)) for n, y in bar_rows()]
        self.nodes = 0

    def shapes(self, vx, vy, orient, row_y):
        """The Metal2 of a via at (vx, vy), orientation 'h' or 'v' (the side its
        M2.c1 end caps are on), and its leg to a bar at row_y (None: the bar
        is at the via's own level, no leg); the bar itself not included."""
        v, w2 = self.v, self.w2
        if orient == "h":       # Metal2 end caps along x
            pad = db.Box(vx - v - self.m2e, vy - v - self.m2c, vx + v + self.m2e, vy + v + self.m2c)
        else:                   # end caps along y
            pad = db.Box(vx - v - self.m2c, vy - v - self.m2e, vx + v + self.m2c, vy + v + self.m2e)
        r = db.Region(pad)
        if row_y is None:
            return r
        y_lo, y_hi = min(vy, row_y), max(vy, row_y + 2 * w2)
        r.insert(db.Box(vx - w2, y_lo, vx + w2, y_hi))
        return r.merged()

    def bar_starts(self, x_lo, x_hi):
        """Bar left ends (leftmost first) that cover [x_lo, x_hi] inside the cell."""
        a0 = max(self.edge, x_hi - self.L)
        a1 = min(self.W - self.edge - self.L, x_lo)
        step = 5
        a = -(-a0 // step) * step
        while a <= a1:
            yield a
            a += step

    def ok(self, r: db.Region, placed: db.Region) -> bool:
        if placed.is_empty():
            return True
        if not (r & placed).is_empty():
            return False
        return r.separation_check(placed, self.space).is_empty()

    def clean_join(self, pad: db.Box, by: int) -> bool:
        """The via's Metal2 pad and a bar at by meet without a jog shorter than
        an end cap (M2.c1): the bar holds the pad, the pad the bar, or a leg
        at least that long joins them."""
        b0, b1, p0, p1 = by, by + 2 * self.w2, pad.bottom, pad.top
        if (b0 <= p0 and p1 <= b1) or (p0 <= b0 and b1 <= p1):
            return True
        return b0 - p1 >= self.m2e or p0 - b1 >= self.m2e

    def inside(self, r: db.Region) -> bool:
        b = r.bbox()
        return b.left >= self.edge and b.right <= self.W - self.edge

    def candidates(self, pin, prefer_up: bool, placed: db.Region):
        """Metal2 placements (region, via centre, row) for one pin that fit
        beside what is placed, in order of preference: rows nearest the pad
        level first (the side opposite the previous pin's first), and per
        row, Metal2 pad orientation and via position the leftmost bar that
        fits (a chain of bars packs best leftmost first)."""
        rows = sorted(self.rows, key=lambda nr: (int(nr[0][1]), nr[0][0] != ("U" if prefer_up else "D")))
        seen = []
        for row_name, ry in rows + [("via", None)]:
            for orient in ("h", "v"):
                for (x0, x1, vy) in pin["spots"]:
                    mid = (x0 + x1) // 10 * 5
                    for vx in dict.fromkeys([mid, x0, x1]):
                        base = self.shapes(vx, vy, orient, ry)
                        by = ry if ry is not None else vy - self.w2
                        pad = self.shapes(vx, vy, orient, None).bbox()
                        if not self.clean_join(pad, by):
                            continue
                        if not self.inside(base) or not self.ok(base, placed):
                            continue
                        bb = base.bbox()
                        leg_lo, leg_hi = (vx - self.w2, vx + self.w2) if ry is not None else (bb.left, bb.right)
                        # x of the edges a bar end should meet or clear by an end cap
                        edges = [leg_lo, leg_hi] if ry is not None else []
                        if by <= pad.top and pad.bottom <= by + 2 * self.w2:
                            edges += [pad.left, pad.right]
                        for a in self.bar_starts(leg_lo, leg_hi):
                            if any(0 < abs(e - p) < self.m2e for e in (a, a + self.L) for p in edges):
                                continue    # a bar end that misses an edge by a sliver
                            r = (base + db.Region(db.Box(a, by, a + self.L, by + 2 * self.w2))).merged()
                            if self.ok(r, placed):
                                if not any((r ^ q).is_empty() for q in seen):
                                    seen.append(r)
                                    yield r, (vx, vy), row_name
                                break

    def solve(self, pins: list[dict]):
        pins = sorted(pins, key=lambda p: min(s[0] for s in p["spots"]))
        chosen: list = [None] * len(pins)
        sides: list = [None] * len(pins)

        def dfs(i, placed):
            if i == len(pins):
                return True
            # alternate with the previous pin (up after down and down after up)
            prev = next((sides[j] for j in range(i - 1, -1, -1) if sides[j] in "UD"), "D")
            for r, via, row in self.candidates(pins[i], prev == "D", placed):
                self.nodes += 1
                if self.nodes > 20000:
                    raise SkerroError(f"{self.cl.spec.name}: Metal2 pin bars: search too long")
                chosen[i], sides[i] = (r, via), row[0] if row != "via" else "-"
                if dfs(i + 1, placed + r):
                    return True
            chosen[i] = sides[i] = None
            return False

        if not dfs(0, db.Region()):
            raise SkerroError(f"{self.cl.spec.name}: no room for the Metal2 bars of pins "
                              f"{', '.join(p['name'] for p in pins)}")
        return [(p["name"], chosen[k][0], chosen[k][1]) for k, p in enumerate(pins)]


def metal2_pins(cl: CellLayout, width: float | None = None):
    """Give every signal pin of a domino cell a Via1 and a Metal2 bar (see the
    module text).  Pins are the names cl.pins holds (rails excluded); a pin's
    vias may go in any of its cl.pin rectangles that holds one."""
    W = width if width is not None else cl.width
    pins = []
    for name, rects in cl.pins.items():
        if name in ("VDD", "VSS"):
            continue
        spots = via_spots(rects)
        if not spots:
            raise SkerroError(f"{cl.spec.name}: pin {name} has no Metal1 rectangle that holds a Via1")
        pins.append({"name": name, "spots": spots})
    placer = _Placer(cl, W)
    v = placer.v
    for name, r, (vx, vy) in placer.solve(pins):
        cl.top.shapes(cl._layer["Via1"]).insert(db.Box(vx - v, vy - v, vx + v, vy + v))
        cl.top.shapes(cl._layer["Metal2"]).insert(r)
