"""The router of a static cell (skerro.layout.static): a grid of routing
resources, the kit's spacing rules as conflicts between them, and nets routed
over them by Dijkstra with negotiated congestion.

Metal1 runs on horizontal levels (one in the NMOS row, two in the channel on
the poly-contact levels, three over the PMOS row), Metal2 on the six Metal1
tracks nearest them, vertical Metal1 and Metal2 on the column, shifted-contact
and Metal2-track x positions, joined by Via1.  A strip column's own N-P link
on vertical Metal1 leaves every Metal2 track free to cross it, so the costs
make Metal1 the short vertical layer and Metal2 the long horizontal one (the
capacity of a cut does not grow with width: a good column order matters more
than room, see skr_cntbit_x1).  Every piece of metal the router may use is a
*resource* with its shapes; two resources conflict when their shapes break a
kit spacing rule (Metal1 M1.b, next to the rails M1.e, Metal2 Mn.b, Via1 V1.b,
Cont Cnt.b, GatPoly Gat.b, poly contact to Activ Cnt.e, poly to Activ Gat.d).
Nets are routed as trees by Dijkstra with negotiated congestion (PathFinder):
overlapping use is allowed but costs more every round until no two nets
conflict.  Contacts are resources too: a strip gets its contact at the level
the router reaches it from; a gate gets a poly contact on the lower channel
level (NMOS half) or the upper one (PMOS half), centred or shifted beside the
gate line so that gates of a series stack can both be contacted.

Each signal pin's net must reach a Metal1 node on a Metal1 track (y = k*0.42)
and a Metal2 track (x = k*0.48), and holds there a Metal1 bar along its level
that offers a via anywhere within one site, with the Metal2 over it kept free
(`template.pin_access_bar`, `template.pin_metal2_clear`): the block router
reaches the pin on any vertical track grid of pitch 0.48 or finer, at any
offset (the platform's 0.42 grid as well as the tech LEF's 0.48).

Separate from the placer because it is its own idea with its own numbers
(levels, costs, the spacing table) and works on a graph, not on columns.
`StaticRouter` is a mixin of `StaticCell`, which provides the placed columns
(`cols`, `width`), the device look-ups (`dev`, `gate_l`, `diff_h`,
`gate_parts`), `err`, the `fixed` shapes and the empty `res`, `adj`, `terms`
and `pin_nets`; the router leaves its result in `paths`.
"""
from __future__ import annotations

import heapq
import math
from collections import defaultdict
from dataclasses import dataclass, field

from .. import template as T
from ..errors import SkerroError
from ..tech import rule
from .static_columns import LOW_CONT, N_Y0, P_Y0, SUPPLIES, UP_CONT, Gate, R, nm

LOW_Y = LOW_CONT + R("Cnt_a") // 2          # routing level through the lower poly contacts
UP_Y = UP_CONT + R("Cnt_a") // 2
# Routing levels (nm, Metal1 centre lines), bottom to top: one on the Metal1
# track in the NMOS row, the two poly-contact levels, the three Metal1 tracks
# over the PMOS row.
LEVELS = (nm(T.track_y(2)), LOW_Y, UP_Y, nm(T.track_y(5)), nm(T.track_y(6)), nm(T.track_y(7)))
ROW_LEVELS = {"n": (LEVELS[0], LOW_Y), "p": (UP_Y,) + LEVELS[3:]}



# Metal1 along the poly-contact levels is the only way into a gate: long runs
# there cost more, so long nets take the row levels or Metal2.
CHANNEL_COST = 3.0
# The capacity of a cut through a strip column: its own N-P link on vertical
# Metal1 leaves all six Metal2 tracks to the nets crossing it, so Metal1 is for
# short vertical links and Metal2 for horizontal runs (costs per um; a via per via).
M1_H_COST = 2.0
M1_V_COST = 0.8
M2_H_COST = 1.0
VIA_COST = 0.8
# Negotiated congestion: the price of sharing grows by this factor each round.
PRES_GROWTH = 1.3


@dataclass
class Res:
    """A routing resource: wire, via, contact access or pin access."""
    kind: str                     # 'm1', 'm2', 'via', 'acc', 'pin'
    a: tuple                      # graph node
    b: tuple                      # graph node
    boxes: list                   # (layer, x0, y0, x1, y1) nm
    cost: float
    net: str | None = None        # fixed owner (accesses), else None
    only: str | None | bool = None   # None: anyone; str: only that net; False: nobody
    info: dict = field(default_factory=dict)


SPACING = None   # filled on first use: {(layer, layer): (space_nm, applies_to_same_net)}


def _spacing():
    global SPACING
    if SPACING is None:
        s = {
            ("Metal1", "Metal1"): (R("M1_b"), False),
            ("Metal1", "Metal1W"): (R("M1_e"), False),
            ("Metal2", "Metal2"): (R("Mn_b"), False),
            ("Metal2", "M2K"): (R("Mn_b"), False),
            ("Via1", "Via1"): (R("V1_b"), True),
            ("Cont", "Cont"): (R("Cnt_b"), True),
            ("Cont", "ContP"): (R("Cnt_b"), True),
            ("ContP", "ContP"): (R("Cnt_b"), True),
            ("GatPoly", "GatPoly"): (R("Gat_b"), False),
            ("GatPoly", "Activ"): (R("Gat_d"), True),
            ("ContP", "Activ"): (R("Cnt_e"), True),
            ("Cont", "GatPoly"): (R("Cnt_f"), True),
        }
        SPACING = {}
        for (a, b), v in s.items():
            SPACING[(a, b)] = v
            SPACING[(b, a)] = v
    return SPACING


def _dist2(a, b) -> int:
    dx = max(0, b[1] - a[3], a[1] - b[3])
    dy = max(0, b[2] - a[4], a[2] - b[4])
    return dx * dx + dy * dy


def _touch(a, b) -> bool:
    return not (b[1] > a[3] or a[1] > b[3] or b[2] > a[4] or a[2] > b[4])


def _box_conflict(a, b, same_net: bool) -> bool:
    rule_ = _spacing().get((a[0], b[0]))
    if rule_ is None:
        return False
    sp, hard = rule_
    if same_net and not hard:
        return False
    if same_net and a == b:
        return False
    if same_net and a[0] == b[0] and _touch(a, b) and a[0] not in ("Cont", "ContP", "Via1"):
        return False
    return _dist2(a, b) < sp * sp


class Bins:
    """A coarse spatial index of boxes."""
    SIZE = 1000

    def __init__(self):
        self.bins = defaultdict(list)

    def _keys(self, box, margin):
        s = self.SIZE
        for i in range((box[1] - margin) // s, (box[3] + margin) // s + 1):
            for j in range((box[2] - margin) // s, (box[4] + margin) // s + 1):
                yield i, j

    def add(self, box, item):
        for k in self._keys(box, 0):
            self.bins[k].append((box, item))

    def near(self, box, margin=250):
        seen = set()
        for k in self._keys(box, margin):
            for b, item in self.bins.get(k, ()):
                key = (id(b), item)
                if key in seen:
                    continue
                seen.add(key)
                yield b, item


class RouteFailed(SkerroError):
    def __init__(self, msg, x):
        super().__init__(msg)
        self.x = x          # nm: where the conflicts are


class StaticRouter:
    """Grid, terminals, conflicts and negotiated-congestion routing of a
    `StaticCell` (a mixin: the module docstring says what the cell provides)."""

    # -------------------------------------------------------------- grid
    def build_grid(self):
        W = self.width
        pitch = nm(T.M2_PITCH)
        xs = {c.x for c in self.cols}
        xs |= {k * pitch for k in range(1, W // pitch)}
        # shifted poly-contact positions beside each gate line (series stacks)
        for c in self.cols:
            if isinstance(c, Gate):
                sh = self.contact_shift(c)
                if sh:
                    xs |= {c.x - sh, c.x + sh}
        # midpoints between columns far enough apart to hold a Metal2 line of their own
        for a, b in zip(self.cols, self.cols[1:]):
            if b.x - a.x >= 2 * R("Mn_a") + R("Mn_b"):
                xs.add((a.x + b.x) // 2 // 5 * 5)
        m1_lo, m1_hi = R("M1_b") // 2 + R("M1_a") // 2, W - R("M1_b") // 2 - R("M1_a") // 2
        xs = sorted(x for x in xs if m1_lo <= x <= m1_hi)
        # merge x positions closer than 20 nm (keep the column's)
        col_x = {c.x for c in self.cols}
        col_x |= {c.x + k * self.contact_shift(c) for c in self.cols if isinstance(c, Gate) for k in (-1, 1)}
        merged = []
        for x in xs:
            if merged and x - merged[-1] < 20:
                if x in col_x:
                    merged[-1] = x
                continue
            merged.append(x)
        self.xs = merged
        self.ys = list(LEVELS)
        w1, w2 = R("M1_a") // 2, R("Mn_a") // 2
        v = R("V1_a") // 2
        e1, c1 = R("V1_c1"), R("V1_c")
        # Metal2 endcap enclosure of Via1 (M2.c1) is a literal 0.05 in the kit's
        # maximal deck and not in its rule table; it equals Metal1's (M1.c1)
        m2e, m2c = R("M1_c1"), R("Mn_c")
        m2_lo, m2_hi = R("Mn_b") // 2 + w2, W - R("Mn_b") // 2 - w2
        nx, ny = len(self.xs), len(self.ys)
        # Metal2 runs on the Metal1 *tracks* (y = k*0.42) nearest each level: all six
        # can then carry Metal2 at once (the levels themselves are closer than the
        # Metal2 pitch); a via sits on the track and its Metal1 pad reaches the level
        track = nm(T.TRACK_PITCH)
        self.ys2 = [round(y / track) * track for y in self.ys]
        pad_w = 2 * (v + e1)
        tall_pad = -(-int(rule("M1_d") * 1e6 / pad_w) // 10) * 5 + 5    # half height, nm
        sp1 = R("M1_b")
        tall_levels = set()
        for iy in range(len(self.ys)):
            yc = self.ys2[iy]
            lo_ok = iy == 0 or yc - tall_pad - (self.ys[iy - 1] + w1) >= sp1
            hi_ok = iy == len(self.ys) - 1 or (self.ys[iy + 1] - w1) - (yc + tall_pad) >= sp1
            if lo_ok and hi_ok:
                tall_levels.add(iy)
        for ix, x in enumerate(self.xs):
            for iy, y in enumerate(self.ys):
                y2 = self.ys2[iy]
                if ix + 1 < nx:
                    x1 = self.xs[ix + 1]
                    self.add_res(Res("m1", ("M1", ix, iy), ("M1", ix + 1, iy),
                                     [("Metal1", x - w1, y - w1, x1 + w1, y + w1)],
                                     (CHANNEL_COST if y in (LOW_Y, UP_Y) else M1_H_COST) * (x1 - x) / 1000))
                    if m2_lo <= x and x1 <= m2_hi:
                        self.add_res(Res("m2", ("M2", ix, iy), ("M2", ix + 1, iy),
                                         [("Metal2", x - w2, y2 - w2, x1 + w2, y2 + w2)], M2_H_COST * (x1 - x) / 1000 + 0.1))
                if iy + 1 < ny:
                    y1 = self.ys[iy + 1]
                    self.add_res(Res("m1", ("M1", ix, iy), ("M1", ix, iy + 1),
                                     [("Metal1", x - w1, y - w1, x + w1, y1 + w1)], M1_V_COST * (y1 - y) / 1000))
                    if m2_lo <= x <= m2_hi:
                        y21 = self.ys2[iy + 1]
                        self.add_res(Res("m2", ("M2", ix, iy), ("M2", ix, iy + 1),
                                         [("Metal2", x - w2, y2 - w2, x + w2, y21 + w2)], 2 * (y21 - y2) / 1000 + 0.2))
                if m2_lo <= x <= m2_hi:
                    # the via sits on the Metal2 track; both pads have their endcaps
                    # along x, so the Metal2 pad is no taller than a Metal2 line
                    # where the levels beside leave room, the Metal1 pad alone has the
                    # minimum area (M1.d), so a via never leaves a Metal1 island too small
                    ph = tall_pad if iy in tall_levels else v + c1
                    self.add_res(Res("via", ("M1", ix, iy), ("M2", ix, iy), [
                        ("Via1", x - v, y2 - v, x + v, y2 + v),
                        ("Metal1", x - v - e1, min(y2 - ph, y - w1), x + v + e1, max(y2 + ph, y + w1)),
                        ("Metal2", x - v - m2e, y2 - v - m2c, x + v + m2e, y2 + v + m2c)], VIA_COST))
        self.ix_of = {x: i for i, x in enumerate(self.xs)}

    def contact_shift(self, c) -> int:
        """How far a poly contact may sit beside the gate line with its pad flush
        with the line's far edge (0 when the line is wider than the pad)."""
        return max(0, R("Cnt_a") // 2 + R("Cnt_d") - self.gate_l(c) // 2)

    def add_res(self, r: Res) -> int:
        k = len(self.res)
        self.res.append(r)
        self.adj[r.a].append((k, r.b))
        self.adj[r.b].append((k, r.a))
        return k

    def nearest_ix(self, x):
        return min(range(len(self.xs)), key=lambda i: abs(self.xs[i] - x))

    # -------------------------------------------------------------- terminals
    def build_terminals(self):
        cw, pe, e1 = R("Cnt_a"), R("Cnt_d"), R("M1_c1")
        w1 = R("M1_a") // 2
        tid = 0
        for ci, c in enumerate(self.cols):
            if isinstance(c, Gate):
                for part in self.gate_parts(c):
                    net = part["net"]
                    node = ("T", tid)
                    tid += 1
                    self.terms[net].append(node)
                    rows = part["rows"]
                    dn, dp = self.dev(c.n), self.dev(c.p)
                    levels = []
                    if "n" in rows:
                        levels.append(LOW_CONT)
                    if "p" in rows:
                        levels.append(UP_CONT)
                    if rows == ("n",) and dp is None:
                        levels.append(UP_CONT)
                    if rows == ("p",) and dn is None:
                        levels.append(LOW_CONT)
                    shift = self.contact_shift(c)
                    offsets = [0] + ([-shift, shift] if shift else [])
                    for cb in levels:
                        iy = self.ys.index(cb + cw // 2)
                        y = self.ys[iy]
                        for off in offsets:
                            cx = c.x + off
                            boxes = [("ContP", cx - cw // 2, cb, cx + cw // 2, cb + cw),
                                     ("GatPoly", cx - cw // 2 - pe, cb - pe, cx + cw // 2 + pe, cb + cw + pe)]
                            # poly from the gate line to the pad
                            Lline = nm(self.dev(getattr(c, rows[0])).l)
                            if "n" in rows and cb > N_Y0:
                                top = N_Y0 + nm(dn.w) + R("Gat_c")
                                if top < cb - pe:
                                    boxes.append(("GatPoly", c.x - Lline // 2, top - 10, c.x + Lline - Lline // 2, cb))
                            if "p" in rows and cb + cw < P_Y0:
                                bot = P_Y0 - R("Gat_c")
                                if bot > cb + cw + pe:
                                    boxes.append(("GatPoly", c.x - Lline // 2, cb + cw, c.x + Lline - Lline // 2, bot + 10))
                            boxes.append(("Metal1", cx - cw // 2 - e1, y - w1, cx + cw // 2 + e1, y + w1))
                            ix = self.ix_of[self.xs[self.nearest_ix(cx)]]
                            if abs(self.xs[ix] - cx) > 20:
                                self.err(f"no grid position at the poly contact x={cx}")
                            self.add_res(Res("acc", node, ("M1", ix, iy), boxes, 0.3 + abs(off) / 1000,
                                             net=net, info={"gate": ci, "off": off}))
            else:
                for row in "np":
                    net = getattr(c, row)
                    if net is None or net in SUPPLIES or not (c.nc if row == "n" else c.pc):
                        continue
                    node = ("T", tid)
                    tid += 1
                    self.terms[net].append(node)
                    y0 = N_Y0 if row == "n" else P_Y0
                    h = self.diff_h(ci, row)
                    lo, hi = y0 + R("Cnt_c"), y0 + h - R("Cnt_c") - cw
                    ix = self.ix_of[c.x]
                    for y in ROW_LEVELS[row]:
                        cb = min(max(y - cw // 2, lo), hi)
                        if cb == y - cw // 2:
                            # the contact sits on the level: a pad with its endcaps
                            # along the level leaves the levels above and below free
                            m1box = ("Metal1", c.x - cw // 2 - e1, cb, c.x + cw // 2 + e1, cb + cw)
                        else:
                            m0, m1_ = min(cb - e1, y - w1), max(cb + cw + e1, y + w1)
                            if m1_ - m0 > 900:
                                continue
                            m1box = ("Metal1", c.x - w1, m0, c.x + w1, m1_)
                        boxes = [("Cont", c.x - cw // 2, cb, c.x + cw // 2, cb + cw), m1box]
                        self.add_res(Res("acc", node, ("M1", ix, self.ys.index(y)), boxes, 0.3,
                                         net=net, info={"strip": ci, "row": row}))
        # pins
        pitch, track = nm(T.M2_PITCH), nm(T.TRACK_PITCH)
        # the template's pin-access rule: a Metal1 bar along the level that offers
        # a via anywhere within one site, and the Metal2 kept free over it
        w2, _ = (nm(v) for v in T.pin_metal2_clear())
        # Metal3 tracks each pin's kept Metal2 reaches (template.pin_metal2_clear):
        # one, or more where the cell file asks for them (notes['metal3_tracks'])
        tracks_of = (self.spec.notes or {}).get("metal3_tracks", {})
        bar, bar_h = (nm(v) for v in T.pin_access_bar())
        for p in self.spec.signal_pins:
            keep = nm(T.pin_metal2_clear(tracks_of.get(p.name, 1))[1])
            if p.name not in self.terms:
                self.err(f"pin {p.name} reaches no device")
            node = ("P", p.name)
            self.terms[p.name].append(node)     # a target only: never expanded
            self.pin_nets.append(p.name)
            for iy, y in enumerate(self.ys):
                ty = round(y / track) * track
                if abs(ty - y) > w1 - 20:
                    continue
                for ix, x in enumerate(self.xs):
                    if x % pitch or x - bar < R("M1_b") // 2 or x + bar > self.width - R("M1_b") // 2:
                        continue
                    boxes = [("Metal1", x - bar, y - bar_h, x + bar, y + bar_h),
                             ("M2K", x - w2, ty - keep, x + w2, ty + keep)]
                    self.add_res(Res("pin", node, ("M1", ix, iy), boxes, 0.1, net=p.name,
                                     info={"x": x, "y": ty}))

    # -------------------------------------------------------------- conflicts
    def build_conflicts(self):
        bins = Bins()
        for k, r in enumerate(self.res):
            for b in r.boxes:
                bins.add(b, k)
        self.conf_soft = [set() for _ in self.res]
        self.conf_hard = [set() for _ in self.res]
        for k, r in enumerate(self.res):
            for b in r.boxes:
                for b2, k2 in bins.near(b):
                    if k2 <= k:
                        continue
                    r2 = self.res[k2]
                    if r.net is not None and r2.net is not None and r.net != r2.net:
                        if _box_conflict(b, b2, False):
                            self.conf_soft[k].add(k2)
                            self.conf_soft[k2].add(k)
                        continue
                    if _box_conflict(b, b2, False):
                        self.conf_soft[k].add(k2)
                        self.conf_soft[k2].add(k)
                    if _box_conflict(b, b2, True):
                        self.conf_hard[k].add(k2)
                        self.conf_hard[k2].add(k)
        # fixed shapes
        fbins = Bins()
        for f, net in self.fixed:
            fbins.add(f, net)
        edge_m1 = (R("M1_b") + 1) // 2
        edge_m2 = (R("Mn_b") + 1) // 2
        for r in self.res:
            for b in r.boxes:
                if b[0] == "Metal1" and (b[1] < edge_m1 or b[3] > self.width - edge_m1):
                    r.only = False
                if b[0] == "Metal2" and (b[1] < edge_m2 or b[3] > self.width - edge_m2):
                    r.only = False
                for f, fnet in fbins.near(b):
                    if r.only is False:
                        break
                    if fnet is not None and r.net is not None:
                        if _box_conflict(b, f, r.net == fnet):
                            r.only = False
                        continue
                    if fnet is None:
                        if _box_conflict(b, f, False) or _box_conflict(b, f, True):
                            r.only = False
                        continue
                    # a routing resource near a fixed shape of net fnet
                    if _box_conflict(b, f, True):
                        r.only = False
                    elif _box_conflict(b, f, False):
                        if r.only is None:
                            r.only = fnet
                        elif r.only != fnet:
                            r.only = False
            if r.net is not None and r.only not in (None, r.net):
                r.only = False
        # rails
        rw = R("M1_e")
        for r in self.res:
            for b in r.boxes:
                if b[0] == "Metal1" and (b[2] < nm(T.VSS_RAIL[1]) + rw or b[4] > nm(T.VDD_RAIL[0]) - rw):
                    r.only = False

    # -------------------------------------------------------------- routing
    def usable(self, k, net):
        r = self.res[k]
        if r.only is False:
            return False
        if r.only is not None and r.only != net:
            return False
        if r.net is not None and r.net != net:
            return False
        return True

    def route(self, max_iter=200):
        nets = [n for n, t in self.terms.items() if len(t) > 1]
        for n, t in self.terms.items():
            if len(t) == 1 and n not in self.pin_nets:
                self.err(f"net {n} has a single terminal")
        nets.sort(key=lambda n: -len(self.terms[n]))
        self.hist = [0.0] * len(self.res)
        self.users = [defaultdict(int) for _ in self.res]   # resource -> {net: count} of blocking use
        self.paths: dict[str, set] = {n: set() for n in nets}
        pres = 0.5
        for it in range(max_iter):
            for net in nets:
                self._ripup(net)
                self.paths[net] = self._route_net(net, pres)
                self._commit(net)
            bad = self.conflicts()
            if not bad:
                self.iterations = it + 1
                return
            for k in bad:
                self.hist[k] += 0.4 * max(self.res[k].cost, 0.3)
            # next round: the nets in conflict first (most conflicts first), then the rest
            score = defaultdict(int)
            for k in bad:
                for n in self.owner_of(k):
                    score[n] += 1
            nets.sort(key=lambda n: (-score[n], -len(self.terms[n]), n))
            pres *= PRES_GROWTH
        xs = [(b[1] + b[3]) // 2 for k in bad for b in self.res[k].boxes[:1]]
        raise RouteFailed(f"{self.name}: routing did not converge ({len(bad)} conflicting resources, "
                          f"e.g. {self._describe(next(iter(bad)))}); widen the cell or reorder columns",
                          sorted(xs)[len(xs) // 2])

    def _describe(self, k):
        r = self.res[k]
        b = r.boxes[0]
        return f"{r.kind} {b[0]} at ({b[1] / 1000:.3f},{b[2] / 1000:.3f}) used by {sorted(self.owner_of(k))}"

    def owner_of(self, k):
        return {n for n, p in self.paths.items() if k in p}

    def _commit(self, net, sign=1):
        for k in self.paths[net]:
            for k2 in (k, *self.conf_soft[k], *self.conf_hard[k]):
                self.users[k2][net] += sign
                if self.users[k2][net] == 0:
                    del self.users[k2][net]

    def _ripup(self, net):
        if self.paths.get(net):
            self._commit(net, -1)
            self.paths[net] = set()

    def _cost(self, k, net, pres):
        r = self.res[k]
        others = sum(1 for n in self.users[k] if n != net)
        return (r.cost + self.hist[k]) * (1 + pres * others)

    def _route_net(self, net, pres):
        terms = self.terms[net]
        tree_nodes = {terms[0]}
        used: set[int] = set()
        near_used: set[int] = set()      # resources too close to this net's own vias/contacts
        todo = set(terms[1:])
        while todo:
            dist = {n: 0.0 for n in tree_nodes}
            prev = {}
            # sorted: set order of string-keyed nodes changes from run to run
            heap = [(0.0, i, n) for i, n in enumerate(sorted(tree_nodes, key=repr))]
            heapq.heapify(heap)
            cnt = len(heap)
            hit = None
            while heap:
                d, _, node = heapq.heappop(heap)
                if d > dist.get(node, math.inf):
                    continue
                if node in todo:
                    hit = node
                    break
                # terminals of this net may be passed through (strip diffusion,
                # gate poly); other virtual nodes are ends only
                if node[0] == "P" or (node[0] == "T" and node not in terms):
                    continue
                for k, other in self.adj[node]:
                    if not self.usable(k, net) or k in used:
                        continue
                    if other[0] in ("T", "P") and other not in terms:
                        continue
                    nd = d + self._cost(k, net, pres) + (20.0 if k in near_used else 0.0)
                    if nd < dist.get(other, math.inf):
                        dist[other] = nd
                        prev[other] = (node, k)
                        cnt += 1
                        heapq.heappush(heap, (nd, cnt, other))
            if hit is None:
                self.err(f"net {net} cannot reach all its terminals (blocked)")
            node = hit
            while node not in tree_nodes:
                pn, k = prev[node]
                used.add(k)
                near_used |= self.conf_hard[k]
                tree_nodes.add(node)
                node = pn
            todo.discard(hit)
        # a pin net must enter its pin node through exactly one access: drop extra pin accesses
        return used

    def conflicts(self) -> set[int]:
        bad = set()
        owner = defaultdict(set)
        for n, p in self.paths.items():
            for k in p:
                owner[k].add(n)
        for k, ns in owner.items():
            if len(ns) > 1:
                bad.add(k)
            for k2 in self.conf_soft[k]:
                if owner.get(k2) and (owner[k2] - ns or ns - owner[k2]):
                    bad.add(k)
                    bad.add(k2)
            for k2 in self.conf_hard[k]:
                if owner.get(k2):
                    bad.add(k)
                    bad.add(k2)
        return bad
