"""The routed check block column16: every Skerro cell placed and routed among
kit cells (ORFS, ihp-sg13g2), then the kit's DRC and LVS on the merged GDS.

One flow run is shared by the checks; each check has a damaged copy it must
catch: a cell whose pins the router cannot reach (LEF with Metal2/Via1
blocked over the cell), a Skerro instance shifted half a site in the merged
GDS (DRC), two inputs of a Skerro instance swapped in the LVS reference, a
router log with violations, and a block Verilog that lacks a cell.
"""
from __future__ import annotations

import re
import shutil

import klayout.db as db
import pytest

from skerro import CELLS_DIR
from skerro.cellspec import cell_names
from skerro.errors import SkerroError
from skerro.flow import block as B
from skerro.flow.drc import drc
from skerro.flow.lvs import lvs

CELLS = cell_names()


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    return B.run_block("column16", work=tmp_path_factory.mktemp("block") / "column16",
                       progress=lambda m: None)


def _results(r):
    return r.work / "results" / "ihp-sg13g2" / r.block / "base"


# ------------------------------------------------------------------ Verilog
def test_verilog_current_and_complete():
    net = B.generate_verilog()
    assert B.verilog_path().read_text() == net.text, \
        "blocks/column16/column16.v is stale: run 'skerro block column16 --verilog-only'"
    for c in CELLS:
        assert sum(1 for cell in net.instances.values() if cell == c) == B.COPIES, c


def test_verilog_check_catches_missing_cell():
    damaged = B.generate_verilog(CELLS[:-1])
    assert damaged.text != B.verilog_path().read_text()
    assert CELLS[-1] not in damaged.instances.values()


# ------------------------------------------------------------------- routing
def test_route_clean(routed):
    assert routed.route_violations == 0
    assert routed.pin_access_errors == []


def test_every_instance_routed_both_ways_up(routed):
    assert routed.missing_instances == []
    assert routed.extra_instances == []
    assert routed.skerro_instances == B.COPIES * len(CELLS)
    for c in CELLS:
        assert routed.orientations.get(c) == {"N", "FS"}, f"{c}: {routed.orientations.get(c)}"


def test_route_violation_count_is_read(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 12.\n"
                   "[INFO DRT-0199]   Number of violations = 3.\n")
    assert B.route_violations(tmp_path) == 3
    (tmp_path / "5_1_grt.log").write_text(
        "[WARNING DRT-0073] No access point for u0_x/A (skr_x).\n")
    assert B.pin_access_errors(tmp_path)


def test_unreachable_pin_is_caught(tmp_path):
    """A cell with Metal2 and Via1 blocked over it: the router cannot reach its pins."""
    cell = "skr_pclkbuf_x2" if "skr_pclkbuf_x2" in CELLS else CELLS[0]
    text = (CELLS_DIR / cell / f"{cell}.lef").read_text()
    w, h = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups()
    block = (f"  OBS\n    LAYER Metal2 ;\n      RECT 0.000 0.000 {w} {h} ;\n"
             f"    LAYER Via1 ;\n      RECT 0.000 0.000 {w} {h} ;\n")
    text = text.replace("  OBS\n", block, 1) if "  OBS\n" in text else \
        text.replace(f"END {cell}", block + f"  END\nEND {cell}")
    lef = tmp_path / f"{cell}.lef"
    lef.write_text(text)
    with pytest.raises(SkerroError, match=r"DRT-00(68|71|73|74)|No access point|violations"):
        # the damaged cell alone among the kit cells: a small block, the same router
        r = B.run_block("column16", work=tmp_path / "w", check=False, lefs={cell: lef},
                        cells=[cell], progress=lambda m: None)
        if r.route_violations or r.pin_access_errors:
            raise SkerroError(f"{r.route_violations} violations, {r.pin_access_errors[:1]}")


# ----------------------------------------------------------------- DRC, LVS
def test_drc_clean(routed):
    assert routed.drc.clean, routed.drc.violations


def test_lvs_match(routed):
    assert routed.lvs.match, routed.lvs.problems[:10]


def test_drc_catches_shifted_cell(routed, tmp_path):
    ly = db.Layout()
    ly.read(str(_results(routed) / "6_final.gds"))
    top = ly.top_cell()
    inst = next(i for i in top.each_inst() if i.cell.name.startswith("skr_"))
    inst.transform(db.Trans(db.Vector(round(0.24 / ly.dbu), 0)))   # half a site
    bad = tmp_path / "shifted.gds"
    ly.write(str(bad))
    assert not drc(bad, routed.block, tmp_path / "drc").clean


def test_lvs_catches_swapped_inputs(routed, tmp_path):
    ref = routed.work / "lvs_ref" / f"{routed.block}.cdl"
    text = ref.read_text()
    # the first Skerro instance of the block: swap its first two connections
    m = re.search(r"^(Xu0_skr_\S+ )(\S+) (\S+)", text, re.M)
    assert m, "no Skerro instance in the block CDL"
    bad = tmp_path / "swapped.cdl"
    bad.write_text(text[:m.start()] + m.group(1) + m.group(3) + " " + m.group(2) + text[m.end():])
    res = lvs(_results(routed) / "6_final.gds", bad, routed.block, tmp_path / "lvs")
    assert not res.match


# ------------------------------------------------------------------- Liberty
def test_block_uses_committed_liberty(routed):
    assert routed.liberty_committed, "the block ran on a provisional Liberty: lib/skerro_*.lib missing"
