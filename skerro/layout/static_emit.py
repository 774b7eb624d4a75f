"""Drawing a routed static cell (skerro.layout.static) and cleaning it up.

The fixed shapes and the routed resources are merged per net and layer;
same-net gaps below the spacing rule are filled and small Metal1/Metal2
islands grown to the kit's minimum area; only then is anything drawn, with
each pin on the Metal1 island that holds its track crossing.  A final check
repeats the spacing, width and area rules on the drawn layers.  A gap or an
island that cannot be fixed raises `RouteFailed` at its x, so that the driver
adds room there and routes again.

Separate from the router because it works on drawn polygons (klayout Regions),
not on the routing graph, and needs only the router's result (`paths`, `res`)
with the cell's `fixed` shapes, `pin_nets` and `width`.  `StaticEmit` is a
mixin of `StaticCell`.
"""
from __future__ import annotations

import math
import os
from collections import defaultdict

import klayout.db as db

from .. import template as T
from ..tech import rule
from .static_columns import R, nm
from .static_route import RouteFailed


def _um(b: db.Box) -> str:
    return f"({b.left / 1000:.3f},{b.bottom / 1000:.3f})-({b.right / 1000:.3f},{b.top / 1000:.3f})"


class StaticEmit:
    """Emit, notch fill, minimum-area growth and self-check of a routed
    `StaticCell` (a mixin: the module docstring says what it needs)."""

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
