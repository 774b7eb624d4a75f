"""What the user typed -> what is measured: a Skerro cell, a kit cell or a named reference.

`resolve(names)` finds the function the operands share and, for each operand,
the implementation that stands for it: a Skerro cell as it is; a named
reference (skerro.compare.references.ROWS) as its row; a kit cell either as
itself (pins mapped, tied pins held by the bench) or, where one kit cell
cannot do the function, as the reference built of such cells
(KIT_EQUIVALENT: `skerro compare skr_dor8_lck sg13g2_or4_1` compares with
2 x or4_1 + or2_1).  Anything else is one line of error.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property

from .. import template as T
from ..cellspec import CellSpec, cell_names
from ..errors import SkerroError
from .functions import cell_function
from .references import KIT_EQUIVALENT, REFERENCES, ROWS, Map, row


@dataclass
class Operand:
    typed: str          # as the user wrote it
    kind: str           # 'skerro' | 'kit' | 'reference'
    impl: str           # the netlist measured (Skerro cell, kit cell or reference row)
    function: str
    map: Map
    note: str = ""      # how the typed name became impl

    @cached_property
    def spec(self) -> CellSpec:
        from ..cellspec import load
        from ..flow.pex import kit_spec
        if self.kind == "skerro":
            return load(self.impl).CELL
        if self.kind == "kit":
            return kit_spec(self.impl)
        return row(self.impl).spec()

    @property
    def clocked(self) -> bool:
        return "CLK" in {p.name for p in self.spec.signal_pins if p.direction == "INPUT"} and self.kind == "skerro"

    @property
    def footed(self) -> bool:
        return bool((self.spec.notes or {}).get("footed"))

    def extract(self):
        """kpex on the implementation's layout (cached in build/pex)."""
        from ..flow.pex import extract, extract_kit
        from .rows import extract as extract_row
        if self.kind == "skerro":
            return extract(self.impl)
        if self.kind == "kit":
            return extract_kit(self.impl)
        return extract_row(row(self.impl))

    @property
    def area(self) -> float:
        """um^2: the cell's (or the row's cells') width x the 3.78 um row."""
        if self.kind == "skerro":
            from ..build import build_layout
            return round(build_layout(self.impl).width * T.HEIGHT, 4)
        if self.kind == "kit":
            from ..flow.pex import kit_layout
            from .rows import BOUNDARY
            ly = kit_layout()
            w = ly.cell(self.impl).bbox_per_layer(ly.layer(*BOUNDARY)).width() * ly.dbu
            return round(w * T.HEIGHT, 4)
        from .rows import area
        return area(row(self.impl))

    @property
    def label(self) -> str:
        return self.typed if self.typed == self.impl else f"{self.typed} → {self.impl}"


def _kind(name: str) -> str:
    if name in cell_names():
        return "skerro"
    if name in ROWS:
        return "reference"
    if name.startswith("sg13g2_"):
        from ..flow.pex import kit_cdl
        kit_cdl(name)               # unknown kit cell: one line
        return "kit"
    raise SkerroError(f"unknown operand '{name}': not a Skerro cell (skerro compare takes e.g. skr_dor8_lck), "
                      f"a kit cell (sg13g2_*) or a reference ({', '.join(ROWS)})")


def _own_function(name: str, kind: str) -> str | None:
    from ..cellspec import load
    if kind == "skerro":
        return cell_function(load(name).CELL)
    if kind == "reference":
        return next(f for f, refs in REFERENCES.items() if name in refs)
    native = [f for f, kits in KIT_EQUIVALENT.items() if isinstance(kits.get(name), Map)]
    return native[0] if len(native) == 1 else None


def _title(func: str | None) -> str:
    from .functions import function
    return "cell without a comparison" if func is None else function(func).title


def resolve(names: list[str]) -> tuple[str, list[Operand]]:
    """(function key, operands) for the names; SkerroError on anything that does not fit."""
    if len(names) < 2:
        raise SkerroError("skerro compare needs at least two operands (e.g. skr_dor8_lck sg13g2_or4_1)")
    if len(set(names)) < len(names):
        raise SkerroError(f"an operand is given twice: {' '.join(names)}")
    kinds = {n: _kind(n) for n in names}
    own = {n: _own_function(n, kinds[n]) for n in names}
    for n in names:
        if kinds[n] == "skerro" and own[n] is None:
            raise SkerroError(f"{n}: no comparison is set up for this cell")
    lead = next((n for n in names if kinds[n] != "kit"), None) or names[0]
    func = own[lead]
    if func is None:
        raise SkerroError(f"{lead}: a kit cell compares only with a Skerro cell or a reference of its function; "
                          f"give one first (e.g. skerro compare skr_dor8_lck {lead})")
    ops = []
    for n in names:
        k = kinds[n]
        if k != "kit":
            if own[n] != func:
                raise SkerroError(f"{lead} is a {_title(func)}, {n} is a {_title(own[n])}: "
                                  "no known mapping between them")
            ops.append(Operand(n, k, n, func, REFERENCES[func][n] if k == "reference" else Map()))
            continue
        eq = KIT_EQUIVALENT.get(func, {}).get(n)
        if eq is None:
            known = ", ".join(KIT_EQUIVALENT.get(func, {})) or "none"
            raise SkerroError(f"{lead} is a {_title(func)}; kit cell {n} has no known mapping to it "
                              f"(kit cells that do: {known})")
        if isinstance(eq, Map):
            ops.append(Operand(n, "kit", n, func, eq))
        else:
            ops.append(Operand(n, "reference", eq, func, REFERENCES[func][eq],
                               note=f"{n} stands for {row(eq).summary}"))
    impls = [o.impl for o in ops]
    if len(set(impls)) < len(impls):
        dup = next(i for i in impls if impls.count(i) > 1)
        raise SkerroError(f"two operands stand for the same implementation {dup}: {' '.join(names)}")
    return func, ops
