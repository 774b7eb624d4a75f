"""skerro xor: is a Skerro cell a copy of a kit standard cell?

The cell's Activ, GatPoly and Metal1 are XORed against those of every kit
standard cell in all 8 orientations.  Both sides are normalised so that the
lower-left corner of their prBoundary (after the orientation is applied) sits
at (0,0).  A kit cell matches when all three XORs are empty.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import klayout.db as db

from ..errors import SkerroError
from ..tech import LAYERS, kit_path
from .abut import KIT_GDS

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTATIONS = (db.Trans.R0, db.Trans.R90, db.Trans.R180, db.Trans.R270,
                db.Trans.M0, db.Trans.M45, db.Trans.M90, db.Trans.M135)


def _regions(ly: db.Layout, cell: db.Cell) -> tuple[db.Box, dict[str, db.Region]]:
    """prBoundary box and merged regions (whole hierarchy) of the XOR layers."""
    pb = cell.dbbox_per_layer(ly.layer(*LAYERS["prBoundary"]))
    if pb.empty():
        raise SkerroError(f"cell {cell.name} has no prBoundary")
    # Work in a fixed 1 nm grid whatever the layout's dbu.
    scale = ly.dbu / 0.001
    mag = db.ICplxTrans(scale)
    regs = {}
    for name in XOR_LAYERS:
        r = db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[name])))
        regs[name] = r.transformed(mag).merged()
    box = db.Box(pb.transformed(db.DCplxTrans(1 / 0.001)))
    return box, regs


def _normalised(box: db.Box, regs: dict[str, db.Region], t: int):
    """Apply orientation t, then move the boundary's lower-left to the origin."""
    tr = db.Trans(t)
    b = box.transformed(tr)
    move = db.Trans(-b.left, -b.bottom)
    full = move * tr
    return (b.width(), b.height()), {k: r.transformed(full) for k, r in regs.items()}


@lru_cache(maxsize=4)
def _kit_cells(gds: str) -> tuple:
    """(name, (w, h), regions) of every top cell of a kit GDS, normalised at R0."""
    ly = db.Layout()
    ly.read(gds)
    out = []
    for c in ly.top_cells():
        box, regs = _regions(ly, c)
        size, regs = _normalised(box, regs, db.Trans.R0)
        out.append((c.name, size, regs))
    return tuple(out)


def matches(ly: db.Layout, cell: db.Cell, kit_gds: Path | str | None = None) -> list[str]:
    """Names of the kit cells whose Activ, GatPoly and Metal1 equal this cell's
    in some orientation (empty list: the cell is not a kit cell in disguise)."""
    kit = _kit_cells(str(kit_gds or kit_path(*KIT_GDS)))
    box, regs = _regions(ly, cell)
    found = []
    for t in ORIENTATIONS:
        size, mine = _normalised(box, regs, t)
        for name, ksize, kregs in kit:
            if name in found:
                continue
            # Shortcut: a kit cell whose boundary has another size cannot be
            # equal once both are aligned at their boundary, so it is skipped
            # without XOR.  (This ties "equal" to the boundary too: a copy whose
            # prBoundary was redrawn to another size is not reported.)
            if ksize != size:
                continue
            if all((mine[k] ^ kregs[k]).is_empty() for k in XOR_LAYERS):
                found.append(name)
    return found


def matches_gds(gds: Path | str, top: str | None = None, kit_gds=None) -> list[str]:
    """matches() on a cell of an arbitrary GDS (its only top cell by default)."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise SkerroError(f"{gds}: no cell {top}")
    return matches(ly, cell, kit_gds)


def kit_matches(name: str) -> list[str]:
    """Kit cells equal (Activ, GatPoly, Metal1, any orientation) to Skerro cell `name`,
    as generated now (built in memory, not read from a possibly stale build/gds)."""
    from ..build import build_layout
    cl = build_layout(name)
    return matches(cl.ly, cl.top)
