"""Wide-fan-in domino OR: one generator for every fan-in and style.

The cell is one row of NMOS below one row of PMOS, like every kit cell, but
the two rows are not paired column by column: the NMOS row holds the
pull-down array (one input gate every 0.51 um, the contacted pitch) plus the
style's few NMOS devices at its ends, and the PMOS row above the array holds
every PMOS device (precharge, keepers, output inverter, amplifier loads).
The cell's width is set by the NMOS row alone.

Horizontal wiring runs on Metal1 in fixed bands between and around the rows
(`levels()`, all derived from the template and the kit's rules):

  low     NMOS source contacts: straps down to VSS, or the foot bus
  node    the template's node level, just above the NMOS contacts: the
          dynamic node D (or the style's top net) along the array
  pad     the template's pad level: one input pin per input gate, each a
          short Metal1 pad with the Via1 of the pin's Metal2 bar
  b1      first band above the pads, below the PMOS Activ: poly contacts and
          one line (D from the inverter column to the PMOS drains)
  b2      the lowest contact row of the PMOS Activ: a second line (X to the
          inverter drains and the keeper gates)
  (PMOS)  "raised" PMOS islands start above b2 so that their gates can be
          contacted on b2

Nets cross from the NMOS side to the PMOS side only beside the input array:
X on a Metal1 strap at the left edge, D up the poly of the inverter column,
and the style's own nets at the right end.  Gates are joined across strips
by poly (bars above the PMOS Activ, or a gate line running up through the
bands), which is how a line on one band crosses a line on another.  All
wiring is Metal1.  The only Metal2 is each signal pin's own: a Via1 on the
pin's Metal1 and a horizontal Metal2 bar a site long above or below the pad
level, which a router reaches on any vertical Metal2 track at any site offset
(skerro.layout.domino_pins, run by domino_layout after the style; X takes its
via on a widening of its strap on the pad level, x_via_spot).

`Island` describes one Activ island as a list of strips (`S`) and gates
(`G`); `place` gives every item its x from the kit's spacing rules;
`draw_island` draws Activ, gate poly and strip contacts.  The style
functions lay out their islands and wires with these pieces (`sfld`, `ftd`,
`ck`, `df` in skerro.layout.domino_styles, `lck` in skerro.layout.domino_lck);
`domino_layout(cl)` picks the style from the cell's spec.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import lru_cache
from types import SimpleNamespace

from .. import template as T
from ..errors import SkerroError
from ..tech import rule
from .cell import CellLayout, Gate, Strip

GRID = 0.005


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


def snap_up(v: float) -> float:
    import math
    return round(math.ceil(round(v / GRID, 6)) * GRID, 3)


# ------------------------------------------------------------------ levels
@lru_cache(maxsize=1)
def levels() -> SimpleNamespace:
    """Every y used by the domino generator (um), from the template and the rules."""
    cw, enc, e, s = rule("Cnt_a"), rule("Cnt_c"), rule("M1_c1"), rule("M1_b")
    pe, ce, gc, gd = rule("Cnt_d"), rule("Cnt_e"), rule("Gat_c"), rule("Gat_d")
    L = SimpleNamespace()
    L.cw = cw
    # NMOS row: bottom on the template's NMOS_Y0; top below the NWell, the
    # pSD edge and the pad-level poly contacts
    L.na0 = T.NMOS_Y0
    L.na_max = snap(min(T.NWELL_Y[0] - rule("NW_d"), T.PSD_PMOS_Y[0] - rule("pSD_j"),
                        T.PAD_CONT_Y - ce))
    L.low_cont = T.NMOS_CONT_LOW              # source contacts, strapped down
    L.node = T.NODE_LEVEL                     # D bus
    L.node_cont = T.NODE_CONT_Y               # poly contacts on the node level
    L.node_gate_max = snap(T.NODE_CONT_Y - ce)   # Activ top under a node-level poly contact
    L.low_top_max = snap(T.NODE_LEVEL[0] - s)  # top of a low contact's Metal1
    L.pad = T.PAD_LEVEL
    L.pad_cont = T.PAD_CONT_Y
    L.foot = T.FOOT_BUS
    # b1: poly contacts clear of the pad-level poly heads, Metal1 clear of the pads
    pad_poly_top = T.PAD_CONT_Y + cw + pe
    L.b1_cont = snap_up(max(pad_poly_top + rule("Gat_b") + pe, T.PAD_LEVEL[1] + s))
    L.b1 = (L.b1_cont, snap(L.b1_cont + cw))
    # b1 pads that must hold the Metal1 track below them grow down to here
    L.b1_pad_lo = snap(T.PAD_LEVEL[1] + s)
    # PMOS Activ (normal islands): clear of the b1 poly contacts, inside NWell
    L.pa0 = snap_up(max(L.b1_cont + cw + ce, T.NWELL_Y[0] + rule("NW_c")))
    # b2: first contact row of the PMOS Activ, Metal1 clear of b1
    L.b2_cont = snap_up(max(L.b1[1] + s, L.pa0 + enc))
    L.b2 = (L.b2_cont, snap(L.b2_cont + cw))
    L.b1_pad_hi = snap(L.b2[0] - s)
    # raised islands: their gates take poly contacts on b2
    L.pa0r = snap_up(L.b2[1] + ce)
    # contacts of strips that a b2 line passes under (their strap runs up)
    L.up_cont = snap_up(L.b2[1] + s + e)
    # PMOS Activ top: gate end caps clear of the n+ well tie; with a poly bar
    # above, the bar (Gat_a tall) also fits below the tie
    # (and the pSD edge at PSD_PMOS_Y[1] must enclose the PMOS gates by pSD.i)
    L.pa_max = snap(min(T.NTAP_ACTIV[0] - gd - gc, T.PSD_PMOS_Y[1] - rule("pSD_i")))
    L.bar_h = rule("Gat_a")
    L.pa_max_bar = snap(min(T.NTAP_ACTIV[0] - gd - L.bar_h - gd, L.pa_max))
    L.top_m1_max = snap(T.VDD_RAIL[0] - rule("M1_e"))
    L.bot_m1_min = snap(T.VSS_RAIL[1] + rule("M1_e"))
    return L


# ------------------------------------------------------------------ islands
@dataclass
class S:
    """A contacted diffusion strip of net `net`.

    cont: 'low' (one contact at the low row, NMOS), 'high' (contacts in the
    top part), 'all', 'up' (PMOS: from up_cont upward), 'b2' (PMOS: from the
    b2 row upward), None (no contact, shared diffusion between two gates is
    written as two consecutive G instead).  h: Activ height ('min' of the
    gates beside it, 'max', or a number).
    """
    net: str
    cont: str | None = "all"
    h: object = "min"
    gap: float | None = None
    x: float = 0.0
    y0: float = 0.0
    top: float = 0.0
    conts: list = field(default_factory=list)


@dataclass
class G:
    """A gate: device `dev` of the cell's device table (W, L from there)."""
    dev: str
    gap: float | None = None
    x: float = 0.0
    y0: float = 0.0
    w: float = 0.0
    l: float = 0.13
    poly: list = field(default_factory=list)   # [y0, y1] of the gate line


@dataclass
class Island:
    row: str              # 'n' or 'p'
    items: list
    y0: float             # Activ bottom
    name: str = ""

    def __getitem__(self, k):
        return self.items[k]

    def find(self, net_or_dev: str, kind=None, nth: int = 0):
        hits = [i for i in self.items
                if (isinstance(i, S) and i.net == net_or_dev and kind in (None, S))
                or (isinstance(i, G) and i.dev == net_or_dev and kind in (None, G))]
        return hits[nth]

    @property
    def x0(self):
        return self.items[0].x - half_strip()

    @property
    def x1(self):
        return self.items[-1].x + half_strip()


def half_strip() -> float:
    return rule("Cnt_a") / 2 + rule("Cnt_c")


def gap_strip_gate(l: float, tall: bool = False) -> float:
    """Centre distance strip -> gate: contact to gate (Cnt.f), or for a strip
    taller than the gate, Activ to gate poly (Gat.d)."""
    g = l / 2 + rule("Cnt_f") + rule("Cnt_a") / 2
    if tall:
        g = max(g, l / 2 + rule("Gat_d") + half_strip())
    return snap_up(g)


def gap_gate_gate(l1: float, l2: float) -> float:
    """Two gates on shared, uncontacted diffusion: poly space, and the
    diffusion between them at least Act.c long."""
    return snap_up(l1 / 2 + max(rule("Gat_b"), rule("Act_c")) + l2 / 2)


def gap_island() -> float:
    return snap_up(2 * half_strip() + rule("Act_b"))


def place(cl: CellLayout, isl: Island, x_first: float):
    """Give every item of the island its x (first item at x_first) and sizes."""
    items = isl.items
    if not isinstance(items[0], S) or not isinstance(items[-1], S):
        raise SkerroError(f"{cl.spec.name}: island {isl.name} must start and end with a strip")
    for it in items:
        it.y0 = isl.y0
        if isinstance(it, G):
            d = cl.spec.device(it.dev)
            it.w, it.l = d.w, d.l
    for k, it in enumerate(items):
        if isinstance(it, S):
            gates = [items[j] for j in (k - 1, k + 1) if 0 <= j < len(items) and isinstance(items[j], G)]
            ws = [g.w for g in gates] or [0]
            if it.h == "min":
                h = min(ws)
            elif it.h == "max":
                h = max(ws)
            else:
                h = float(it.h)
            it.top = snap(isl.y0 + h)
    x = x_first
    for k, it in enumerate(items):
        if k:
            prev = items[k - 1]
            if isinstance(prev, S) and isinstance(it, G):
                g = gap_strip_gate(it.l, prev.top - isl.y0 > it.w + 1e-9)
            elif isinstance(prev, G) and isinstance(it, S):
                g = gap_strip_gate(prev.l, it.top - isl.y0 > prev.w + 1e-9)
            elif isinstance(prev, G) and isinstance(it, G):
                g = gap_gate_gate(prev.l, it.l)
            else:
                raise SkerroError(f"{cl.spec.name}: two strips side by side in island {isl.name}")
            if it.gap is not None:
                g = max(g, it.gap)
            x = snap(x + g)
        it.x = x


def draw_island(cl: CellLayout, isl: Island):
    """Activ, gate lines (with end caps) and the strips' contacts."""
    L = levels()
    hs = half_strip()
    items = isl.items
    for k, it in enumerate(items):
        if isinstance(it, S):
            cl.box("Activ", it.x - hs, isl.y0, it.x + hs, it.top)
        else:
            left, right = items[k - 1], items[k + 1]
            # the gate's Activ reaches the strips beside it and at least Act.c
            # past its poly (a strip lower than the gate is not enough)
            ext = it.l / 2 + rule("Act_c")
            cl.box("Activ", min(left.x, it.x - ext), isl.y0, max(right.x, it.x + ext), isl.y0 + it.w)
            gc = rule("Gat_c")
            it.poly = [snap(isl.y0 - gc), snap(isl.y0 + it.w + gc)]
            gate_line(cl, it)
    for it in items:
        if isinstance(it, S) and it.cont:
            it.conts = sorted(strip_contacts(isl, it))
            for y in it.conts:
                cl.cont(it.x, y + L.cw / 2)


def gate_line(cl: CellLayout, g: G):
    cl.box("GatPoly", g.x - g.l / 2, g.poly[0], g.x + g.l / 2, g.poly[1])


def extend_gate(cl: CellLayout, g: G, y0: float, y1: float):
    """Extend gate g's line to cover y0..y1.  Beyond the gate itself a long
    gate continues as a minimum-width line (its L matters only over Activ)."""
    w = min(g.l, rule("Gat_a")) / 2
    if y0 < g.poly[0]:
        cl.box("GatPoly", g.x - w, y0, g.x + w, g.poly[0])
    if y1 > g.poly[1]:
        cl.box("GatPoly", g.x - w, g.poly[1], g.x + w, y1)
    g.poly = [min(g.poly[0], y0), max(g.poly[1], y1)]


def strip_contacts(isl: Island, s: S) -> list[float]:
    """Bottoms of the contacts of a strip."""
    L = levels()
    cw, cs, enc = L.cw, rule("Cnt_b"), rule("Cnt_c")
    lo, hi = isl.y0 + enc, s.top - enc          # contact must lie in [lo, hi]
    if isinstance(s.cont, (list, tuple)):
        for y in s.cont:
            if y < lo - 1e-9 or y + cw > hi + 1e-9:
                _none(s)
        return [snap(y) for y in s.cont]
    if s.cont == "low":
        lo = max(lo, L.low_cont)
        return [snap(lo)] if lo + cw <= hi + 1e-9 else _none(s)
    if s.cont in ("high", "high2"):
        # (NMOS) the contact's Metal1 end cap stays within the node level
        hi = min(hi, L.node[1] - rule("M1_c1"))
    if s.cont == "high":
        return [snap(hi - cw)] if hi - cw >= lo - 1e-9 else _none(s)
    if s.cont == "high2":      # two contacts from the top down
        ys = [snap(hi - cw), snap(hi - 2 * cw - cs)]
        return [y for y in ys if y >= lo - 1e-9] or _none(s)
    if s.cont == "up":
        lo = max(lo, L.up_cont)
    elif s.cont == "b2":
        lo = max(lo, L.b2_cont)
    elif s.cont == "above_b1":       # a b1 line passes under the strip
        lo = max(lo, L.b1[1] + rule("M1_b") + rule("M1_c1"))
    elif s.cont == "above_b2":
        lo = max(lo, L.b2[1] + rule("M1_b") + rule("M1_c1"))
    elif s.cont != "all":
        raise SkerroError(f"unknown contact placement {s.cont!r}")
    n = int((hi - lo + cs + 1e-9) // (cw + cs))
    if n < 1:
        return _none(s)
    return [snap(lo + k * (cw + cs)) for k in range(n)]


def _none(s):
    raise SkerroError(f"no room for a contact in strip {s.net} at x={s.x}")


def strap(cl: CellLayout, s: S, y0: float | None = None, y1: float | None = None,
          flush_bottom: bool = False):
    """Vertical Metal1 over a strip's contacts, stretched to y0 / y1.

    flush_bottom: the lowest contact sits on a horizontal line that encloses
    it sideways, so the strap need not reach below it."""
    e = rule("M1_c1")
    lo = s.conts[0] - (0.0 if flush_bottom else e)
    hi = s.conts[-1] + levels().cw + e
    if y0 is not None:
        lo = min(lo, y0)
    if y1 is not None:
        hi = max(hi, y1)
    vline(cl, s.x, lo, hi)
    return lo, hi


def vline(cl, x, y0, y1, w=None):
    w = (w or rule("M1_a")) / 2
    cl.m1(x - w, min(y0, y1), x + w, max(y0, y1))


def hline(cl, x0, x1, band):
    """Metal1 on a band between two x (end caps past contacts at the ends)."""
    e = rule("M1_c1") + rule("Cnt_a") / 2
    cl.m1(min(x0, x1) - e, band[0], max(x0, x1) + e, band[1])


def poly_contact(cl: CellLayout, g: G, y: float, m1: bool = True):
    """A contact on gate g's line with its bottom at y; the line is extended to it."""
    cw, pe, e = rule("Cnt_a"), rule("Cnt_d"), rule("M1_c1")
    cl.box("GatPoly", g.x - cw / 2 - pe, y - pe, g.x + cw / 2 + pe, y + cw + pe)
    # a long gate next to the pad: no notch between the pad and the gate's end
    if g.l > cw + 2 * pe:
        if 0 < (y - pe) - g.poly[1] < rule("Gat_b"):
            cl.box("GatPoly", g.x - g.l / 2, g.poly[1], g.x + g.l / 2, y - pe)
        if 0 < g.poly[0] - (y + cw + pe) < rule("Gat_b"):
            cl.box("GatPoly", g.x - g.l / 2, y + cw + pe, g.x + g.l / 2, g.poly[0])
    extend_gate(cl, g, y, y + cw)
    cl.cont(g.x, y + cw / 2)
    if m1:
        cl.m1(g.x - cw / 2 - e, y, g.x + cw / 2 + e, y + cw)


def poly_bar(cl: CellLayout, gates: list[G], y0: float):
    """Horizontal poly joining gates (all of one net) at y0 .. y0+Gat_a."""
    h = rule("Gat_a")
    xs = [g.x for g in gates]
    cl.box("GatPoly", min(xs), y0, max(xs), y0 + h)
    for g in gates:
        extend_gate(cl, g, y0, y0 + h)


# ------------------------------------------------------------------ pins
def track_pads(xs: list[float], lo: float, hi: float, height: float,
               cont_half: float | None = None) -> list[tuple[float, float]]:
    """x-spans of pads, one over each contact centre in xs (left to right), each
    holding a Metal2 track PIN margin inside, at least Metal1 space apart,
    with the minimum Metal1 area, all within [lo, hi]."""
    ch = cont_half if cont_half is not None else rule("Cnt_a") / 2 + 0.0
    space = rule("M1_b")
    wmin = snap_up(rule("M1_d") / height + 0.001)
    m = 0.01      # the pin check's PIN_MARGIN (skerro.lef)
    out = []
    left = lo
    for k, xc in enumerate(xs):
        # greedy, left to right: the pad that ends furthest left leaves the
        # most room to the next one (optimal for a chain of intervals)
        best = None
        kk = int(xc // T.M2_PITCH)
        for t in [round((kk + d) * T.M2_PITCH, 3) for d in (-1, 0, 1, 2)]:
            a = snap_up(max(left, 0))
            if a > snap(min(xc - ch, t - m)) + 1e-9:
                continue
            b = snap_up(max(xc + ch, t + m, a + wmin))
            if b > hi + 1e-9:
                continue
            a = max(a, snap(min(xc - ch, t - m, b - wmin)))   # no wider than needed
            if best is None or b < best[1] - 1e-9 or (abs(b - best[1]) < 1e-9 and a > best[0]):
                best = (a, b)
        if best is None:
            raise SkerroError(f"no pad over x={xc:.3f} can hold a Metal2 track")
        out.append(best)
        left = best[1] + space
    return out


# ------------------------------------------------------------------ the array
@dataclass
class Array:
    """The pull-down array: n input gates between alternating strips.

    `outer` is the net of the strips at both ends and every second strip
    (VSS, the foot F, ...), contacted low; `inner` the net between them
    (D, ...), contacted high and joined on the node level.
    """
    fanin: int
    inner: str
    outer: str
    outer_bus: bool = False     # outer strips joined by the low bus (not VSS straps)
    items: list = field(default_factory=list)

    def build(self):
        # with a low bus under them, the inner strips keep their contacts high
        inner_cont = "high" if self.outer_bus else "high2"
        its = [S(self.outer, "low", h="max")]
        for k in range(self.fanin):
            its.append(G(f"IN{k}"))
            its.append(S(self.inner if k % 2 == 0 else self.outer,
                         inner_cont if k % 2 == 0 else "low", h="max"))
        self.items = its
        return its

    @property
    def gates(self):
        return [i for i in self.items if isinstance(i, G)]

    @property
    def inner_strips(self):
        return [i for i in self.items if isinstance(i, S) and i.net == self.inner]

    @property
    def outer_strips(self):
        return [i for i in self.items if isinstance(i, S) and i.net == self.outer]


def input_pins(cl: CellLayout, gates: list[G], lo: float, hi: float):
    """One pad per input gate on the pad level, each holding a Metal2 track."""
    L = levels()
    pads = track_pads([g.x for g in gates], lo, hi, L.pad[1] - L.pad[0])
    for k, (g, (a, b)) in enumerate(zip(gates, pads)):
        poly_contact(cl, g, L.pad_cont, m1=False)
        cl.pin(f"A{k}", a, L.pad[0], b, L.pad[1])
    return pads


def edge_x() -> float:
    """x of the first strip's centre: Activ half the Activ space from the cell
    edge, and PMOS Activ far enough in for the template's pSD overhang."""
    return snap_up(max(rule("Act_b") / 2, rule("pSD_c") - T.PSD_X_OVERHANG) + half_strip())


def m1_edge() -> float:
    """Closest a Metal1 edge comes to the cell edge (a kit neighbour's Metal1 is
    at least 0.105 from its edge; M1.e covers a wide one)."""
    return snap_up(rule("M1_e") - 0.105)


def finish(cl: CellLayout, right_x: float):
    """Set the width from the rightmost drawn x and draw the frame."""
    cl.width = T.cell_width(right_x)
    cl.frame()


def compat_cols(cl: CellLayout, nmos_items: list):
    """cl.cols: the NMOS row as cell.py Strip/Gate columns (x, net/device, l),
    for checks written against the column model."""
    cols = []
    for it in nmos_items:
        if isinstance(it, S):
            cols.append(Strip(n=it.net, x=it.x))
        else:
            c = Gate(n=it.dev, x=it.x)
            c.l = it.l
            cols.append(c)
    cl.cols = cols


# ------------------------------------------------------------------ shared parts
def hband(cl: CellLayout, x0: float, x1: float, band, ends=(True, True)):
    """A line on a band from contact centre x0 to contact centre x1.

    A band as tall as a contact needs the Metal1 end cap past the contacts at
    its ends; a taller band encloses them vertically and may end flush."""
    cw, e = rule("Cnt_a"), rule("M1_c1")
    ext = cw / 2 + (e if band[1] - band[0] < cw + 2 * e - 1e-9 else 0.0)
    a, b = sorted((x0, x1))
    cl.m1(a - (ext if ends[0] else cw / 2), band[0], b + (ext if ends[1] else cw / 2), band[1])


def isl_h(items) -> float:
    return max(i.w for i in items if isinstance(i, G))


def inv_gap() -> float:
    """X strip to inverter gate: Metal1 space between the X strap and the
    inverter's node-level contact.  (The b1 line starting on that gate needs
    an end cap more: the X strap steps toward the cell edge there.)"""
    return snap_up(rule("M1_a") + rule("M1_b"))


def endcap_x() -> float:
    """Half-width of a contact plus the Metal1 end cap: a thin line's end past a contact centre."""
    return rule("Cnt_a") / 2 + rule("M1_c1")


def inverter_nmos(arr_items: list, nf: int = 1) -> list:
    """X strip | INVN | (the array's first strip, shared as the inverter source).

    The shared strip is as low as INVN, so the inverter's node-level poly
    contact only has to clear the first input gate's Activ (Act.c past its
    poly) by Cnt.e.  INVN's gate takes D on the node level, so a finger is
    at most node_gate_max - na0 (0.58 um) wide; with nf = 2 a second finger
    and its VSS strip go left of the X strip (VSS | INVN | X | INVN | ...),
    joined to the first under the Activ by a poly bar (inverter_bar)."""
    if nf not in (1, 2):
        raise SkerroError(f"INVN takes one or two fingers, not {nf}")
    l = 0.13
    gap = snap_up(rule("Cnt_a") / 2 + rule("Cnt_e") + l / 2 + rule("Act_c") - gap_strip_gate(l))
    items = ([S("VSS", "low", h="min"), G("INVN")] if nf == 2 else []) \
        + [S("X", "low"), G("INVN", gap=inv_gap())] + arr_items
    k = 2 * (nf - 1)
    items[k + 2].h = "min"
    items[k + 2].gap = max(gap, gap_strip_gate(l))
    return items


def inverter_parts(items: list):
    """(X strip, the inverter column's INVN gate) of inverter_nmos's items."""
    k = next(i for i, it in enumerate(items) if isinstance(it, S) and it.net == "X")
    return items[k], items[k + 1]


def inverter_bar(cl: CellLayout, items: list):
    """With two INVN fingers: the left finger's VSS strip to the rail, and a poly
    bar under the NMOS Activ (clear of it and of the p+ tap by Gat.d) joining the
    two INVN gates."""
    gs = [it for it in items if isinstance(it, G) and it.dev == "INVN"]
    if len(gs) < 2:
        return
    strap(cl, items[0], y0=0.0)
    y1 = snap(levels().na0 - rule("Gat_d"))
    y0 = snap(y1 - rule("Gat_a"))
    if y0 < T.PTAP_ACTIV[1] + rule("Gat_d") - 1e-9:
        raise SkerroError(f"{cl.spec.name}: no room for the INVN poly bar under the NMOS row")
    poly_bar(cl, gs, y0)


def left_column(cl: CellLayout, xs: S, inv: G, d_bus_to: float):
    """The inverter column: X strap from the NMOS drain up to b2; the inverter
    gate contacted on the node level (D bus) and on b1 (D line)."""
    L = levels()
    strap(cl, xs)
    # the strap runs up beside the contacts, stepped toward the edge so that
    # it clears the end cap of the b1 line starting on the inverter gate
    w = rule("M1_a") / 2
    x = min(xs.x, inv.x - endcap_x() - rule("M1_b") - w)
    if x - w < m1_edge() - 1e-9:
        raise SkerroError(f"{cl.spec.name}: no room for the X strap at the cell edge")
    vline(cl, x, xs.conts[0] - rule("M1_c1"), L.b2[1])
    x_via_spot(cl, x - w, x - w + via_spot_width())
    poly_contact(cl, inv, L.node_cont, m1=False)
    hband(cl, inv.x, d_bus_to, L.node, ends=(False, True))
    poly_contact(cl, inv, L.b1_cont)


def via_spot_width() -> float:
    """Width of a Metal1 spot that holds a Via1 with its end caps along y."""
    return rule("V1_a") + 2 * rule("V1_c")


def x_via_spot(cl: CellLayout, x0: float, x1: float):
    """The X strap widened on the pad level to hold the Via1 of X's Metal2 bar
    (skerro.layout.domino_pins): the input pads start beyond the inverter
    column, and the inverter's node and b1 lines end short of the strap, so
    the pad level beside it is free (the kit DRC of every style holds it)."""
    cl.pin("X", x0, T.PAD_LEVEL[0], x1, T.PAD_LEVEL[1])


def inverter_pmos(cl: CellLayout, xs: S, inv: G, n_fingers: int) -> Island:
    """PMOS island A over the left zone: X | INVP | VDD | INVP | X ... with the
    first finger on the inverter column's poly and the others joined to it by
    a poly bar above the Activ.  Returns the island (placed and drawn)."""
    L = levels()
    items = [S("X", "b2", h="max")]
    for k in range(n_fingers):
        items.append(G("INVP", gap=inv.x - xs.x if k == 0 else None))
        items.append(S("VDD" if k % 2 == 0 else "X", "up" if k % 2 == 0 else "b2", h="max"))
    isl = Island("p", items, L.pa0, "inv")
    place(cl, isl, xs.x)
    if abs(items[1].x - inv.x) > 1e-6:
        raise SkerroError(f"{cl.spec.name}: PMOS inverter finger off the inverter column")
    draw_island(cl, isl)
    gates = [i for i in items if isinstance(i, G)]
    top = isl.y0 + gates[0].w
    if top > L.pa_max_bar + 1e-9:
        raise SkerroError(f"{cl.spec.name}: INVP W={gates[0].w} leaves no room for its poly bar")
    if len(gates) > 1:
        poly_bar(cl, gates, snap_up(top + rule("Gat_d")))
    # the inverter column's line joins the first finger
    extend_gate(cl, inv, inv.poly[0], gates[0].poly[0])
    for s in items:
        if isinstance(s, S):
            if s.net == "VDD":
                strap(cl, s, y1=T.HEIGHT)
            else:
                strap(cl, s, flush_bottom=True)
    return isl


def _resolve_isl_h(cl, isl: Island):
    ws = [cl.spec.device(i.dev).w for i in isl.items if isinstance(i, G)]
    for i in isl.items:
        if isinstance(i, S) and i.h == "isl":
            i.h = max(ws)


def d_riser(cl: CellLayout, d: S):
    """D from the b1 line up to the PMOS D strip's contacts."""
    L = levels()
    strap(cl, d, y0=L.b1[0])


def b1_pad_pin(cl: CellLayout, name: str, g: G, lo: float, hi: float):
    """A pin pad on b1 over gate g's contact, grown down to hold the track below
    and stretched right to hold a Metal2 track."""
    L = levels()
    poly_contact(cl, g, L.b1_cont, m1=False)
    y0, y1 = L.b1_pad_lo, L.b1_pad_hi
    (a, b), = track_pads([g.x], lo, hi, y1 - y0, cont_half=endcap_x())
    cl.pin(name, a, y0, b, y1)


def right_edge(*islands) -> float:
    return max(i.x1 for i in islands) + rule("Act_b") / 2


def domino_layout(cl: CellLayout, fanin: int | None = None, footed: bool | None = None):
    """Lay out a domino cell; the style comes from cl.spec.notes['style']."""
    notes = cl.spec.notes or {}
    style = notes.get("style")
    n = fanin or notes.get("fanin")
    from .domino_lck import lck
    from .domino_styles import ck, df, ftd, sfld
    fn = {"sfld": sfld, "ftd": ftd, "ck": ck, "df": df, "lck": lck}.get(style)
    if fn is None:
        raise SkerroError(f"{cl.spec.name}: unknown domino style {style!r}")
    fn(cl, n)
    from .domino_pins import metal2_pins
    metal2_pins(cl)


def _n_invp(cl) -> int:
    return cl.spec.device("INVP").nf


class _Reach(SkerroError):
    """An island shifted to an x left of where it can start (dx: by how much)."""
    def __init__(self, text: str, dx: float):
        super().__init__(text)
        self.dx = dx


def _island(cl, items, y0, x_first, name="", at: tuple | None = None) -> Island:
    """Place (optionally shifted so that item at[0] sits at x at[1]) and draw."""
    isl = Island("p", items, y0, name)
    _resolve_isl_h(cl, isl)
    place(cl, isl, x_first)
    if at is not None:
        dx = snap(at[1] - at[0].x)
        if dx < -1e-9:
            raise _Reach(f"{cl.spec.name}: island {name} cannot reach x={at[1]}", -dx)
        for it in items:
            it.x = snap(it.x + dx)
    draw_island(cl, isl)
    top = max(s.top for s in items if isinstance(s, S))
    if top > levels().pa_max + 1e-9:
        raise SkerroError(f"{cl.spec.name}: PMOS island {name} too tall ({top:.3f})")
    return isl


def keeper_pre_islands(cl: CellLayout, x_first: float, d_at: float | None = None,
                       pre_at: float | None = None, keep="KEEP", pre="PRE"):
    """PMOS islands B and C beside the inverter:

    B, raised: VDD | KEEP | D.  The keeper's gate is contacted on b2 (the X
    line ends there); the D strip takes the riser from b1 (d_at: its x).
    C, full PMOS height: D | PRE | VDD | PRE | D ... (PRE's fingers, joined by
    a poly bar above the Activ): the precharge device is what sets the
    precharge delay, and a raised island holds 0.51 um, C 0.88 um a finger.
    C's D strips join B's on b2, right of the keeper's contact (pre_at: the
    first PRE finger's x).  Returns (B, C, keeper gate, B's D strip, PRE gates)."""
    L = levels()
    hs = half_strip()
    rg = snap_up(endcap_x() + rule("M1_b") + rule("M1_a") / 2)
    h_up = snap_up(L.up_cont + rule("Cnt_a") + rule("Cnt_c") - L.pa0r)   # one contact above b2
    g_k = G(keep)
    h = max(h_up, cl.spec.device(keep).w)
    b_items = [S("VDD", "up", h=h), g_k, S("D", "all", h=h, gap=rg)]
    pb = _island(cl, b_items, L.pa0r, x_first, "keep", at=(b_items[2], d_at) if d_at is not None else None)
    poly_contact(cl, g_k, L.b2_cont)
    gates = []
    c_items = [S("D", "b2", h="isl")]
    for k in range(cl.spec.device(pre).nf):
        g = G(pre)
        gates.append(g)
        c_items += [g, S("VDD", "up", h="isl") if k % 2 == 0 else S("D", "b2", h="isl")]
    pc = _island(cl, c_items, L.pa0, pb.x1 + rule("Act_b") + hs, "pre",
                 at=(gates[0], pre_at) if pre_at is not None else None)
    top = L.pa0 + cl.spec.device(pre).w
    if len(gates) > 1:
        if top > L.pa_max_bar + 1e-9:
            raise SkerroError(f"{cl.spec.name}: {pre} W={cl.spec.device(pre).w} leaves no room for its poly bar")
        poly_bar(cl, gates, snap_up(top + rule("Gat_d")))
    for isl in (pb, pc):
        for st in isl.items:
            if isinstance(st, S) and st.net == "VDD":
                strap(cl, st, y1=T.HEIGHT)
    ds = [st for st in c_items if isinstance(st, S) and st.net == "D"]
    for st in ds:
        strap(cl, st, flush_bottom=True)
    dB = b_items[2]
    cl.m1(dB.x - rule("M1_a") / 2, L.b2[0], ds[-1].x + endcap_x(), L.b2[1])
    return pb, pc, g_k, dB, gates
