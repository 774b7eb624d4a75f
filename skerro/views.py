"""Every view of a cell, regenerated from its sources in one call.

Sources: the xschem schematic (cells/<cell>/<cell>.sch) and the generator
(cells/<cell>/<cell>.py).  Derived and committed: the CDL (xschem export), the
LEF (read from the generated GDS) and the Verilog model.  The GDS itself stays
under build/.
"""
from __future__ import annotations

from .build import build_gds


def build_cell(name: str) -> str:
    from . import lef, schematic, verilog
    build_gds(name)
    schematic.generate(name)
    lef.generate(name)
    verilog.generate(name)
    return name
