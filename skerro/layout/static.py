"""Static CMOS cells (gates, transmission gates, latches, flip-flops): a
column placer and a gridded two-layer router.

A cell is a row of columns, as in `skerro.layout.cell`: diffusion columns
(`Diff`) and gate columns (`Gate`), each with an NMOS and/or a PMOS part.  A
`Diff` part is either contacted (a strip with one contact where the router
needs it) or uncontacted (the shared diffusion of a series stack: the gates
on either side sit at GatPoly space Gat.b).  A `Gate` names a device of the
cell's device table in each row; when the NMOS and PMOS gate nets differ (a
transmission gate, a clocked inverter) the poly is cut in the channel and each
half is contacted on its own side.

Placement gives every column its x from the kit rules (contacted strip to
gate, Gat.b across uncontacted diffusion, Act.b between islands, Gat.d where
a strip is taller than a narrow gate beside it), and checks the columns
against the device table (every device once, its drain and source on the
strips beside it), so a wrong column list fails here, not in LVS.

Routing: Metal1 on horizontal levels (one in the NMOS row, two in the channel
on the poly-contact levels, three over the PMOS row), Metal2 on the six Metal1
tracks nearest them, vertical Metal1 and Metal2 on the column, shifted-contact
and Metal2-track x positions, joined by Via1.  A strip column's own N-P link
on vertical Metal1 leaves every Metal2 track free to cross it, so the costs
make Metal1 the short vertical layer and Metal2 the long horizontal one (the
capacity of a cut does not grow with width: a good column order matters more
than room, see skr_cntbit_x1).  Every
piece of metal the router may use is a *resource* with its shapes; two
resources conflict when their shapes break a kit spacing rule (Metal1 M1.b,
next to the rails M1.e, Metal2 Mn.b, Via1 V1.b, Cont Cnt.b, GatPoly Gat.b,
poly contact to Activ Cnt.e, poly to Activ Gat.d).  Nets are routed as trees
by Dijkstra with negotiated congestion (PathFinder): overlapping use is
allowed but costs more every round until no two nets conflict.  Contacts are
resources too: a strip gets its contact at the level the router reaches it
from; a gate gets a poly contact on the lower channel level (NMOS half) or
the upper one (PMOS half), centred or shifted beside the gate line so that
gates of a series stack can both be contacted.

Each signal pin's net must reach a Metal1 node on a Metal1 track (y = k*0.42)
and a Metal2 track (x = k*0.48), and holds there a Metal1 bar along its level
that offers a via anywhere within one site, with the Metal2 over it kept free
(`template.pin_access_bar`, `template.pin_metal2_clear`): the block router
reaches the pin on any vertical track grid of pitch 0.48 or finer, at any
offset (the platform's 0.42 grid as well as the tech LEF's 0.48).  After routing, same-net gaps below the spacing rule are
filled and small Metal1/Metal2 islands grown to the kit's minimum area; a
final check repeats the spacing, width and area rules on the drawn layers.
Where routing or that clean-up fails, half a site is added at the trouble
spot and the cell is placed and routed again.  The result is cached under
build/route_cache, keyed by a hash of everything it depends on.

Metal2 inside these cells is obstruction in their LEF (skerro.lef).
"""
from __future__ import annotations

import heapq
import math
import os
import re
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from .. import template as T
from ..errors import SkerroError
from ..tech import rule
from .cell import CellLayout

SUPPLIES = ("VDD", "VSS")


def nm(v: float) -> int:
    return int(round(v * 1000))


def R(name: str) -> int:
    return nm(rule(name))


# ------------------------------------------------------------------ columns
@dataclass
class Diff:
    """A diffusion column: the net in each row (None: no diffusion there);
    nc/pc False: uncontacted shared diffusion of a series stack."""
    n: str | None = None
    p: str | None = None
    nc: bool = True
    pc: bool = True
    gap: float = 0.0        # extra distance (um) from the previous column
    x: int = 0              # nm, set by the placer


@dataclass
class Gate:
    """A gate column: a device name (from the device table) in each row."""
    n: str | None = None
    p: str | None = None
    gap: float = 0.0
    x: int = 0


# ------------------------------------------------------------------ frame numbers
# The poly contact levels in the channel.  The upper one is the template's pad
# level; the lower one sits a Gat.b poly space below it so that a cut gate
# (transmission gate, clocked inverter) can carry both; the NMOS row then ends
# Cnt.e below the lower contact.
def _levels():
    cw, pe = R("Cnt_a"), R("Cnt_d")
    up_cont = nm(T.PAD_CONT_Y)
    low_cont = up_cont - R("Gat_b") - 2 * pe - cw
    n_top_max = low_cont - R("Cnt_e")
    return low_cont, up_cont, n_top_max


LOW_CONT, UP_CONT, N_TOP_MAX = _levels()
N_Y0, P_Y0 = nm(T.NMOS_Y0), nm(T.PMOS_Y0)
P_TOP_MAX = nm(T.PMOS_Y1)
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


# ------------------------------------------------------------------ the cell
class RouteFailed(SkerroError):
    def __init__(self, msg, x):
        super().__init__(msg)
        self.x = x          # nm: where the conflicts are


class StaticCell:
    def __init__(self, cl: CellLayout, cols: list, *, edge: float | None = None):
        self.cl = cl
        self.spec = cl.spec
        self.cols = cols
        self.name = cl.spec.name
        self.edge = nm(T.EDGE_MARGIN if edge is None else edge)
        self.fixed: list[tuple] = []     # (box, net)
        self.res: list[Res] = []
        self.adj = defaultdict(list)     # node -> [(res index, other node)]
        self.terms = defaultdict(list)   # net -> [terminal node]
        self.pin_nets: list[str] = []

    # -------------------------------------------------------------- checks
    def err(self, msg):
        raise SkerroError(f"{self.name}: {msg}")

    def dev(self, name):
        return self.spec.device(name) if name else None

    def check_columns(self):
        cols = self.cols
        if not isinstance(cols[0], Diff) or not isinstance(cols[-1], Diff):
            self.err("the column list must start and end with a Diff")
        used = defaultdict(int)
        for i, c in enumerate(cols):
            if isinstance(c, Gate):
                if not (isinstance(cols[i - 1], Diff) and isinstance(cols[i + 1], Diff)):
                    self.err(f"gate column {i} needs a Diff on both sides")
                for row in "np":
                    d = self.dev(getattr(c, row))
                    if d is None:
                        continue
                    if d.kind != row:
                        self.err(f"device {d.name} is {d.kind}MOS but sits in the {row} row")
                    used[d.name] += 1
                    left, right = getattr(cols[i - 1], row), getattr(cols[i + 1], row)
                    if {left, right} != {d.d, d.s} or left is None:
                        self.err(f"device {d.name} ({d.d}/{d.s}) has {left}/{right} beside it (column {i})")
                    if row == "n" and d.w > (N_TOP_MAX - N_Y0) / 1000 + 1e-9:
                        self.err(f"NMOS {d.name} W={d.w} exceeds {(N_TOP_MAX - N_Y0) / 1000:.2f} "
                                 "(the lower poly-contact level needs the room)")
                    if row == "p" and d.w > (P_TOP_MAX - P_Y0) / 1000 + 1e-9:
                        self.err(f"PMOS {d.name} W={d.w} exceeds the row")
            else:
                for row in "np":
                    if getattr(c, row) is None:
                        continue
                    contacted = c.nc if row == "n" else c.pc
                    if not contacted and (i in (0, len(cols) - 1)
                                          or not self._gate_row(cols[i - 1], row)
                                          or not self._gate_row(cols[i + 1], row)):
                        self.err(f"uncontacted diffusion at column {i} must sit between two gates")
                    if not contacted:
                        wl = self.dev(getattr(cols[i - 1], row)).w
                        wr = self.dev(getattr(cols[i + 1], row)).w
                        if abs(wl - wr) > 1e-9:
                            # a step in the Activ between the gates would break Act.c or Gat.d
                            self.err(f"series devices across uncontacted column {i} differ in W ({wl}, {wr})")
        for d in self.spec.devices:
            if used[d.name] != d.nf:
                self.err(f"device {d.name} drawn {used[d.name]} times, nf={d.nf}")
        # an uncontacted net must not be needed anywhere else
        contacted_nets = set()
        for c in cols:
            if isinstance(c, Diff):
                for row in "np":
                    net = getattr(c, row)
                    if net and (c.nc if row == "n" else c.pc):
                        contacted_nets.add(net)
        gate_nets = {self.dev(getattr(c, r)).g for c in cols if isinstance(c, Gate)
                     for r in "np" if getattr(c, r)}
        for c in cols:
            if isinstance(c, Diff):
                for row in "np":
                    net = getattr(c, row)
                    if net and not (c.nc if row == "n" else c.pc):
                        if net in contacted_nets or net in gate_nets or net in [p.name for p in self.spec.pins]:
                            self.err(f"net {net} is uncontacted diffusion but is needed elsewhere")

    def _contacted(self, i, row):
        c = self.cols[i]
        return isinstance(c, Diff) and getattr(c, row) is not None and (c.nc if row == "n" else c.pc)

    def _gate_row(self, c, row):
        return isinstance(c, Gate) and getattr(c, row) is not None

    # -------------------------------------------------------------- placement
    def gate_l(self, g: Gate, row=None) -> int:
        ls = [nm(self.dev(getattr(g, r)).l) for r in ("np" if row is None else row) if getattr(g, r)]
        return max(ls) if ls else 0

    def diff_h(self, i, row) -> int:
        """Height of a diffusion column's own Activ box in a row."""
        ws = []
        for j in (i - 1, i + 1):
            if 0 <= j < len(self.cols) and self._gate_row(self.cols[j], row):
                ws.append(nm(self.dev(getattr(self.cols[j], row)).w))
        if not ws:
            self.err(f"diffusion column {i} has no gate beside it in the {row} row")
        h = min(ws)
        c = self.cols[i]
        contacted = c.nc if row == "n" else c.pc
        if contacted:
            h = max(h, R("Cnt_a") + 2 * R("Cnt_c"))
        return h

    def place(self, extra: dict | None = None):
        """x of every column; `extra` maps a column index to added room (nm) before it."""
        cols = self.cols
        extra = extra or {}
        half = R("Cnt_a") // 2 + R("Cnt_c")
        x = self.edge + half
        for i, c in enumerate(cols):
            if i:
                x += max(self._gap(i - 1, i), nm(c.gap)) + extra.get(i, 0)
            c.x = x
        self.width = nm(T.cell_width((cols[-1].x + half + self.edge) / 1000))

    def _gap(self, i, j) -> int:
        a, b = self.cols[i], self.cols[j]
        half = R("Cnt_a") // 2 + R("Cnt_c")
        if isinstance(a, Diff) and isinstance(b, Diff):
            return 2 * half + R("Act_b")
        g, d, di = (b, a, i) if isinstance(b, Gate) else (a, b, j)
        best = 0
        for row in "np":
            if not self._gate_row(g, row):
                continue
            L = nm(self.dev(getattr(g, row)).l)
            Lmax = self.gate_l(g)
            W = nm(self.dev(getattr(g, row)).w)
            contacted = d.nc if row == "n" else d.pc
            if contacted:
                gap = Lmax // 2 + R("Cnt_f") + R("Cnt_a") // 2
                if self.diff_h(di, row) > W:
                    gap = max(gap, Lmax // 2 + R("Gat_d") + half)
            else:
                gap = Lmax // 2 + (R("Gat_b") + 1) // 2
            best = max(best, gap)
        return best

    # -------------------------------------------------------------- devices
    def draw_devices(self):
        cl = self.cl
        half = R("Cnt_a") // 2 + R("Cnt_c")
        for row in "np":
            y0 = N_Y0 if row == "n" else P_Y0
            for i, c in enumerate(self.cols):
                if isinstance(c, Gate):
                    d = self.dev(getattr(c, row))
                    if d is None:
                        continue
                    left, right = self.cols[i - 1], self.cols[i + 1]
                    # source/drain past the poly by Act.c even where the strip
                    # beside it is lower than this gate
                    ext = self.gate_l(c) // 2 + R("Act_c")
                    x0, x1 = left.x, right.x
                    if self._contacted(i - 1, row) and self.diff_h(i - 1, row) < nm(d.w):
                        x0 = min(x0, c.x - ext)
                    if self._contacted(i + 1, row) and self.diff_h(i + 1, row) < nm(d.w):
                        x1 = max(x1, c.x + ext)
                    self.fixed_box("Activ", x0, y0, x1, y0 + nm(d.w), None)
                elif getattr(c, row) is not None and (c.nc if row == "n" else c.pc):
                    h = self.diff_h(i, row)
                    self.fixed_box("Activ", c.x - half, y0, c.x + half, y0 + h, None)
        # gate poly lines
        gc = R("Gat_c")
        for c in self.cols:
            if not isinstance(c, Gate):
                continue
            parts = self.gate_parts(c)
            for part in parts:
                for row in part["rows"]:
                    d = self.dev(getattr(c, row))
                    y0 = N_Y0 if row == "n" else P_Y0
                    L = nm(d.l)
                    self.fixed_box("GatPoly", c.x - L // 2, y0 - gc, c.x + L - L // 2, y0 + nm(d.w) + gc, part["net"])
                if len(part["rows"]) == 2:
                    # join the two halves through the channel
                    dn, dp = self.dev(c.n), self.dev(c.p)
                    L = min(nm(dn.l), nm(dp.l))
                    self.fixed_box("GatPoly", c.x - L // 2, N_Y0 + nm(dn.w), c.x + L - L // 2, P_Y0, part["net"])
        # supply straps
        for i, c in enumerate(self.cols):
            if not isinstance(c, Diff):
                continue
            for row in "np":
                net = getattr(c, row)
                if net in SUPPLIES:
                    self.supply_strap(i, row, net)

    def gate_parts(self, c: Gate):
        """[{'net', 'rows'}]: one part if NMOS and PMOS share the gate net, else one per row."""
        dn, dp = self.dev(c.n), self.dev(c.p)
        if dn and dp and dn.g == dp.g:
            return [{"net": dn.g, "rows": ("n", "p")}]
        out = []
        if dn:
            out.append({"net": dn.g, "rows": ("n",)})
        if dp:
            out.append({"net": dp.g, "rows": ("p",)})
        return out

    def fixed_box(self, layer, x0, y0, x1, y1, net):
        self.fixed.append(((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)), net))

    def supply_strap(self, i, row, net):
        c = self.cols[i]
        y0 = N_Y0 if row == "n" else P_Y0
        h = self.diff_h(i, row)
        cw, enc, e1 = R("Cnt_a"), R("Cnt_c"), R("M1_c1")
        w = R("M1_a") // 2
        if row == "n":
            cb = y0 + enc
            self.fixed_box("Cont", c.x - cw // 2, cb, c.x + cw // 2, cb + cw, net)
            self.fixed_box("Metal1", c.x - w, 0, c.x + w, cb + cw + e1, net)
        else:
            cb = y0 + h - enc - cw
            self.fixed_box("Cont", c.x - cw // 2, cb, c.x + cw // 2, cb + cw, net)
            self.fixed_box("Metal1", c.x - w, cb - e1, c.x + w, nm(T.HEIGHT), net)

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
        w2, keep = (nm(v) for v in T.pin_metal2_clear())
        bar, bar_h = (nm(v) for v in T.pin_access_bar())
        for p in self.spec.signal_pins:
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

    # -------------------------------------------------------------- output
    def emit(self):
        cl = self.cl
        layer_of = {"ContP": "Cont"}
        net_shapes: dict[str, dict[str, db.Region]] = defaultdict(lambda: defaultdict(db.Region))
        for f, net in self.fixed:
            if f[0] == "Activ":
                continue
            net_shapes[net or ""][layer_of.get(f[0], f[0])].insert(db.Box(*f[1:]))
        self.pin_at = {}
        self.keepouts = []
        for net, ks in self.paths.items():
            for k in ks:
                r = self.res[k]
                if r.kind == "pin":
                    self.pin_at[net] = (r.info["x"], r.info["y"])
                    self.keepouts += [(net, db.Box(*b[1:])) for b in r.boxes if b[0] == "M2K"]
                for b in r.boxes:
                    if b[0] in ("M2K",):
                        continue
                    net_shapes[net][layer_of.get(b[0], b[0])].insert(db.Box(*b[1:]))
        self.fill_notches(net_shapes)
        self.grow_areas(net_shapes)
        # nothing is drawn before here, so a failure above leaves the cell empty
        for f, net in self.fixed:
            if f[0] == "Activ":
                cl.top.shapes(cl._layer["Activ"]).insert(db.Box(*f[1:]))
        for net, layers in net_shapes.items():
            for lname, reg in layers.items():
                cl.top.shapes(cl._layer[lname]).insert(reg.merged())
        self.net_shapes = net_shapes
        # pins: the Metal1 island of the net that holds the chosen track crossing
        for net in self.pin_nets:
            if net not in self.pin_at:
                self.err(f"pin {net} was not routed to a track crossing")
            x, y = self.pin_at[net]
            pt = db.Point(x, y)
            isl = [p for p in net_shapes[net]["Metal1"].merged().each() if p.inside(pt)]
            if not isl:
                self.err(f"pin {net}: no Metal1 at its crossing")
            poly = isl[0]
            cl.top.shapes(cl._layer["Metal1.pin"]).insert(poly)
            cl.top.shapes(cl._layer["Metal1.text"]).insert(db.Text(net, db.Trans(pt.x, pt.y)))
            bb = poly.bbox()
            cl.pins.setdefault(net, []).append((bb.left / 1000, bb.bottom / 1000, bb.right / 1000, bb.top / 1000))

    def _others(self, net_shapes, net, lname):
        reg = db.Region()
        for n, layers in net_shapes.items():
            if n != net and lname in layers:
                reg += layers[lname]
        return reg.merged()

    SPACE = {"Metal1": "M1_b", "Metal2": "Mn_b", "GatPoly": "Gat_b"}
    AREA = {"Metal1": "M1_d", "Metal2": "Mn_d"}

    def fill_notches(self, net_shapes):
        for lname, rname in self.SPACE.items():
            sp = R(rname)
            for net in list(net_shapes):
                if lname not in net_shapes[net]:
                    continue
                for _ in range(6):
                    reg = net_shapes[net][lname].merged()
                    ep = reg.space_check(sp, False, db.Metrics.Euclidian)
                    if ep.is_empty():
                        break
                    others = self._others(net_shapes, net, lname)
                    for pair in ep.each():
                        # Euclidian edge pairs may end off the 5 nm grid: snap outwards
                        b = pair.bbox()
                        b = db.Box(b.left // 5 * 5, b.bottom // 5 * 5, -(-b.right // 5) * 5, -(-b.top // 5) * 5)
                        fill = db.Region(b)
                        # the fill box must not come within spacing of another net
                        if not (others & fill.sized(sp - 1)).is_empty():
                            raise RouteFailed(f"{self.name}: {lname} gap of net {net} at {_um(b)} "
                                              "cannot be filled", b.center().x)
                        net_shapes[net][lname].insert(b)
                    net_shapes[net][lname] = net_shapes[net][lname].merged()

    def grow_areas(self, net_shapes):
        """Grow Metal1/Metal2 islands below the kit's minimum area: extend one of
        the island's rectangles in one direction, the smallest growth that keeps
        the spacing to every other net (and to the pins' Metal2 access) wins."""
        for lname, rname in self.AREA.items():
            amin = rule(rname) * 1e6   # nm^2
            sp = R(self.SPACE[lname])
            for net in list(net_shapes):
                if lname not in net_shapes[net]:
                    continue
                reg = net_shapes[net][lname].merged()
                for poly in reg.each():
                    a = poly.area()
                    if a >= amin:
                        continue
                    others = self._others(net_shapes, net, lname)
                    if lname == "Metal2":
                        for n2, box in self.keepouts:
                            if n2 != net:
                                others.insert(box)
                    cands = []
                    for tr in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                        r = tr.bbox()
                        # one end, the other, or both ends of a rectangle, along x or y
                        for dx0, dy0, dx1, dy1, span in ((-1, 0, 0, 0, r.height()), (0, 0, 1, 0, r.height()),
                                                         (-0.5, 0, 0.5, 0, r.height()),
                                                         (0, -1, 0, 0, r.width()), (0, 0, 0, 1, r.width()),
                                                         (0, -0.5, 0, 0.5, r.width())):
                            need = -(-int(math.ceil((amin - a) / span)) // 10) * 10 + 10
                            while need <= 1500:
                                g = db.Box(int(r.left + dx0 * need), int(r.bottom + dy0 * need),
                                           int(r.right + dx1 * need), int(r.top + dy1 * need))
                                if (db.Region(poly) + db.Region(g)).merged().area() >= amin:
                                    break
                                need += 20
                            cands.append((g.area() - r.area(), g))
                    done = False
                    for _, g in sorted(cands, key=lambda t: t[0]):
                        if g.left < sp // 2 + 10 or g.right > self.width - sp // 2 - 10:
                            continue
                        if lname == "Metal1" and (g.bottom < nm(T.VSS_RAIL[1]) + R("M1_e")
                                                  or g.top > nm(T.VDD_RAIL[0]) - R("M1_e")):
                            continue
                        grown = (db.Region(poly) + db.Region(g)).merged()
                        if grown.area() < amin or not (others & grown.sized(sp - 1)).is_empty():
                            continue
                        # no sliver or notch of its own
                        wmin = R("M1_a") if lname == "Metal1" else R("Mn_a")
                        if not grown.width_check(wmin).is_empty() or not grown.space_check(sp).is_empty():
                            continue
                        net_shapes[net][lname].insert(g)
                        done = True
                        break
                    if not done and os.environ.get("SKERRO_ROUTE_DEBUG"):
                        near = others & db.Region(poly.bbox().enlarged(400, 400))
                        print("  grow failed; nearby", [str(p_) for p_ in near.each()][:8], flush=True)
                    if not done:
                        raise RouteFailed(f"{self.name}: {lname} island of net {net} at {_um(poly.bbox())} "
                                          "is below the minimum area and cannot grow", poly.bbox().center().x)
                net_shapes[net][lname] = net_shapes[net][lname].merged()

    def self_check(self):
        """Spacing, width, area and via rules on the drawn layers (a quick copy of the
        kit rules the router relies on; the kit DRC is the judge)."""
        cl = self.cl
        probs = []

        def reg(lname):
            return db.Region(cl.top.shapes(cl._layer[lname])).merged()
        for lname, sp, wd in (("Metal1", "M1_b", "M1_a"), ("Metal2", "Mn_b", "Mn_a"),
                              ("GatPoly", "Gat_b", "Gat_a"), ("Cont", "Cnt_b", None), ("Via1", "V1_b", None)):
            r = reg(lname)
            ep = r.space_check(R(sp), False, db.Metrics.Euclidian)
            for e in ep.each():
                probs.append(f"{lname} space at {_um(e.bbox())}")
            if wd:
                for e in r.width_check(R(wd)).each():
                    probs.append(f"{lname} width at {_um(e.bbox())}")
        for lname, ar in self.AREA.items():
            for p in reg(lname).each():
                if p.area() < rule(ar) * 1e6:
                    probs.append(f"{lname} area {p.area() / 1e6:.3f} at {_um(p.bbox())}")
        if probs:
            self.err("layout self-check: " + "; ".join(probs[:6]))


def _um(b: db.Box) -> str:
    return f"({b.left / 1000:.3f},{b.bottom / 1000:.3f})-({b.right / 1000:.3f},{b.top / 1000:.3f})"


WIDEN_STEP = nm(T.SITE_WIDTH) // 2     # room added where routing fails, per attempt
MAX_WIDEN = 12


def _widen_at(cols, x) -> int:
    """Index of the column boundary nearest x where room may be added: before a
    gate beside a contacted strip, or between two strips (never inside a
    series stack's uncontacted diffusion)."""
    best, best_d = None, None
    for i in range(1, len(cols)):
        a, b = cols[i - 1], cols[i]
        ok = (isinstance(a, Diff) and isinstance(b, Diff))
        for d in (a, b):
            if isinstance(d, Diff) and (d.n is None or d.nc) and (d.p is None or d.pc):
                ok = True
        if not ok:
            continue
        dist = abs((a.x + b.x) // 2 - x)
        if best is None or dist < best_d:
            best, best_d = i, dist
    return best


CACHE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal2", "Via1",
                "NWell", "pSD", "prBoundary")


def _cache_key(cl: CellLayout, cols, edge, max_iter) -> str:
    """Everything the result depends on: this module and the primitives it
    uses, the template, the kit rule values, the cell's devices and pins and
    its column list."""
    import hashlib
    import inspect
    from .. import tech
    from . import cell as cellmod
    h = hashlib.sha256()
    for mod in (__import__(__name__, fromlist=["x"]), cellmod, T, tech):
        h.update(inspect.getsource(mod).encode())
    h.update(repr(sorted(tech.rules().items())).encode())
    h.update(repr((cl.spec.name, cl.spec.pins, cl.spec.devices, cols, edge, max_iter)).encode())
    return h.hexdigest()[:20]


def _cache_load(cl: CellLayout, path) -> bool:
    import json
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError):
        return False
    cl.width = data["width"]
    for lname, polys in data["shapes"].items():
        for pts in polys:
            cl.top.shapes(cl._layer[lname]).insert(db.Polygon([db.Point(x, y) for x, y in pts]))
    for text, x, y in data["texts"]:
        cl.top.shapes(cl._layer["Metal1.text"]).insert(db.Text(text, db.Trans(x, y)))
    cl.pins.update({k: [tuple(b) for b in v] for k, v in data["pins"].items()})
    return True


def _cache_store(cl: CellLayout, path) -> None:
    import json
    from ..fsutil import write_atomic
    shapes = {}
    for lname in CACHE_LAYERS:
        reg = db.Region(cl.top.shapes(cl._layer[lname]))
        shapes[lname] = [[[p.x, p.y] for p in poly.each_point_hull()] for poly in reg.each()]
    texts = [[sh.text_string, sh.text.x, sh.text.y] for sh in cl.top.shapes(cl._layer["Metal1.text"]).each()
             if sh.is_text()]
    data = {"width": cl.width, "shapes": shapes, "texts": texts, "pins": cl.pins}
    write_atomic(path, json.dumps(data))


def static_layout(cl: CellLayout, cols: list, *, edge: float | None = None, max_iter: int = 200):
    """Place, draw, route and frame a static CMOS cell from its column list.

    Where routing does not converge, half a site of room is added at the
    column boundary nearest the conflicts and the cell is placed and routed
    again (at most MAX_WIDEN times), so a column list needs no hand-tuned gaps.

    Routing takes seconds to tens of seconds, and every check builds the
    cells again, so the drawn result is kept in build/route_cache under a
    hash of everything it depends on (this code, the template, the kit's rule
    values, the cell's devices, pins and columns); any change routes anew.
    """
    from .. import BUILD_DIR
    path = BUILD_DIR / "route_cache" / f"{cl.spec.name}-{_cache_key(cl, cols, edge, max_iter)}.json"
    if path.is_file() and _cache_load(cl, path):
        return None
    sc = _static_layout(cl, cols, edge=edge, max_iter=max_iter)
    _cache_store(cl, path)
    return sc


def _static_layout(cl: CellLayout, cols: list, *, edge: float | None = None, max_iter: int = 200):
    import copy
    extra: dict[int, int] = {}
    for attempt in range(MAX_WIDEN + 1):
        work = copy.deepcopy(cols)
        sc = StaticCell(cl, work, edge=edge)
        sc.check_columns()
        sc.place(extra)
        cl.width = sc.width / 1000
        sc.draw_devices()
        sc.build_grid()
        sc.build_terminals()
        sc.build_conflicts()
        try:
            sc.route(max_iter=max_iter)
            sc.emit()
            cl.frame()
            try:
                sc.self_check()
            except SkerroError as e:
                # a clean-up the router's own rules missed (seen: a Metal1 width
                # notch in skr_tokpass_x1): room at that spot, as for a routing failure
                cl.top.clear_shapes()
                cl.pins.clear()
                m = re.search(r"at \((-?[\d.]+),", str(e))
                raise RouteFailed(str(e), nm(float(m.group(1))) if m else sc.width // 2)
            break
        except RouteFailed as e:
            if os.environ.get("SKERRO_ROUTE_DEBUG"):
                print(f"{cl.spec.name}: attempt {attempt}: {e}", flush=True)
            if attempt == MAX_WIDEN:
                e.sc = sc
                raise
            i = _widen_at(work, e.x)
            extra[i] = extra.get(i, 0) + WIDEN_STEP
    sc.widened = dict(extra)
    return sc
