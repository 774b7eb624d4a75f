"""skerro abut: an abutment array of every Skerro cell among kit cells, and its DRC.

One layout holds all cells, so one DRC run covers them.  Rows sit at the
template's HEIGHT pitch; row k is at y = k*HEIGHT and odd rows are mirrored
about x (placed as a placer does: `M0` with the origin moved up by HEIGHT), so
every row meets flipped rows above and below.

A Skerro cell's row (left to right):

    kit inv_1, cell, cell, cell mirrored in X (MY), kit dfrbp_1, kit fill_1, cell, kit inv_1

padded with kit fill cells to the width of the widest row.  Each Skerro cell
gets two such rows on top of each other (so it also meets its own mirror image
across the shared rail), and a kit-only filler row closes the array at the
bottom and the top.  Kit cells are read from the kit's GDS, Skerro cells from
build/gds (built first unless told not to).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .. import BUILD_DIR
from .. import template as T
from ..errors import SkerroError
from ..tech import LAYERS, kit_path

KIT_GDS = ("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
KIT_INV = "sg13g2_inv_1"
KIT_FF = "sg13g2_dfrbp_1"
KIT_FILL = "sg13g2_fill_1"
KIT_FILLS = ("sg13g2_fill_8", "sg13g2_fill_4", "sg13g2_fill_2", "sg13g2_fill_1")  # widest first
FILLER_PATTERN = (KIT_INV, KIT_FF, KIT_FILL)   # kit content of the closing rows

DAMAGES = (None, "shift", "unflipped")


def _row_cells(name: str) -> list[tuple[str, bool]]:
    """(cell, mirrored in X) left to right for one Skerro cell's row."""
    return [(KIT_INV, False), (name, False), (name, False), (name, True),
            (KIT_FF, False), (KIT_FILL, False), (name, False), (KIT_INV, False)]


def _boundary(cell: db.Cell, layer: int) -> db.Box:
    b = cell.bbox_per_layer(layer)
    if b.empty():
        raise SkerroError(f"cell {cell.name} has no prBoundary {LAYERS['prBoundary']}")
    return b


def _load(ly: db.Layout, names: list[str], build: bool) -> None:
    """Kit cells (whole kit library) and the named Skerro cells into ly."""
    ly.read(str(kit_path(*KIT_GDS)))
    from ..build import build_gds, gds_path
    for name in names:
        if ly.has_cell(name):
            raise SkerroError(f"Skerro cell {name} clashes with a kit cell name")
        path = gds_path(name)
        if build or not path.is_file():
            build_gds(name)
        src = db.Layout()
        src.read(str(path))
        if abs(src.dbu - ly.dbu) > 1e-12:
            raise SkerroError(f"{path}: dbu {src.dbu} differs from the kit's {ly.dbu}")
        if not src.has_cell(name):
            raise SkerroError(f"{path} has no cell {name}")
        ly.create_cell(name).copy_tree(src.cell(name))


def _fill_to(width: int, widths: dict[str, int]) -> list[str]:
    """Kit fill cells, widest first, that make up exactly `width` dbu."""
    out = []
    for f in KIT_FILLS:
        while width >= widths[f]:
            out.append(f)
            width -= widths[f]
    if width:
        raise SkerroError(f"row gap of {width} dbu is not a whole number of sites")
    return out


def abutment_gds(names, out: Path | str | None = None, *, damage: str | None = None,
                 build: bool = True) -> tuple[Path, str]:
    """Write the abutment array of `names`; return (gds path, top cell name).

    damage (for tests that the check can fail): "shift" moves the first
    Skerro instance 0.1 um left into its kit neighbour; "unflipped" places
    every row unmirrored.
    """
    names = list(names)
    if not names:
        raise SkerroError("abutment array needs at least one cell")
    if damage not in DAMAGES:
        raise SkerroError(f"unknown damage {damage!r} (known: {DAMAGES})")
    out = Path(out) if out else BUILD_DIR / "abut" / "skr_abut.gds"
    top_name = out.stem
    ly = db.Layout()
    _load(ly, names, build)
    pb = ly.layer(*LAYERS["prBoundary"])
    h = int(round(T.HEIGHT / ly.dbu))

    # Width of every cell used, from its boundary (which must sit at the origin).
    widths: dict[str, int] = {}
    for n in set(names) | set(KIT_FILLS) | set(FILLER_PATTERN) | {KIT_INV, KIT_FF, KIT_FILL}:
        b = _boundary(ly.cell(n), pb)
        if b.left != 0 or b.bottom != 0 or b.height() != h:
            raise SkerroError(f"{n}: prBoundary {b} is not (0,0)..(W,{T.HEIGHT})")
        widths[n] = b.width()

    rows = [[(c, m) for c, m in _row_cells(n)] for n in names for _ in range(2)]
    row_w = max(sum(widths[c] for c, _ in r) for r in rows)
    filler: list[tuple[str, bool]] = []
    used = 0
    while True:   # the kit pattern as often as it fits
        step = sum(widths[c] for c in FILLER_PATTERN)
        if used + step > row_w:
            break
        filler += [(c, False) for c in FILLER_PATTERN]
        used += step
    rows = [filler] + rows + [filler]
    rows = [r + [(f, False) for f in _fill_to(row_w - sum(widths[c] for c, _ in r), widths)]
            for r in rows]

    if top_name in {c.name for c in ly.each_cell()}:
        raise SkerroError(f"top name {top_name} clashes with a cell")
    top = ly.create_cell(top_name)
    shift = int(round(0.1 / ly.dbu))
    shifted = False
    for k, row in enumerate(rows):
        flip = (k % 2 == 1) and damage != "unflipped"
        x = 0
        for cname, mirror_x in row:
            w = widths[cname]
            dx = 0
            if damage == "shift" and not shifted and cname in names:
                dx, shifted = -shift, True
            # In a row: MY is (x -> -x) then moved right by w; a flipped row
            # is (y -> -y) then moved up by one row; both together are R180.
            if flip and mirror_x:
                t = db.Trans(db.Trans.R180, x + w + dx, (k + 1) * h)
            elif flip:
                t = db.Trans(db.Trans.M0, x + dx, (k + 1) * h)
            elif mirror_x:
                t = db.Trans(db.Trans.M90, x + w + dx, k * h)
            else:
                t = db.Trans(db.Trans.R0, x + dx, k * h)
            top.insert(db.CellInstArray(ly.cell(cname).cell_index(), t))
            x += w

    # Keep only what the array uses (the kit library has ~80 other cells).
    keep = set(top.called_cells()) | {top.cell_index()}
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() not in keep]:
        ly.delete_cell(ci)
    from ..fsutil import atomic_path
    with atomic_path(out) as tmp:
        ly.write(str(tmp))
    return out, top_name


def abutment_drc(names, out: Path | str | None = None, run_dir: Path | str | None = None,
                 **kw):
    """Build the abutment array and run the kit DRC on it; returns the DrcResult."""
    from .drc import drc
    path, top = abutment_gds(names, out, **kw)
    return drc(path, top, run_dir or BUILD_DIR / "drc" / top)
