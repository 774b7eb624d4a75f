"""One pin order in every view, the kit's: outputs, inputs, VDD, VSS (issue 15 item 3).

The kit writes `X A B VDD VSS` in its CDL and SPICE and `(X, A, B)` in its
Verilog; a view whose order differs from the others is the defect users report
most against the kit.  For every cell, the spec's own order must be the kit's,
and the Verilog module ports (with the USE_POWER_PINS supplies), the CDL
.subckt, the symbol's pins, the LEF's PINs and the Liberty's pins (signal pins,
then pg_pins) must all be that order.
"""
from __future__ import annotations

import re

import pytest

from skerro import CELLS_DIR, ROOT
from skerro.cellspec import cell_names, load
from skerro.char import liberty as lib
from skerro.char.library import cell_blocks
from skerro.schematic import subckt_ports

CELLS = cell_names()
LIBERTY = ROOT / "lib" / "skerro_typ_1p20V_25C.lib"


def kit_order(spec) -> list[str]:
    """Outputs, inputs (each in the spec's order), then the supplies."""
    sig = [p for p in spec.pins if p.use == "SIGNAL"]
    return ([p.name for p in sig if p.direction.upper() == "OUTPUT"]
            + [p.name for p in sig if p.direction.upper() != "OUTPUT"]
            + [p.name for p in spec.pins if p.use == "POWER"] + [p.name for p in spec.pins if p.use == "GROUND"])


def verilog_order(text: str, cell: str) -> list[str]:
    m = re.search(rf"module\s+{cell}\s*\((.*?)\);", text, re.S)
    body = re.sub(r"`(ifdef|endif)\s*\w*", " ", m.group(1))
    return [t for t in re.split(r"[\s,]+", body) if t]


def sym_order(text: str) -> list[str]:
    return re.findall(r"^B 5 .*?\{name=(\w+)", text, re.M)


def lef_order(text: str) -> list[str]:
    return re.findall(r"^\s*PIN (\w+)", text, re.M)


def liberty_order(block: str, cell: str) -> list[str]:
    g = lib.parse(f"library (x) {{\n{block}\n}}\n").one("cell", cell)
    return [p.args[0] for p in g.sub("pin")] + [p.args[0] for p in g.sub("pg_pin")]


def views(cell: str, liberty_text: str) -> dict[str, list[str]]:
    d = CELLS_DIR / cell
    return {
        "spec": [p.name for p in load(cell).CELL.pins],
        "verilog": verilog_order((d / f"{cell}.v").read_text(), cell),
        "cdl": subckt_ports((d / f"{cell}.cdl").read_text(), cell),
        "symbol": sym_order((d / f"{cell}.sym").read_text()),
        "lef": lef_order((d / f"{cell}.lef").read_text()),
        "liberty": liberty_order(cell_blocks(liberty_text)[cell], cell),
    }


def disagreeing(order: list[str], got: dict[str, list[str]]) -> list[str]:
    return [f"{view}: {names}" for view, names in got.items() if names != order]


@pytest.fixture(scope="module")
def liberty_text():
    return LIBERTY.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_one_pin_order(cell, liberty_text):
    order = kit_order(load(cell).CELL)
    assert disagreeing(order, views(cell, liberty_text)) == [], f"{cell}: kit order {order}"


def test_swapped_pins_are_caught(liberty_text):
    """Damaged copies: two CDL ports swapped, and a LEF with its first two PINs in
    the other order, each disagree with the kit order."""
    cell = "skr_dor8_sfld"
    order = kit_order(load(cell).CELL)
    got = views(cell, liberty_text)
    got["cdl"] = [got["cdl"][1], got["cdl"][0]] + got["cdl"][2:]
    got["lef"] = got["lef"][::-1]
    bad = disagreeing(order, got)
    assert len(bad) == 2 and bad[0].startswith("cdl") and bad[1].startswith("lef"), bad


def test_inputs_first_spec_is_caught():
    """A spec listing its inputs before its output is not the kit's order."""
    spec = load("skr_pclkbuf_x2").CELL
    swapped = [p.name for p in spec.pins if p.direction == "INPUT"] + \
        [p.name for p in spec.pins if p.direction != "INPUT"]
    assert swapped != kit_order(spec)
