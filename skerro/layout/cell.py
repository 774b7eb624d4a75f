"""klayout.db primitives shared by every Skerro cell.

A cell is drawn as a row of *columns* (OpenRAM-style: one shared base, a small
generator per gate).  A column is either a contacted diffusion strip or a gate.
Each column may carry an NMOS part and a PMOS part; consecutive columns with a
part in the same row form one Activ island with shared diffusion.  The frame
(rails, well ties, NWell, pSD, boundary) comes from `skerro.template`; every
spacing comes from the kit's rule table via `skerro.tech`.

Wiring is Metal1 only, on the template's levels (foot bus, node level, pad
level) and in vertical straps over the strips, so every Metal2 track over the
cell stays free for the router.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import template as T
from ..tech import LAYERS, rule
from ..errors import SkerroError

DBU = 0.001


def um(v: float) -> int:
    return int(round(v / DBU))


@dataclass
class Strip:
    """A contacted diffusion strip; n/p name the net in that row (None: no diffusion)."""
    n: str | None = None
    p: str | None = None
    gap: float = T.GATE_TO_STRIP   # distance from the previous column's centre
    x: float = 0.0


@dataclass
class Gate:
    """A poly gate; n/p name the device (from the cell's device table) in that row."""
    n: str | None = None
    p: str | None = None
    gap: float = T.GATE_TO_STRIP
    x: float = 0.0
    net: str = ""
    l: float = 0.13


@dataclass
class CellLayout:
    spec: object                      # CellSpec
    ly: db.Layout = field(init=False)
    top: db.Cell = field(init=False)
    width: float = 0.0
    pins: dict = field(default_factory=dict)   # name -> list[(x0,y0,x1,y1)]
    cols: list = field(default_factory=list)

    def __post_init__(self):
        self.ly = db.Layout()
        self.ly.dbu = DBU
        self.top = self.ly.create_cell(self.spec.name)
        self._layer = {name: self.ly.layer(*ld) for name, ld in LAYERS.items()}

    # ---------------------------------------------------------------- shapes
    def box(self, layer: str, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.top.shapes(self._layer[layer]).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))

    def m1(self, x0, y0, x1, y1):
        self.box("Metal1", x0, y0, x1, y1)

    def cont(self, xc, yc):
        h = rule("Cnt_a") / 2
        self.box("Cont", xc - h, yc - h, xc + h, yc + h)

    def hline(self, x0, x1, level):
        """A Metal1 run on a template level between two column centres (x0, x1)."""
        w = rule("M1_a") / 2
        self.m1(min(x0, x1) - w, level[0], max(x0, x1) + w, level[1])

    def vline(self, x, y0, y1):
        w = rule("M1_a") / 2
        self.m1(x - w, min(y0, y1), x + w, max(y0, y1))

    def pin(self, name: str, x0, y0, x1, y1):
        """A signal pin: Metal1 + Metal1.pin, and one Metal1.text label."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.m1(x0, y0, x1, y1)
        self.box("Metal1.pin", x0, y0, x1, y1)
        first = name not in self.pins
        self.pins.setdefault(name, []).append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
        if first:
            t = db.Text(name, db.Trans(db.Vector(um((x0 + x1) / 2), um((y0 + y1) / 2))))
            self.top.shapes(self._layer["Metal1.text"]).insert(t)

    # ------------------------------------------------------------- placement
    def place(self, cols: list) -> list:
        """Give every column its x; the first strip's Activ edge sits EDGE_MARGIN in."""
        half = rule("Cnt_a") / 2 + rule("Cnt_c")
        x = T.EDGE_MARGIN + half
        for i, c in enumerate(cols):
            if i:
                x += c.gap
            c.x = round(x, 3)
        self.cols = cols
        return cols

    def finish_width(self, extra_right: float = 0.0):
        last = max(c.x for c in self.cols) + rule("Cnt_a") / 2 + rule("Cnt_c")
        self.width = T.cell_width(last + T.EDGE_MARGIN + extra_right)

    # --------------------------------------------------------------- devices
    def _dev(self, name):
        return self.spec.device(name) if name else None

    def rows(self):
        """Draw Activ islands and gate poly for both rows; return gate y-spans."""
        half = rule("Cnt_a") / 2 + rule("Cnt_c")
        for row in ("n", "p"):
            y0 = T.NMOS_Y0 if row == "n" else T.PMOS_Y0
            ymax = T.NMOS_Y1 if row == "n" else T.PMOS_Y1
            for i, c in enumerate(self.cols):
                part = getattr(c, row)
                if part is None:
                    continue
                if isinstance(c, Gate):
                    d = self._dev(part)
                    if y0 + d.w > ymax + 1e-9:
                        raise SkerroError(f"{self.spec.name}: {d.name} W={d.w} exceeds the row")
                    left, right = self.cols[i - 1], self.cols[i + 1]
                    if getattr(left, row) is None or getattr(right, row) is None:
                        raise SkerroError(f"{self.spec.name}: gate {part} lacks a strip beside it")
                    # source/drain extension Act.c past the poly even where the
                    # strip beside it is lower
                    ext = d.l / 2 + rule("Act_c")
                    self.box("Activ", min(left.x, c.x - ext), y0, max(right.x, c.x + ext), y0 + d.w)
                else:
                    h = self.strip_height(i, row)
                    self.box("Activ", c.x - half, y0, c.x + half, y0 + h)
        # gate poly: one vertical line per gate column through the rows it has
        for c in self.cols:
            if not isinstance(c, Gate):
                continue
            ys = []
            for row in ("n", "p"):
                d = self._dev(getattr(c, row))
                if d:
                    y0 = T.NMOS_Y0 if row == "n" else T.PMOS_Y0
                    ys += [y0 - rule("Gat_c"), y0 + d.w + rule("Gat_c")]
                    c.l = d.l
            c.poly = [min(ys), max(ys)]
            self._gate_poly(c)

    def _gate_poly(self, c):
        self.box("GatPoly", c.x - c.l / 2, c.poly[0], c.x + c.l / 2, c.poly[1])

    def strip_height(self, i, row):
        hs = []
        for j in (i - 1, i + 1):
            if 0 <= j < len(self.cols) and isinstance(self.cols[j], Gate):
                d = self._dev(getattr(self.cols[j], row))
                if d:
                    hs.append(d.w)
        if not hs:
            raise SkerroError(f"{self.spec.name}: strip at x={self.cols[i].x} has no gate")
        # the lower neighbour sets it: a strip taller than a gate beside it
        # would come closer than Gat.d to that gate's poly
        return min(hs)

    def strip(self, i, row, where="all", to=None):
        """Contact strip column i in a row and strap it.

        where: 'low', 'high' or 'all' (which part of the strip gets contacts);
        to: 'rail' (VSS/VDD), a y value, or a template level tuple to reach.
        Returns the strap's (y0, y1).
        """
        c = self.cols[i]
        ya = T.NMOS_Y0 if row == "n" else T.PMOS_Y0
        h = self.strip_height(i, row)
        enc, cw, cs = rule("Cnt_c"), rule("Cnt_a"), rule("Cnt_b")
        lo, hi = ya + enc, ya + h - enc
        if row == "n" and where == "low":
            lo = max(lo, T.NMOS_CONT_LOW)
        if row == "n" and where == "high":
            lo = max(lo, T.NMOS_CONT_HIGH)
        n = max(1, int((hi - lo + cs + 1e-9) // (cw + cs)))
        if where in ("low", "high"):
            n = 1
        if where == "high" or (row == "p" and where == "top"):
            start = hi - cw - (n - 1) * (cw + cs)
        else:
            start = lo
        if start + cw > hi + 1e-9 or start < ya + enc - 1e-9:
            raise SkerroError(f"{self.spec.name}: no room for a contact in strip x={c.x}")
        ys = [round(start + k * (cw + cs), 3) for k in range(n)]
        for y in ys:
            self.cont(c.x, y + cw / 2)
        e = rule("M1_c1")
        y0, y1 = ys[0] - e, ys[-1] + cw + e
        if to == "rail":
            if row == "n":
                y0 = 0.0
            else:
                y1 = T.HEIGHT
        elif isinstance(to, tuple):
            y0, y1 = min(y0, to[0]), max(y1, to[1])
        elif to is not None:
            y0, y1 = min(y0, to), max(y1, to)
        self.vline(c.x, y0, y1)
        return (y0, y1)

    def poly_contact(self, i, cont_y, pad=True):
        """A contact on gate column i's poly with its bottom at cont_y; extends the poly to it.

        pad=True draws the Metal1 pad (cont plus end caps); returns the pad box.
        """
        c = self.cols[i]
        cw, pe = rule("Cnt_a"), rule("Cnt_d")
        self.box("GatPoly", c.x - cw / 2 - pe, cont_y - pe, c.x + cw / 2 + pe, cont_y + cw + pe)
        # join the pad to the gate line
        y0, y1 = min(c.poly[0], cont_y), max(c.poly[1], cont_y + cw)
        if (y0, y1) != tuple(c.poly):
            c.poly = [y0, y1]
            self._gate_poly(c)
        self.cont(c.x, cont_y + cw / 2)
        e = rule("M1_c1")
        b = (c.x - cw / 2, cont_y - e, c.x + cw / 2, cont_y + cw + e)
        if pad:
            self.m1(*b)
        return b

    def poly_bar(self, i, j, cont_y):
        """Poly joining gate columns i..j beside a contact level (fingers of one gate)."""
        pe = rule("Cnt_d")
        cw = rule("Cnt_a")
        a, b = self.cols[i], self.cols[j]
        self.box("GatPoly", a.x, cont_y - pe, b.x, cont_y + cw + pe)
        for c in self.cols[i:j + 1]:
            if isinstance(c, Gate):
                y0, y1 = min(c.poly[0], cont_y - pe), max(c.poly[1], cont_y + cw + pe)
                c.poly = [y0, y1]
                self._gate_poly(c)

    # ----------------------------------------------------------------- frame
    def frame(self):
        """Rails with their well ties, NWell, pSD and the prBoundary."""
        W = self.width
        if W <= 0:
            raise SkerroError(f"{self.spec.name}: width not set")
        # rails (Metal1 + pin), the kit's way: power pins on Metal1.pin as well
        for name, (y0, y1) in (("VSS", T.VSS_RAIL), ("VDD", T.VDD_RAIL)):
            self.m1(0, y0, W, y1)
            self.box("Metal1.pin", 0, y0, W, y1)
            self.pins.setdefault(name, []).append((0.0, y0, W, y1))
            t = db.Text(name, db.Trans(db.Vector(um(W / 2), um((y0 + y1) / 2))))
            self.top.shapes(self._layer["Metal1.text"]).insert(t)
        # well ties, full width, contacted once a site
        self.box("Activ", 0, T.PTAP_ACTIV[0], W, T.PTAP_ACTIV[1])
        self.box("Activ", 0, T.NTAP_ACTIV[0], W, T.NTAP_ACTIV[1])
        self.box("pSD", -T.PSD_X_OVERHANG, T.PTAP_PSD[0], W + T.PSD_X_OVERHANG, T.PTAP_PSD[1])
        n = round(W / T.TAP_CONT_PITCH)
        for k in range(n):
            x = T.TAP_CONT_OFFSET + k * T.TAP_CONT_PITCH
            self.cont(x, 0.0)
            self.cont(x, T.HEIGHT)
        self.box("NWell", -T.NWELL_X_OVERHANG, T.NWELL_Y[0], W + T.NWELL_X_OVERHANG, T.NWELL_Y[1])
        self.box("pSD", -T.PSD_X_OVERHANG, T.PSD_PMOS_Y[0], W + T.PSD_X_OVERHANG, T.PSD_PMOS_Y[1])
        self.box("prBoundary", 0, 0, W, T.HEIGHT)

    # ---------------------------------------------------------------- output
    def grow_pins(self):
        """Put all Metal1 joined to a pin shape on Metal1.pin as well.

        The routed block showed why: a 0.16 um pin strap whose same-net
        drain straps went to the LEF as OBS left the router no room for a
        Via1 landing pad (DRT-0073).  With the whole joined Metal1 in the
        pin, as the kit's LEF does for its outputs, the router may land
        anywhere on the net's metal.
        """
        m1 = db.Region(self.top.shapes(self._layer["Metal1"])).merged()
        pin_layer = self.top.shapes(self._layer["Metal1.pin"])
        grown = m1.interacting(db.Region(pin_layer))
        pin_layer.clear()
        pin_layer.insert(grown)

    def write(self, path: Path):
        self.grow_pins()
        from ..fsutil import atomic_path
        with atomic_path(path) as tmp:      # unique temp: two builds of a cell at once
            self.ly.write(str(tmp))


def input_gate_pins(cl: CellLayout, gate_idx: list[int], names: list[str]):
    """Vertical input pin strips over gates from the pad level up toward VDD.

    Each strip is PIN_STRIP_WIDTH wide and shifted (within what still covers
    the poly contact) so that it contains a Metal2 track.  Returns nothing;
    raises if a strip cannot reach a track (the placement must be fixed).
    """
    for i, name in zip(gate_idx, names):
        c = cl.cols[i]
        cl.poly_contact(i, T.PAD_CONT_Y, pad=False)
        x0, x1 = pin_span(c.x)
        cl.pin(name, x0, T.PAD_LEVEL[0], x1, T.PIN_Y_MAX)


def pin_span(xc: float) -> tuple[float, float]:
    """x-span of a PIN_STRIP_WIDTH strip over a gate at xc that holds a Metal2 track."""
    half = T.PIN_STRIP_WIDTH / 2
    slack = half - rule("Cnt_a") / 2     # how far the strip may shift and still cover the contact
    k = round(xc / T.M2_PITCH)
    g = k * T.M2_PITCH
    s = max(-slack, min(slack, g - xc))
    x0, x1 = xc + s - half, xc + s + half
    if not (x0 + 0.01 <= g <= x1 - 0.01):
        raise SkerroError(f"pin strip at x={xc:.3f} cannot reach a Metal2 track")
    return round(x0, 3), round(x1, 3)


def place_input_gates(start_x: float, n: int, pitch_min: float) -> list[float]:
    """Gate centres from start_x on, at least pitch_min apart, whose pin strips
    each reach a Metal2 track and keep M1 spacing to the previous strip."""
    xs = []
    x = start_x
    space = rule("M1_b")
    for _ in range(n):
        while True:
            try:
                x0, _ = pin_span(x)
                if xs:
                    _, px1 = pin_span(xs[-1])
                    if x0 - px1 < space - 1e-9:
                        raise SkerroError("")
                break
            except SkerroError:
                x = round(x + 0.005, 3)
        xs.append(round(x, 3))
        x = round(x + pitch_min, 3)
    return xs
