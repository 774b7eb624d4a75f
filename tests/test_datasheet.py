"""Datasheets: committed, current (text and pictures equal a fresh generation), small pictures."""
from __future__ import annotations

import pytest

from skerro import datasheet as ds
from skerro.cellspec import cell_names

CELLS = cell_names()


@pytest.mark.parametrize("name", CELLS)
def test_datasheet_is_current(name):
    p = ds.md_path(name)
    assert p.is_file(), f"{p} missing: run 'skerro datasheet {name}'"
    assert p.read_text() == ds.datasheet_text(name), f"{p} is stale: run 'skerro datasheet {name}'"


@pytest.mark.parametrize("name", CELLS)
def test_pictures_are_current_and_small(name):
    for path, make in ((ds.sch_png_path(name), ds.schematic_png), (ds.layout_png_path(name), ds.layout_png)):
        assert path.is_file(), f"{path} missing: run 'skerro datasheet {name}'"
        data = path.read_bytes()
        assert len(data) <= ds.PNG_LIMIT, f"{path} is {len(data)} bytes"
        assert data == make(name), f"{path} is stale: run 'skerro datasheet {name}'"


def test_changed_liberty_makes_the_page_stale():
    """A capacitance changed in the Liberty changes the page: the currency check would catch it."""
    libs = ds._libraries()
    name = next((n for n in CELLS if any(L.sub("cell", n) for L in libs.values())), None)
    assert name, "no characterised cell"
    corner = next(c for c, L in libs.items() if L.sub("cell", name))
    cell = libs[corner].one("cell", name)
    pin = next(p for p in cell.sub("pin") if p.attr("capacitance"))
    pin.attrs = [(k, str(float(v) * 2) if k == "capacitance" else v) for k, v in pin.attrs]
    assert ds.datasheet_text(name, libs) != ds.md_path(name).read_text()
