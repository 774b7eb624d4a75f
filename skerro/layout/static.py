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

The generator is four modules, one idea each:
  static_columns  `Diff`, `Gate` and the vertical frame numbers they all share;
  static (here)   the column checks, placement, devices and supply straps,
                  the driver `static_layout` and its route cache;
  static_route    the routing resources, their conflicts and the negotiated-
                  congestion Metal1/Metal2 router (pins' access included);
  static_emit     drawing the routed result: notch fill, minimum areas and a
                  final self-check of the drawn layers.
`StaticCell` joins them (the router and the emitter are its mixins); cell
files import `Diff`, `Gate` and `static_layout` from here.

Where routing or the clean-up fails, half a site is added at the trouble
spot and the cell is placed and routed again.  The result is cached under
build/route_cache, keyed by a hash of everything it depends on (the source of
all four modules among it).

Metal2 inside these cells is obstruction in their LEF (skerro.lef).
"""
from __future__ import annotations

import os
import re
from collections import defaultdict

import klayout.db as db

from .. import template as T
from ..errors import SkerroError
from .cell import CellLayout
from .static_columns import N_TOP_MAX, N_Y0, P_TOP_MAX, P_Y0, SUPPLIES, Diff, Gate, R, nm
from .static_emit import StaticEmit
from .static_route import Res, RouteFailed, StaticRouter

# the public names: cell files import Diff, Gate and static_layout from here
__all__ = ["Diff", "Gate", "RouteFailed", "StaticCell", "static_layout"]


# ------------------------------------------------------------------ the cell
class StaticCell(StaticRouter, StaticEmit):
    """One cell's columns, placed and drawn as devices; routed and drawn as metal by
    the two mixins."""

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
    """Everything the result depends on: the generator's four modules and the
    primitives they use, the template, the kit rule values, the cell's devices
    and pins and its column list."""
    import hashlib
    import inspect
    from .. import tech
    from . import cell as cellmod
    from . import static_columns, static_emit, static_route
    h = hashlib.sha256()
    # a module left out here would let an edit of it reuse stale routes
    # (tests/test_pixel.py checks that every skerro/layout/static*.py is in)
    for mod in (__import__(__name__, fromlist=["x"]), static_columns, static_route, static_emit,
                cellmod, T, tech):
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
        # a hull alone would fill a polygon's holes (a Metal1 ring of one net in
        # skr_cntbit_x1 came back from the cache closed): keep them, joined to
        # the hull by cut lines
        shapes[lname] = [[[p.x, p.y] for p in poly.resolved_holes().each_point_hull()] for poly in reg.each()]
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
