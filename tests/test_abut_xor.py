"""Abutment array of every Skerro cell is DRC clean; no Skerro cell is a kit cell.

Each check is paired with a damaged input that it must reject, so a check
that passes everything cannot hide here.
"""
from __future__ import annotations

import klayout.db as db
import pytest

from skerro.cellspec import cell_names
from skerro.flow.abut import KIT_GDS, abutment_gds
from skerro.flow.drc import drc_cells
from skerro.flow.xor import kit_matches, matches_gds
from skerro.tech import kit_path

CELLS = cell_names()


# The damaged arrays hold two cells: the damage is the same at any size, and
# the kit's maximal deck takes a minute on the whole library's array.
DAMAGE_CELLS = ["skr_pclkbuf_x2", "skr_dor8_sfld"]


@pytest.fixture(scope="module")
def abut_results(tmp_path_factory):
    """The library's abutment array and two damaged ones, in one run of the kit's
    decks (one GDS, arrays 25 um apart; skerro.flow.drc.drc_cells)."""
    d = tmp_path_factory.mktemp("abut")
    arrays = {"skr_abut": abutment_gds(CELLS, d / "skr_abut.gds")[0]}
    for damage in ("shift", "unflipped"):
        # build=False: the clean array above already built the cells into build/gds
        arrays[f"skr_abut_{damage}"] = abutment_gds(DAMAGE_CELLS, d / f"skr_abut_{damage}.gds",
                                                    damage=damage, build=False)[0]
    return drc_cells(arrays, d / "drc")


def test_abutment_array_clean(abut_results):
    res = abut_results["skr_abut"]
    assert res.clean, f"abutment array DRC: {res.violations} (log {res.log})"


@pytest.mark.parametrize("damage", ["shift", "unflipped"])
def test_damaged_abutment_array_fails(abut_results, damage):
    assert not abut_results[f"skr_abut_{damage}"].clean, f"damage '{damage}' was not caught by DRC"


@pytest.mark.parametrize("name", CELLS)
def test_not_a_kit_cell(name):
    assert kit_matches(name) == []


def _kit_copy(tmp_path, kit_cell: str, orient) -> str:
    kit = db.Layout()
    kit.read(str(kit_path(*KIT_GDS)))
    out = db.Layout()
    out.dbu = kit.dbu
    c = out.create_cell("skr_not_really_mine")
    c.copy_tree(kit.cell(kit_cell))
    c.transform(db.Trans(orient, 12345, -678))   # anywhere, any orientation
    path = tmp_path / f"{kit_cell}_copy.gds"
    out.write(str(path))
    return str(path)


@pytest.mark.parametrize("kit_cell,orient", [("sg13g2_inv_1", db.Trans.R0),
                                             ("sg13g2_nand2_1", db.Trans.M90),
                                             ("sg13g2_dfrbp_1", db.Trans.R180)])
def test_renamed_kit_cell_is_caught(tmp_path, kit_cell, orient):
    assert kit_cell in matches_gds(_kit_copy(tmp_path, kit_cell, orient))


def test_touched_kit_cell_is_not_a_match(tmp_path):
    """The XOR really compares shapes: one extra Metal1 box breaks the match."""
    path = _kit_copy(tmp_path, "sg13g2_inv_1", db.Trans.R0)
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()
    bb = top.bbox_per_layer(ly.layer(189, 4))
    top.shapes(ly.layer(8, 0)).insert(db.Box(bb.left + 200, bb.bottom + 1500,
                                             bb.left + 360, bb.bottom + 1700))
    ly.write(path)
    assert "sg13g2_inv_1" not in matches_gds(path)
