"""skerro noise: keeper ratio, average noise immunity, VIL, the 110 C hold test
and power of the domino cells, on their extracted netlists (docs/noise.md).

bench     the decks: the clocked cycle (output event, energy), the noise-pulse
          search (ANI), the DC transfer (VIL), the long evaluate with every
          input low (hold, evaluate supply current)
measure   runs a deck in ngspice and reads its figures (one function per idea)
run       the command: settings checked, jobs in parallel, build/noise/CELL.json,
          the committed library results docs/noise.json
report    per-cell tables, the library table beside the papers' values, the
          datasheet section, the PNGs
"""
from __future__ import annotations

from ..cellspec import load
from ..domino import FOOTED


def is_domino(name: str) -> bool:
    return (load(name).CELL.notes or {}).get("style") in FOOTED


def domino_cells() -> list[str]:
    from ..cellspec import cell_names
    return [n for n in cell_names() if is_domino(n)]


def select_dominoes(pattern: str, what: str) -> list[str]:
    """The domino cells a command's PATTERN names (`all`: every one); a cell that
    is not a domino is one line naming `what` the command measures."""
    from ..cellspec import select
    from ..errors import SkerroError
    if [p.strip() for p in pattern.split(",") if p.strip()] == ["all"]:
        return domino_cells()
    cells = select(pattern)
    bad = [n for n in cells if not is_domino(n)]
    if bad:
        raise SkerroError(f"{bad[0]} is not a domino cell: {what} for the domino cells "
                          f"({', '.join(domino_cells())})")
    return cells
