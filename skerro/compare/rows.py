"""A reference built of several kit cells: one row, wired, extracted as one layout.

The kit cells are read from the kit's GDS and placed left to right, abutted
(or at a stated pitch, with only the two Metal1 rails drawn through the gap),
then flattened.  Every net that joins two or more cell pins is
drawn: on each pin a Via1 inside the pin's Metal1 box, a vertical Metal2 stub
up or down to a horizontal Metal3 track, a Via2 there, and the Metal3 track
from the net's first stub to its last.  Metal2 and Metal3 are empty in kit
cells, so the wiring can only meet itself; stubs of different nets keep the
Metal2 space, tracks of different nets share a y only where their x spans
keep the Metal3 space.  The kit cells' own labels are dropped and the row's
ports are labelled on their pins, so the layout's nets are the row's nets.

The circuit the extraction is checked against is the flat expansion of the
kit's CDL subcircuits with the same net names: kpex's LVS must match it
(skerro.flow.pex.extract_layout), so a wiring mistake cannot be extracted.

Wire model: what is drawn is what kpex extracts (2.5D, RC): the Metal2 stubs,
Metal3 tracks and vias of the wiring with their coupling to the cells below.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from .. import template as T
from ..cellspec import CellSpec, Pin
from ..errors import SkerroError

# GDS layers of the wiring (the kit's .lyp: Metal1 8/0, Via1 19/0, Metal2 10/0, Via2 29/0, Metal3 30/0)
L_M1, L_M1PIN, L_M1TXT = (8, 0), (8, 2), (8, 25)
L_V1, L_M2, L_V2, L_M3 = (19, 0), (10, 0), (29, 0), (30, 0)
BOUNDARY = (189, 4)
DBU = 0.001
# Rules (um) of the kit's DRC table: via size V1_a/Vn_a 0.19; Metal1 enclosure of
# Via1 V1_c 0.01 and on one pair of sides V1_c1 0.05; Metal2/3 width Mn_a 0.20,
# space Mn_b 0.21, enclosure of a via Vn_c 0.005 / Vn_c1 0.05, area Mn_d 0.144.
VIA, M1_ENC, M1_END = 0.19, 0.01, 0.05
MN_W, MN_S, MN_END, MN_AREA = 0.20, 0.21, 0.05, 0.144
TRACK_PITCH = 0.42                                  # Metal3 tracks: the Metal1/Metal3 pitch
TRACKS = [round(TRACK_PITCH * k, 3) for k in range(1, 9)]   # y of the eight tracks inside the row
SITE = 0.48                                         # the kit's CoreSite width
RAIL_W = 0.44                                       # the kit's Metal1 rails


@dataclass(frozen=True)
class Inst:
    name: str                  # instance name (u0)
    cell: str                  # kit cell
    nets: dict                 # kit pin -> row net


@dataclass
class Row:
    name: str
    insts: list[Inst]
    ports: list[str]           # row signal ports (inputs first, then outputs), VDD VSS appended
    pitch: float | None = None  # um between instance origins (None: abutted)
    summary: str = ""
    directions: dict = field(default_factory=dict)   # port -> INPUT/OUTPUT (derived)

    def spec(self) -> CellSpec:
        return CellSpec(self.name, self.summary or f"row of kit cells {self.name}",
                        [Pin(p, self.directions[p]) for p in self.ports]
                        + [Pin("VDD", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND")], [])


def _um(v: int) -> float:
    return v * DBU


def _dbu(v: float) -> int:
    return int(round(v / DBU))


def check(row: Row) -> Row:
    """Every port used, every net driven once, directions of the ports from the kit pins."""
    from ..flow.pex import kit_spec
    drivers: dict[str, list] = {}
    loads: dict[str, list] = {}
    for i in row.insts:
        spec = kit_spec(i.cell)
        pins = {p.name: p for p in spec.signal_pins}
        for pin, net in i.nets.items():
            if pin not in pins:
                raise SkerroError(f"{row.name}: {i.cell} has no pin {pin}")
            (drivers if pins[pin].direction == "OUTPUT" else loads).setdefault(net, []).append((i.name, pin))
        missing = [p for p in pins if p not in i.nets and pins[p].direction == "INPUT"]
        if missing:
            raise SkerroError(f"{row.name}: {i.name} ({i.cell}) leaves input(s) {missing} open")
    for net, d in drivers.items():
        if len(d) > 1:
            raise SkerroError(f"{row.name}: net {net} has {len(d)} drivers")
    for p in row.ports:
        if p in drivers:
            row.directions[p] = "OUTPUT"
        elif p in loads:
            row.directions[p] = "INPUT"
        else:
            raise SkerroError(f"{row.name}: port {p} reaches no pin")
    for net in loads:
        if net not in drivers and net not in row.ports:
            raise SkerroError(f"{row.name}: net {net} has no driver and is no port")
    return row


# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------

def cdl(row: Row) -> str:
    """The row as one flat CDL subcircuit: each kit subcircuit expanded, its inner
    nets prefixed with the instance name."""
    from ..flow.pex import kit_cdl, logical_lines
    ports = row.ports + ["VDD", "VSS"]
    L = [f".SUBCKT {row.name} {' '.join(ports)}"]
    for i in row.insts:
        lines = logical_lines(kit_cdl(i.cell))
        kports = lines[0].split()[2:]
        rename = {p: i.nets.get(p, f"{i.name}_{p}") for p in kports}
        rename.update(VDD="VDD", VSS="VSS")
        for ln in lines[1:]:
            if ln.lower().startswith(".ends"):
                break
            toks = ln.split()
            if not toks[0][0] in "Mm":
                raise SkerroError(f"{i.cell}: kit CDL line not handled: {ln}")
            nodes = [rename.get(n, f"{i.name}_{n}") for n in toks[1:5]]
            L.append(" ".join([f"M{i.name}_{toks[0][1:]}"] + nodes + toks[5:]))
    L += [".ENDS", ""]
    return "\n".join(L)


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def _pin_boxes(cell: db.Cell, ly: db.Layout) -> dict[str, db.Box]:
    """Kit pin name -> its Metal1.pin box (the one holding the pin's label)."""
    pin_l, txt_l = ly.layer(*L_M1PIN), ly.layer(*L_M1TXT)
    boxes = [s.bbox() for s in cell.shapes(pin_l).each()]
    out = {}
    for s in cell.shapes(txt_l).each():
        if not s.is_text():
            continue
        p = db.Point(s.text.x, s.text.y)
        hit = [b for b in boxes if b.contains(p)]
        if hit:
            out[s.text.string] = min(hit, key=lambda b: b.area())
    return out


def _via_spots(box: db.Box) -> list[tuple[int, int]]:
    """Via1 centres (5 nm grid) inside a pin box with the Metal1 enclosures
    (0.01 um on two sides, 0.05 um on the other two, either way round), centre first."""
    out = set()
    h = _dbu(VIA / 2)
    for vertical in (True, False):
        ex, ey = (_dbu(M1_ENC), _dbu(M1_END)) if vertical else (_dbu(M1_END), _dbu(M1_ENC))
        x0, x1 = box.left + h + ex, box.right - h - ex
        y0, y1 = box.bottom + h + ey, box.top - h - ey
        if x0 > x1 or y0 > y1:
            continue
        xs = set(range(x0 + (-x0) % 5, x1 + 1, 5)) or {x0}
        ys = set(range(y0 + (-y0) % 5, y1 + 1, 5)) or {y0}
        out |= {(x, y) for x in xs for y in ys}
    c = box.center()
    return sorted(out, key=lambda p: (abs(p[0] - c.x) + abs(p[1] - c.y), p))


@dataclass
class _Stub:
    net: str
    x: int
    y_via: int
    y_track: int | None = None

    def span(self) -> tuple[int, int]:
        """y extent of the drawn Metal2: both vias with their end enclosure, at least the minimum area."""
        a, b = sorted((self.y_via, self.y_track if self.y_track is not None else self.y_via))
        end = _dbu(VIA / 2 + MN_END)
        a, b = a - end, b + end
        min_len = _dbu(MN_AREA / MN_W)
        if b - a < min_len:
            grow = -(-(min_len - (b - a)) // 10) * 10       # whole 5 nm steps on each side
            a, b = a - grow // 2, b + grow // 2
        return a, b


def _route(row: Row, pins: dict[str, list[tuple[db.Box, str]]]) -> tuple[list[_Stub], dict[str, int]]:
    """Stubs and one Metal3 track y per wired net.

    pins: net -> [(pin box in row coordinates, 'inst.pin')].  Nets are routed
    one by one (most pins first); for a net every track is tried, nearest to
    its pins first, and on it every pin takes the first Via1 spot whose stub
    keeps the Metal2 space to the other nets' stubs where their y spans meet;
    the track must keep the Metal3 space to other nets on the same y.
    """
    sep = _dbu(MN_W + MN_S)
    end = _dbu(VIA / 2 + MN_END)
    gap = _dbu(MN_S)
    stubs: list[_Stub] = []
    used: dict[int, list[tuple[int, int, str]]] = {}
    track: dict[str, int] = {}

    def clash(st: _Stub) -> bool:
        a, b = st.span()
        for o in stubs:
            if o.net == st.net:
                continue
            c, d = o.span()
            if a - gap < d and c - gap < b and abs(st.x - o.x) < sep:
                return True
        return False

    def place(net, plist) -> bool:
        ymean = sum(b.center().y for b, _ in plist) / len(plist)
        for yt in sorted((_dbu(y) for y in TRACKS), key=lambda y: abs(y - ymean)):
            mine: list[_Stub] = []
            for box, where in plist:
                # shortest stub first, then nearest the pin's centre
                for x, y in sorted(_via_spots(box), key=lambda p: abs(p[1] - yt)):
                    st = _Stub(net, x, y, yt)
                    if not clash(st) and all(abs(x - m.x) >= _dbu(VIA + 0.22) for m in mine):
                        mine.append(st)
                        break
                else:
                    break
            if len(mine) < len(plist):
                continue
            xa, xb = min(m.x for m in mine) - end, max(m.x for m in mine) + end
            if any(xb + gap > c and d + gap > xa for c, d, _ in used.get(yt, [])):
                continue
            stubs.extend(mine)
            used.setdefault(yt, []).append((xa, xb, net))
            track[net] = yt
            return True
        return False

    # greedy, and when a net finds no room, again with that net routed first
    order = sorted(pins, key=lambda n: (-len(pins[n]), n))
    for _ in range(2 * len(order) + 1):
        stubs.clear()
        used.clear()
        track.clear()
        failed = next((n for n in order if not place(n, pins[n])), None)
        if failed is None:
            return stubs, track
        order = [failed] + [n for n in order if n != failed]
    raise SkerroError(f"{row.name}: no room to wire net {failed} "
                      f"({', '.join(w for _, w in pins[failed])})")


def layout(row: Row) -> db.Layout:
    """The row's flat layout (one cell named as the row), wired and labelled."""
    from ..flow.pex import kit_layout
    from ..flow.pex import _locks_guard
    kit = kit_layout()
    ly = db.Layout()
    ly.dbu = kit.dbu
    top = ly.create_cell(row.name)
    bnd = kit.layer(*BOUNDARY)
    x = 0
    placed: list[tuple[Inst, int]] = []
    cells: dict[str, db.Cell] = {}
    with _locks_guard:
        def get(name):
            if name not in cells:
                if not kit.has_cell(name):
                    raise SkerroError(f"unknown kit cell '{name}'")
                c = ly.create_cell(name)
                c.copy_tree(kit.cell(name))
                cells[name] = c
            return cells[name]

        def width(name):
            return kit.cell(name).bbox_per_layer(bnd).width()

        for k, i in enumerate(row.insts):
            if k and row.pitch is not None:
                target = k * _dbu(row.pitch)
                if target < x:
                    raise SkerroError(f"{row.name}: pitch {row.pitch} um is narrower than the cells")
                gap = target - x
                if gap % _dbu(SITE):
                    raise SkerroError(f"{row.name}: pitch {row.pitch} um is not a whole number of sites")
                # only the two Metal1 rails run through the gap (the kit's fill cells hold
                # floating GatPoly and Activ: capacitor-only nets no DC solution can have)
                m1 = top.layout().layer(*L_M1)
                hr = _dbu(RAIL_W / 2)
                for y in (0, _dbu(T.HEIGHT)):
                    top.shapes(m1).insert(db.Box(x, y - hr, x + gap, y + hr))
                x += gap
            top.insert(db.CellInstArray(get(i.cell).cell_index(), db.Trans(x, 0)))
            placed.append((i, x))
            x += width(i.cell)
        boxes = {c: _pin_boxes(kit.cell(c), kit) for c in {i.cell for i in row.insts}}
    width_total = x
    top.flatten(True)
    # the kit cells' labels go; the row's own labels name its nets
    txt = ly.layer(*L_M1TXT)
    top.shapes(txt).clear()
    top.shapes(ly.layer(*BOUNDARY)).clear()
    top.shapes(ly.layer(*BOUNDARY)).insert(db.Box(0, 0, width_total, _dbu(T.HEIGHT)))
    pins: dict[str, list] = {}
    first: dict[str, db.Box] = {}
    for i, x0 in placed:
        for pin, net in i.nets.items():
            b = boxes[i.cell].get(pin)
            if b is None:
                raise SkerroError(f"{row.name}: kit cell {i.cell} has no labelled pin {pin}")
            b = b.moved(x0, 0)
            pins.setdefault(net, []).append((b, f"{i.name}.{pin}"))
            first.setdefault(net, b)
    for p in row.ports:
        top.shapes(txt).insert(db.Text(p, db.Trans(first[p].center())))
    top.shapes(txt).insert(db.Text("VDD", db.Trans(db.Point(_dbu(0.5), _dbu(T.HEIGHT)))))
    top.shapes(txt).insert(db.Text("VSS", db.Trans(db.Point(_dbu(0.5), 0))))
    wired = {n: pl for n, pl in pins.items() if len(pl) > 1}
    stubs, track = _route(row, wired)
    m2, m3, v1, v2 = (ly.layer(*L) for L in (L_M2, L_M3, L_V1, L_V2))
    h, hw, end = _dbu(VIA / 2), _dbu(MN_W / 2), _dbu(VIA / 2 + MN_END)
    min_len = _dbu(MN_AREA / MN_W)
    for s in stubs:
        top.shapes(v1).insert(db.Box(s.x - h, s.y_via - h, s.x + h, s.y_via + h))
        top.shapes(v2).insert(db.Box(s.x - h, s.y_track - h, s.x + h, s.y_track + h))
        a, b = s.span()
        top.shapes(m2).insert(db.Box(s.x - hw, a, s.x + hw, b))
    for net, yt in track.items():
        xs = [s.x for s in stubs if s.net == net]
        a, b = min(xs) - end, max(xs) + end
        if b - a < min_len:
            grow = -(-(min_len - (b - a)) // 10) * 10       # whole 5 nm steps on each side
            a, b = a - grow // 2, b + grow // 2
        top.shapes(m3).insert(db.Box(a, yt - hw, b, yt + hw))
    for c in list(ly.each_cell()):
        if c.cell_index() != top.cell_index():
            ly.delete_cell(c.cell_index())
    return ly


def width(row: Row) -> float:
    """Row width (um) from the kit cells' boundaries and the pitch."""
    from ..flow.pex import kit_layout
    kit = kit_layout()
    bnd = kit.layer(*BOUNDARY)
    w = [_um(kit.cell(i.cell).bbox_per_layer(bnd).width()) for i in row.insts]
    if row.pitch is None:
        return round(sum(w), 3)
    return round(row.pitch * (len(w) - 1) + w[-1], 3)


def area(row: Row) -> float:
    """um^2 of the row's kit cells (at a pitch, the gaps between are pixel area, not counted)."""
    from ..flow.pex import kit_layout
    kit = kit_layout()
    bnd = kit.layer(*BOUNDARY)
    return round(sum(_um(kit.cell(i.cell).bbox_per_layer(bnd).width()) for i in row.insts) * T.HEIGHT, 4)


def extract(row: Row, force: bool = False):
    """kpex on the row's layout against its flat CDL (skerro.flow.pex.extract_layout)."""
    from ..flow.pex import extract_layout, layout_bytes
    check(row)
    return extract_layout(row.spec(), lambda: layout_bytes(layout(row), row.name), cdl(row), force=force)


def gds(row: Row, path) -> None:
    """Write the row's layout (for a look or a DRC run)."""
    ly = layout(row)
    ly.write(str(path))
