"""LEF views of Skerro cells, taken from the layout (GDS), not from the generator.

`write_lef(name)` reads build/gds/<name>.gds (building it if missing) and
describes what is drawn there:

* SIZE from the prBoundary (189/4);
* every pin of the CellSpec: its ports are the merged Metal1.pin (8/2)
  polygons that hold a Metal1.text (8/25) label of the pin's name,
  decomposed into rectangles; DIRECTION and USE come from the CellSpec;
  VDD/VSS get SHAPE ABUTMENT;
* OBS on Via1: every Via1 (19/0) cut of the cell, so a block router keeps its
  own vias at Via1 spacing from them;
* OBS on Metal1: all Metal1 (8/0) outside the pin shapes.  The buffer cells
  wire on Metal1 only, so Metal2 and up stay free over them; the domino cells'
  only Metal2 is their pins' own access bars (PORT, below); the pixel cells
  (skerro.layout.static) also wire on Metal2, and all their Metal2 (10/0) but
  the pins' own is OBS on Metal2 (its Via1 lies under that Metal2);
* ANTENNAGATEAREA / ANTENNADIFFAREA per signal pin, from a small connectivity
  trace in the layout: Metal1 - Cont - GatPoly / source-drain Activ (and
  Metal1 - Via1 - Metal2 where a cell has Metal2).

The form follows the kit's `sg13g2_stdcell.lef` (VERSION 5.7, BUSBITCHARS,
DIVIDERCHAR, CLASS CORE, SYMMETRY X Y, SITE CoreSite).  Coordinates are written
with 3 decimals, antenna areas with 4 (um^2, as the kit writes them; 3 would
round a 0.13 x 0.42 gate).

`check_lef_against_gds` parses a LEF back and compares it with the GDS;
`pin_grid_problems` checks that every signal pin holds a Metal1/Metal2 track
crossing so the router can reach it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import CELLS_DIR
from . import template as T
from .errors import SkerroError
from .fsutil import write_atomic as _atomic_write
from .tech import LAYERS, rule

SUPPLY_SHAPE = {"POWER", "GROUND"}
PIN_MARGIN = 0.01          # um: a track crossing must lie this far inside a pin


def _f(v: float) -> str:
    s = f"{v:.3f}"
    return "0.000" if s == "-0.000" else s


def _a(v: float) -> str:
    return f"{v:.4f}"


# ------------------------------------------------------------------ GDS side
@dataclass
class GdsView:
    """What the LEF needs from a cell's GDS, in database units (dbu)."""
    name: str
    dbu: float
    boundary: db.Box
    metal1: db.Region
    pin_shapes: db.Region                        # all of Metal1.pin, merged
    pins: dict[str, db.Region] = field(default_factory=dict)   # label -> its pin polygons
    unlabelled: db.Region = field(default_factory=db.Region)
    layout: db.Layout | None = None
    top: db.Cell | None = None

    def layer_region(self, lname: str) -> db.Region:
        li = self.layout.find_layer(*LAYERS[lname])
        if li is None:
            return db.Region()
        r = db.Region(self.top.begin_shapes_rec(li))
        r.merge()
        return r


def read_gds(gds: Path | str, name: str) -> GdsView:
    gds = Path(gds)
    if not gds.is_file():
        raise SkerroError(f"{name}: GDS not found: {gds}")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # klayout raises RuntimeError with a multi-line text
        raise SkerroError(f"{name}: cannot read {gds}: {str(e).splitlines()[0]}")
    top = ly.cell(name)
    if top is None:
        raise SkerroError(f"{name}: {gds} has no cell named {name}")

    def region(lname):
        li = ly.find_layer(*LAYERS[lname])
        if li is None:
            return db.Region()
        r = db.Region(top.begin_shapes_rec(li))
        r.merge()
        return r

    bnd = region("prBoundary")
    if bnd.count() != 1 or not bnd.is_box():
        raise SkerroError(f"{name}: prBoundary {LAYERS['prBoundary']} must be one box, found {bnd.count()} polygon(s)")
    boundary = bnd.bbox()
    if boundary.left != 0 or boundary.bottom != 0:
        raise SkerroError(f"{name}: prBoundary does not start at the origin ({boundary})")
    metal1 = region("Metal1")
    pin_shapes = region("Metal1.pin")
    li_t = ly.find_layer(*LAYERS["Metal1.text"])
    texts = []
    if li_t is not None:
        it = top.begin_shapes_rec(li_t)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                texts.append((t.string, db.Point(t.x, t.y)))
            it.next()
    pins: dict[str, db.Region] = {}
    unlabelled = db.Region()
    for poly in pin_shapes.each():
        names = sorted({s for s, p in texts if poly.inside(p)})
        if not names:
            unlabelled.insert(poly)
        if len(names) > 1:
            raise SkerroError(f"{name}: one Metal1.pin shape carries labels {names}")
        for s in names:
            pins.setdefault(s, db.Region()).insert(poly)
    for r in pins.values():
        r.merge()
    return GdsView(name, ly.dbu, boundary, metal1, pin_shapes, pins, unlabelled, ly, top)


def region_rects(region: db.Region, what: str = "") -> list[db.Box]:
    """A merged Manhattan region as rectangles: horizontal slabs, joined
    vertically where equal in x, sorted.  Deterministic for a given region."""
    r = region.merged()
    slabs = []
    for poly in r.each():
        for tr in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not tr.is_box():
                raise SkerroError(f"non-Manhattan shape {what} at {tr.bbox()}: LEF RECTs need Manhattan")
            slabs.append(tr.bbox())
    # join slabs stacked on each other with the same x-span
    slabs.sort(key=lambda b: (b.left, b.right, b.bottom))
    out: list[db.Box] = []
    for b in slabs:
        if out and out[-1].left == b.left and out[-1].right == b.right and out[-1].top == b.bottom:
            out[-1] = db.Box(b.left, out[-1].bottom, b.right, b.top)
        else:
            out.append(b)
    out.sort(key=lambda b: (b.bottom, b.left, b.top, b.right))
    return out


def _regions_of(layout_view: GdsView):
    g = layout_view
    poly = g.layer_region("GatPoly")
    activ = g.layer_region("Activ")
    cont = g.layer_region("Cont")
    sd = (activ - poly).merged()
    cont_poly = cont & poly
    cont_sd = cont.not_interacting(poly) & activ
    return poly, activ, sd, cont_poly, cont_sd


def antenna_areas(g: GdsView, pin: str) -> tuple[float, float]:
    """(gate area, diffusion area) in um^2 connected to a pin's Metal1.

    Trace: the Metal1 polygons touching the pin shapes, GatPoly through
    contacts on poly, source/drain Activ (Activ outside GatPoly) through
    contacts on Activ, and back up to Metal1, until nothing new joins.
    """
    poly, activ, sd, cont_poly, cont_sd = _regions_of(g)
    m1 = g.metal1.merged()
    # cells that wire inside on Metal2 (pixel cells): Metal1 - Via1 - Metal2 too
    m2, via1 = g.layer_region("Metal2"), g.layer_region("Via1")
    net_m1 = m1.interacting(g.pins[pin])
    net_poly = db.Region()
    net_sd = db.Region()
    while True:
        n_poly = poly.interacting(cont_poly.interacting(net_m1))
        n_sd = sd.interacting(cont_sd.interacting(net_m1))
        n_m2 = m2.interacting(via1.interacting(net_m1))
        n_m1 = (m1.interacting(cont_poly.interacting(n_poly))
                + m1.interacting(cont_sd.interacting(n_sd))
                + m1.interacting(via1.interacting(n_m2)) + net_m1).merged()
        if (n_m1.count() == net_m1.count() and n_poly.count() == net_poly.count()
                and n_sd.count() == net_sd.count()):
            break
        net_m1, net_poly, net_sd = n_m1, n_poly, n_sd
    a2 = g.dbu * g.dbu
    gate = (net_poly & activ).area() * a2
    diff = net_sd.area() * a2
    return gate, diff


def pin_metal2(g: GdsView, pin: str) -> db.Region:
    """The Metal2 joined to a pin's Metal1 through Via1 (merged)."""
    m2, via1 = g.layer_region("Metal2").merged(), g.layer_region("Via1")
    return m2.interacting(via1.interacting(g.pins[pin]))


# ------------------------------------------------------------------ writer
def gds_file(name: str) -> Path:
    from .build import build_gds, gds_path
    p = gds_path(name)
    if not p.is_file():
        build_gds(name)
    return p


def lef_path(name: str) -> Path:
    return CELLS_DIR / name / f"{name}.lef"


def _spec(name: str):
    from .cellspec import load
    return load(name).CELL


def header() -> list[str]:
    return ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '']


def site_block() -> list[str]:
    return [f"SITE {T.SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY Y ;",
            f"  SIZE {_f(T.SITE_WIDTH)} BY {_f(T.HEIGHT)} ;", f"END {T.SITE_NAME}", ""]


def macro_lines(name: str, gds: Path | str | None = None) -> list[str]:
    spec = _spec(name)
    g = read_gds(gds if gds is not None else gds_file(name), name)
    d = g.dbu
    W, H = g.boundary.width() * d, g.boundary.height() * d
    if abs(H - T.HEIGHT) > 1e-6:
        raise SkerroError(f"{name}: prBoundary height {H:.3f} is not the row height {T.HEIGHT}")
    spec_names = [p.name for p in spec.pins]
    extra = sorted(set(g.pins) - set(spec_names))
    if extra:
        raise SkerroError(f"{name}: Metal1.pin labels {extra} are not pins of the CellSpec")
    if not g.unlabelled.is_empty():
        raise SkerroError(f"{name}: Metal1.pin shape without a label at {g.unlabelled.bbox()}")
    L = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
         f"  SIZE {_f(W)} BY {_f(H)} ;", "  SYMMETRY X Y ;", f"  SITE {T.SITE_NAME} ;"]
    for p in spec.pins:
        if p.name not in g.pins:
            raise SkerroError(f"{name}: pin {p.name} has no labelled Metal1.pin shape in the GDS")
        L += [f"  PIN {p.name}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;"]
        if p.use in SUPPLY_SHAPE:
            L.append("    SHAPE ABUTMENT ;")
        else:
            gate, diff = antenna_areas(g, p.name)
            if gate > 0:
                L += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_a(gate)} LAYER Metal1 ;"]
            if diff > 0:
                L.append(f"    ANTENNADIFFAREA {_a(diff)} LAYER Metal1 ;")
        L += ["    PORT", "      LAYER Metal1 ;"]
        for b in region_rects(g.pins[p.name], f"in pin {p.name} of {name}"):
            L.append(f"        RECT {_f(b.left*d)} {_f(b.bottom*d)} {_f(b.right*d)} {_f(b.top*d)} ;")
        # Metal2 of the pin's own net (a pixel cell's pin wired on through Via1) is
        # part of the port: as OBS it would cover the pin and the router could
        # reach neither (DRT-0073, seen in the check block)
        m2_pin = pin_metal2(g, p.name) if p.use not in SUPPLY_SHAPE else db.Region()
        if not m2_pin.is_empty():
            L.append("      LAYER Metal2 ;")
            for b in region_rects(m2_pin, f"in Metal2 of pin {p.name} of {name}"):
                L.append(f"        RECT {_f(b.left*d)} {_f(b.bottom*d)} {_f(b.right*d)} {_f(b.top*d)} ;")
        L += ["    END", f"  END {p.name}"]
    obs = g.metal1 - g.pin_shapes
    # the rest of a cell's Metal2 (pixel cells wire on it) is obstruction
    obs2 = g.layer_region("Metal2")
    for p in spec.signal_pins:
        obs2 -= pin_metal2(g, p.name)
    # the cell's Via1 cuts, so a block router keeps its own Via1 clear of them
    # (V1.b): a router via beside or half over a cell via failed V1.a, V1.b and
    # M2.c1 in the column block on the platform's tracks
    obs_v1 = g.layer_region("Via1")
    if not obs.is_empty() or not obs2.is_empty() or not obs_v1.is_empty():
        L += ["  OBS"]
        for lname, reg in (("Metal1", obs), ("Via1", obs_v1), ("Metal2", obs2)):
            if reg.is_empty():
                continue
            L.append(f"    LAYER {lname} ;")
            for b in region_rects(reg, f"in {lname} of {name}"):
                L.append(f"      RECT {_f(b.left*d)} {_f(b.bottom*d)} {_f(b.right*d)} {_f(b.top*d)} ;")
        L.append("  END")
    L += [f"END {name}", ""]
    return L


def write_lef(name: str, gds: Path | str | None = None) -> str:
    """The LEF text of one cell (header, macro, END LIBRARY), from its GDS."""
    return "\n".join(header() + macro_lines(name, gds) + ["END LIBRARY", ""])


def merged_lef(names: list[str], with_site: bool = False) -> str:
    """One library LEF for several cells.  The SITE is defined by the kit's
    sg13g2_stdcell.lef, which a block loads too; pass with_site=True for a
    file that must stand alone."""
    L = header() + (site_block() if with_site else [])
    for n in names:
        L += macro_lines(n)
    return "\n".join(L + ["END LIBRARY", ""])


def generate(name: str, out: Path | str | None = None) -> Path:
    """Write cells/<name>/<name>.lef (or `out`) atomically; return the path."""
    path = Path(out) if out is not None else lef_path(name)
    _atomic_write(path, write_lef(name))
    return path


# ------------------------------------------------------------------ reader / check
@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    shape: str = ""
    rects: list = field(default_factory=list)   # (layer, x0, y0, x1, y1)


@dataclass
class LefMacro:
    name: str
    size: tuple | None = None
    pins: dict = field(default_factory=dict)
    obs: list = field(default_factory=list)


def parse_lef(text: str) -> dict[str, LefMacro]:
    """A small LEF reader for what write_lef writes (MACRO, SIZE, PIN, PORT, RECT, OBS)."""
    # tokenise by hand: "END" alone closes PORT/OBS, "END X" closes X
    lines = [ln.split("#", 1)[0] for ln in text.splitlines()]
    toks = " ".join(lines).replace(";", " ; ").split()
    macros: dict[str, LefMacro] = {}
    i = 0
    macro = pin = None
    in_port = in_obs = False
    layer = None

    def until_semi(j):
        k = j
        while k < len(toks) and toks[k] != ";":
            k += 1
        if k == len(toks):
            raise SkerroError(f"LEF: missing ';' after '{' '.join(toks[j:j+4])}'")
        return toks[j:k], k + 1

    def num(s):
        try:
            return float(s)
        except ValueError:
            raise SkerroError(f"LEF: '{s}' is not a number")

    while i < len(toks):
        t = toks[i]
        if t == "MACRO":
            macro = LefMacro(toks[i + 1])
            macros[macro.name] = macro
            i += 2
        elif t == "PIN" and macro is not None and pin is None:
            pin = LefPin(toks[i + 1])
            macro.pins[pin.name] = pin
            i += 2
        elif t in ("PORT",):
            in_port, layer = True, None
            i += 1
        elif t == "OBS":
            in_obs, layer = True, None
            i += 1
        elif t == "SITE" and macro is None:          # library SITE block
            j = toks.index("END", i)
            i = j + 2
        elif t == "END":
            nxt = toks[i + 1] if i + 1 < len(toks) else ""
            if in_port or in_obs:
                in_port = in_obs = False
                i += 1
            elif pin is not None and nxt == pin.name:
                pin = None
                i += 2
            elif macro is not None and nxt == macro.name:
                macro = None
                i += 2
            elif nxt == "LIBRARY":
                i += 2
            else:
                raise SkerroError(f"LEF: unexpected 'END {nxt}'")
        else:
            args, i = until_semi(i + 1)
            if macro is None:
                continue                              # VERSION, BUSBITCHARS, ...
            if t == "SIZE" and pin is None:
                if len(args) != 3 or args[1] != "BY":
                    raise SkerroError(f"LEF: {macro.name}: bad SIZE")
                macro.size = (num(args[0]), num(args[2]))
            elif pin is not None and not in_port:
                if t == "DIRECTION":
                    pin.direction = args[0]
                elif t == "USE":
                    pin.use = args[0]
                elif t == "SHAPE":
                    pin.shape = args[0]
            elif t == "LAYER":
                layer = args[0]
            elif t == "RECT":
                if len(args) != 4:
                    raise SkerroError(f"LEF: {macro.name}: RECT needs 4 numbers")
                r = (layer, *[num(a) for a in args])
                (pin.rects if in_port else macro.obs).append(r)
    return macros


def _rect_region(rects, dbu: float, layer: str = "Metal1") -> db.Region:
    r = db.Region()
    for lyr, x0, y0, x1, y1 in rects:
        if lyr == layer:
            r.insert(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
    r.merge()
    return r


def check_lef_against_gds(lef_text: str, gds_path: Path | str, name: str) -> list[str]:
    """Problems (one line each) between a LEF macro and the cell's GDS; [] if they agree."""
    spec = _spec(name)
    try:
        g = read_gds(gds_path, name)
        macros = parse_lef(lef_text)
    except SkerroError as e:
        return [str(e)]
    if name not in macros:
        return [f"{name}: LEF has no MACRO {name}"]
    m = macros[name]
    d = g.dbu
    out = []
    W, H = g.boundary.width() * d, g.boundary.height() * d
    if m.size is None:
        out.append(f"{name}: LEF has no SIZE")
    elif abs(m.size[0] - W) > d / 2 or abs(m.size[1] - H) > d / 2:
        out.append(f"{name}: LEF SIZE {m.size[0]:.3f} x {m.size[1]:.3f} != prBoundary {W:.3f} x {H:.3f}")
    for p in spec.pins:
        lp = m.pins.get(p.name)
        if lp is None:
            out.append(f"{name}: pin {p.name} missing from the LEF")
            continue
        if lp.direction != p.direction:
            out.append(f"{name}: pin {p.name} DIRECTION {lp.direction or '-'} != spec {p.direction}")
        if lp.use != p.use:
            out.append(f"{name}: pin {p.name} USE {lp.use or '-'} != spec {p.use}")
        if p.use in SUPPLY_SHAPE and lp.shape != "ABUTMENT":
            out.append(f"{name}: supply pin {p.name} lacks SHAPE ABUTMENT")
        other = [r for r in lp.rects if r[0] not in ("Metal1", "Metal2")]
        if other:
            out.append(f"{name}: pin {p.name} has shapes on {sorted({r[0] for r in other})}, "
                       "expected Metal1 (and its own Metal2)")
        gp = g.pins.get(p.name)
        if gp is None:
            out.append(f"{name}: pin {p.name} has no labelled Metal1.pin shape in the GDS")
            continue
        # a pin's Metal2 is exactly the Metal2 its Metal1 reaches through Via1
        own2 = pin_metal2(g, p.name) if p.use not in SUPPLY_SHAPE else db.Region()
        diff_m2 = _rect_region(lp.rects, d, "Metal2") ^ own2
        if not diff_m2.is_empty():
            out.append(f"{name}: pin {p.name} LEF Metal2 differs from the pin's own Metal2 in the GDS "
                       f"(xor area {diff_m2.area()*d*d:.4f} um2 at {_box_um(diff_m2.bbox(), d)})")
        diff = _rect_region(lp.rects, d) ^ gp
        if not diff.is_empty():
            out.append(f"{name}: pin {p.name} LEF RECTs differ from the GDS pin shapes "
                       f"(xor area {diff.area()*d*d:.4f} um2 at {_box_um(diff.bbox(), d)})")
    for extra in sorted(set(m.pins) - {p.name for p in spec.pins}):
        out.append(f"{name}: LEF pin {extra} is not a pin of the CellSpec")
    for extra in sorted(set(g.pins) - {p.name for p in spec.pins}):
        out.append(f"{name}: GDS pin label {extra} is not a pin of the CellSpec")
    if not g.unlabelled.is_empty():
        out.append(f"{name}: GDS has a Metal1.pin shape without a label at {_box_um(g.unlabelled.bbox(), d)}")
    # OBS + pins must be exactly the Metal1 of the layout
    lef_m1 = _rect_region(m.obs, d)
    for lp in m.pins.values():
        lef_m1 += _rect_region(lp.rects, d)
    diff = lef_m1.merged() ^ (g.metal1 + g.pin_shapes).merged()
    if not diff.is_empty():
        out.append(f"{name}: LEF pins + OBS differ from the GDS Metal1 "
                   f"(xor area {diff.area()*d*d:.4f} um2 at {_box_um(diff.bbox(), d)})")
    if any(r[0] not in ("Metal1", "Via1", "Metal2") for r in m.obs):
        out.append(f"{name}: OBS on layers other than Metal1, Via1 and Metal2")
    diff_v1 = _rect_region(m.obs, d, "Via1") ^ g.layer_region("Via1").merged()
    if not diff_v1.is_empty():
        out.append(f"{name}: LEF Via1 OBS differs from the GDS Via1 "
                   f"(xor area {diff_v1.area()*d*d:.4f} um2 at {_box_um(diff_v1.bbox(), d)})")
    lef_m2 = _rect_region(m.obs, d, "Metal2")
    for lp in m.pins.values():
        lef_m2 += _rect_region(lp.rects, d, "Metal2")
    diff2 = lef_m2.merged() ^ g.layer_region("Metal2").merged()
    if not diff2.is_empty():
        out.append(f"{name}: LEF Metal2 OBS + pin Metal2 differ from the GDS Metal2 "
                   f"(xor area {diff2.area()*d*d:.4f} um2 at {_box_um(diff2.bbox(), d)})")
    return out


def _box_um(b: db.Box, d: float) -> str:
    return f"({b.left*d:.3f},{b.bottom*d:.3f})-({b.right*d:.3f},{b.top*d:.3f})"


# ------------------------------------------------------------------ pin access
def pin_grid_problems(name: str, gds: Path | str | None = None) -> list[str]:
    """Signal pins that hold no Metal1-track x Metal2-track crossing at least
    PIN_MARGIN inside the pin shape (tracks: y = k*TRACK_PITCH, x = k*M2_PITCH)
    with the template's Metal2 room around it (`template.pin_metal2_clear`: no
    Metal2 of another net within Mn.b of it), and whose own Metal2 holds no
    Via2 on a Metal2 track either (`own_metal2_on_track`)."""
    spec = _spec(name)
    try:
        g = read_gds(gds if gds is not None else gds_file(name), name)
    except SkerroError as e:
        return [str(e)]
    d = g.dbu
    margin = round(PIN_MARGIN / d)
    px, py = round(T.M2_PITCH / d), round(T.TRACK_PITCH / d)
    hw, hl = (round(v / d) for v in T.pin_metal2_clear())
    space = round(rule("Mn_b") / d)
    m2 = g.layer_region("Metal2").merged()
    out = []
    for p in spec.signal_pins:
        reg = g.pins.get(p.name)
        if reg is None:
            out.append(f"{name}: pin {p.name} has no labelled Metal1.pin shape")
            continue
        foreign = m2 - pin_metal2(g, p.name)

        def room(pt):
            clear = db.Region(db.Box(pt.x - hw, pt.y - hl, pt.x + hw, pt.y + hl)).sized(space - 1)
            return (foreign & clear).is_empty()
        inner = reg.sized(-margin)
        hit = None
        for poly in inner.each():
            b = poly.bbox()
            for kx in range(math.ceil(b.left / px), math.floor(b.right / px) + 1):
                for ky in range(math.ceil(b.bottom / py), math.floor(b.top / py) + 1):
                    pt = db.Point(kx * px, ky * py)
                    if poly.inside(pt) and room(pt):
                        hit = pt
                        break
                if hit:
                    break
            if hit:
                break
        if hit is None and own_metal2_on_track(g, p.name):
            continue
        if hit is None:
            out.append(f"{name}: pin {p.name} holds no Metal1/Metal2 track crossing "
                       f"{PIN_MARGIN} um inside with Metal2 room around it "
                       f"(pin bbox {_box_um(reg.bbox(), d)})")
    return out


def own_metal2_on_track(g: GdsView, pin: str) -> bool:
    """The pin's own Metal2 (joined to it through Via1) holds a Via2 with its
    Metal2 enclosure (Vn.c, and Vn.c1 on two opposite sides) centred on a
    Metal2 track (x = k*M2_PITCH): the router reaches the pin there, on its
    Metal2 or from Metal3, whatever Metal2 lies around (as
    track_access_problems counts a pin's own Metal2)."""
    own = pin_metal2(g, pin)
    if own.is_empty():
        return False
    d = g.dbu
    a2 = round((rule("Vn_a") / 2 + rule("Vn_c1")) / d)
    c2 = round((rule("Vn_a") / 2 + rule("Vn_c")) / d)
    centres = (own.sized(1 - a2, 1 - c2, 2) + own.sized(1 - c2, 1 - a2, 2)).merged()   # 1 dbu short: a Metal2-wide bar keeps its line of centres
    if centres.is_empty():
        return False
    b = centres.bbox()
    px = round(T.M2_PITCH / d)
    for kx in range(math.ceil(b.left / px), math.floor(b.right / px) + 1):
        if not (centres & db.Region(db.Box(kx * px, b.bottom - 1, kx * px + 1, b.top + 1))).is_empty():
            return True
    return False


# Vertical Metal2 track grids a cell meets in a block: the kit tech LEF's
# (0.48, a site) and the ORFS platform's make_tracks.tcl (0.42); a cell on a
# 0.48 site meets the 0.42 grid at seven offsets (k * 0.48 mod 0.42).
TRACK_GRIDS = (0.42, 0.48)
SITE_OFFSETS = 7


def track_access_problems(name: str, lef_text: str | None = None,
                          grids: tuple = TRACK_GRIDS) -> list[str]:
    """Read the cell's LEF: every signal pin must offer an on-track Via1 at
    every site offset over every grid (pitch p, cell at x = k * 0.48, tracks
    at x = j * p): a Via1 centred on a Metal2 track with its Metal1 enclosure
    (V1.a/2 + V1.c across, + M1.c1 along) inside the pin's Metal1, in either
    orientation, V1.b from the cell's own Via1 cuts (LEF OBS), and the Metal2
    around it clear of the cell's other Metal2 by Mn.b: the via pad and a Via2
    on any Metal3 track (template.pin_metal2_clear's length), on as many Metal3
    tracks as the cell file asks for the pin (notes['metal3_tracks'], else one).
    One line per pin, grid and offset without one."""
    text = lef_text if lef_text is not None else lef_path(name).read_text()
    macros = parse_lef(text)
    if name not in macros:
        return [f"{name}: LEF has no MACRO {name}"]
    m = macros[name]
    d = 0.001
    um = lambda v: round(v / d)
    across = rule("V1_a") / 2 + rule("V1_c")
    along = rule("V1_a") / 2 + rule("M1_c1")
    pad_w = rule("Mn_a") / 2
    metal3_tracks = (_spec(name).notes or {}).get("metal3_tracks", {})
    space = rule("Mn_b")
    width = m.size[0] if m.size else 0.0
    out = []
    for pname, p in m.pins.items():
        if p.use in SUPPLY_SHAPE:
            continue
        _, pad_l = T.pin_metal2_clear(metal3_tracks.get(pname, 1))
        m1 = _rect_region(p.rects, d, "Metal1")
        # via centres whose Metal1 enclosure lies inside the pin (either orientation)
        centres = (m1.sized(1 - um(along), 1 - um(across), 2) + m1.sized(1 - um(across), 1 - um(along), 2)).merged()
        foreign = _rect_region(m.obs, d, "Metal2")
        for other, op in m.pins.items():
            if other != pname:
                foreign += _rect_region(op.rects, d, "Metal2")
        if not foreign.is_empty():
            # centres whose Metal2 pad and Via2 room keep Mn.b from foreign Metal2
            centres -= foreign.merged().sized(um(pad_w + space) - 1, um(pad_l + space) - 1, 2)
        cuts = _rect_region(m.obs, d, "Via1")
        if not cuts.is_empty():
            # and Via1 spacing (V1.b) from the cell's own cuts
            r = um(rule("V1_a") / 2 + rule("V1_b")) - 1
            centres -= cuts.sized(r, r, 2)
        # a pin with Metal2 of its own is reached on that Metal2 as well: a Via2
        # (or a Metal2 wire) anywhere its Metal2 holds one
        m2 = _rect_region(p.rects, d, "Metal2")
        if not m2.is_empty():
            a2, c2 = um(rule("Vn_a") / 2 + rule("Vn_c1")), um(rule("Vn_a") / 2 + rule("Vn_c"))
            centres = (centres + m2.sized(1 - a2, 1 - c2, 2) + m2.sized(1 - c2, 1 - a2, 2)).merged()
        ys = centres.bbox()
        for pitch in grids:
            seen = set()
            for k in range(SITE_OFFSETS):
                off = round((k * T.SITE_WIDTH) % pitch, 3)
                if off in seen:
                    continue
                seen.add(off)
                ok = False
                j = math.ceil(off / pitch)
                while not ok and j * pitch - off <= width:
                    x = um(j * pitch - off)
                    line = db.Region(db.Box(x, ys.bottom - 1, x + 1, ys.top + 1))
                    ok = not centres.is_empty() and not (centres & line).is_empty()
                    j += 1
                if not ok:
                    out.append(f"{name}: pin {pname} has no on-track Via1 on the {pitch} um Metal2 grid "
                               f"at site offset {k} (tracks at x = {off:.2f} mod {pitch} from the cell edge)")
    return out


def main(argv=None):  # python -m skerro.lef [cells...]
    import sys
    from .cellspec import cell_names, select
    args = sys.argv[1:] if argv is None else argv
    names = select(args) if args else cell_names()
    for n in names:
        print(generate(n))


if __name__ == "__main__":
    try:
        main()
    except SkerroError as e:
        raise SystemExit(f"error: {e}")
