"""skerro build: generate a cell's layout into build/gds/<cell>.gds."""
from __future__ import annotations

from . import BUILD_DIR
from .cellspec import load
from .layout.cell import CellLayout


def gds_path(name: str):
    return BUILD_DIR / "gds" / f"{name}.gds"


def build_layout(name: str) -> CellLayout:
    mod = load(name)
    cl = CellLayout(mod.CELL)
    mod.layout(cl)
    return cl


def build_gds(name: str):
    cl = build_layout(name)
    cl.write(gds_path(name))
    return cl
