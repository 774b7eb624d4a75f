"""What a Skerro cell is, and where the library finds its cells.

Each cell lives in `cells/<cell>/` and its generator `<cell>.py` defines a
module-level `CELL = CellSpec(...)` (name, pins, function, devices) and a
`layout(cl)` function that draws it with the primitives of
`skerro.layout.cell`.  The device table is the one source of sizes: the
layout reads W and L from it, and the xschem schematic is written from it.
"""
from __future__ import annotations

import fnmatch
import importlib.util
from dataclasses import dataclass, field
from functools import lru_cache

from . import CELLS_DIR
from .errors import SkerroError


@dataclass(frozen=True)
class Device:
    name: str      # instance name without the M prefix, e.g. "PRE"
    kind: str      # "n" or "p"
    d: str
    g: str
    s: str
    w: float       # um, per finger
    l: float = 0.13
    nf: int = 1    # fingers drawn (parallel devices sharing diffusion)

    @property
    def bulk(self) -> str:
        return "VSS" if self.kind == "n" else "VDD"


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str         # INPUT / OUTPUT / INOUT
    use: str = "SIGNAL"    # SIGNAL / POWER / GROUND


@dataclass
class CellSpec:
    name: str
    summary: str
    pins: list[Pin]
    devices: list[Device]
    function: str = ""          # Liberty-style function of the output(s)
    notes: dict = field(default_factory=dict)

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise SkerroError(f"{self.name}: no device {name}")

    @property
    def signal_pins(self) -> list[Pin]:
        return [p for p in self.pins if p.use == "SIGNAL"]


SUPPLY_PINS = [Pin("VDD", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND")]


def cell_names() -> list[str]:
    return sorted(p.name for p in CELLS_DIR.iterdir()
                  if p.is_dir() and (p / f"{p.name}.py").is_file())


@lru_cache(maxsize=None)
def load(name: str):
    """The generator module of a cell (has CELL and layout)."""
    path = CELLS_DIR / name / f"{name}.py"
    if not path.is_file():
        raise SkerroError(f"unknown cell '{name}' (known: {', '.join(cell_names())})")
    spec = importlib.util.spec_from_file_location(f"skerro_cells.{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def select(patterns: str | list[str]) -> list[str]:
    """Cell names for 'all', a name, or a glob such as 'skr_dor8_*' (comma lists too)."""
    if isinstance(patterns, str):
        patterns = [p for p in patterns.split(",") if p]
    names = cell_names()
    out: list[str] = []
    for pat in patterns:
        if pat == "all":
            hit = names
        else:
            hit = fnmatch.filter(names, pat)
        if not hit:
            raise SkerroError(f"unknown cell '{pat}' (known: {', '.join(names)})")
        out += [h for h in hit if h not in out]
    return out
