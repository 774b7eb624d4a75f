"""The routed blocks (ORFS, ihp-sg13g2), then the kit's DRC and LVS on the
merged GDS: the client's column (column16, Skerro cells, placed freely at 65 %
utilization) on the platform's tracks as installed, and the every-cell check
block (allcells, placed freely) on the tech LEF's tracks; the shuttle reports
(antenna, density, timing) of the column.

Each check has a damaged copy it must catch: a cell whose pins the router
cannot reach (LEF with Metal2/Via1 blocked over the cell), a Skerro instance
shifted half a site in the merged GDS (DRC), two inputs of a Skerro instance
swapped in the LVS reference, a router log with violations, a Skerro instance
left FIXED in the placed DEF, and a block Verilog that lacks a cell.
"""
from __future__ import annotations

import re

import klayout.db as db
import pytest

from skerro import BUILD_DIR, CELLS_DIR
from skerro.cellspec import cell_names
from skerro.errors import SkerroError
from skerro.flow import block as B
from skerro.flow.column import BITS, PIXELS
from skerro.flow.drc import drc
from skerro.flow.lvs import lvs

CELLS = cell_names()


def _run(tmp_path_factory, block, tracks):
    r = B.run_block(block, tracks=tracks, work=tmp_path_factory.mktemp("block") / block,
                    progress=lambda m: None)
    # the figures of this run, for docs/block.md and the integrator
    out = BUILD_DIR / "block_reports" / f"{block}_{tracks}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(r.report() + "\n")
    return r


@pytest.fixture(scope="module")
def column(tmp_path_factory):
    return _run(tmp_path_factory, "column16", "platform")


@pytest.fixture(scope="module")
def allcells(tmp_path_factory):
    return _run(tmp_path_factory, "allcells", "techlef")


def _results(r):
    return r.work / "results" / "ihp-sg13g2" / r.block / "base"


# ------------------------------------------------------------------ Verilog
@pytest.mark.parametrize("block", list(B.BLOCKS))
def test_verilog_current(block):
    net = B.block_verilog(block)
    assert B.verilog_path(block).read_text() == net.text, \
        f"blocks/{block}/{block}.v is stale: run 'skerro block {block} --verilog-only'"


def test_allcells_has_every_cell():
    net = B.block_verilog("allcells")
    for c in CELLS:
        assert sum(1 for cell in net.instances.values() if cell == c) == B.COPIES, c


def test_column_is_the_clients_column():
    inst = B.block_verilog("column16").instances
    count = lambda c: sum(1 for v in inst.values() if v == c)
    for c in ("skr_hitlat_x1", "skr_mask_x1", "skr_stretch_x1", "skr_tokpass_x1"):
        assert count(c) == PIXELS, c
    assert count("skr_cntbit_x1") == PIXELS * BITS
    assert count("skr_pclkbuf_x4") == 1
    assert sum(1 for v in inst.values() if v.startswith("skr_dor16_")) == 1
    kit = B.block_verilog("column16_kit").instances
    assert not any(v.startswith("skr_") for v in kit.values())


def test_verilog_check_catches_missing_cell():
    damaged = B.generate_verilog(CELLS[:-1])
    assert damaged.text != B.verilog_path("allcells").read_text()
    assert CELLS[-1] not in damaged.instances.values()


# ------------------------------------------------------------------- column16
def test_column_routes_clean_on_platform_tracks(column):
    assert column.tracks == "platform"
    assert column.route_violations == 0
    assert column.pin_access_errors == []
    assert column.missing_instances == [] and column.extra_instances == []


def test_column_placed_freely_at_production_density(column):
    assert column.placement["fixed"] == []
    assert column.placement["utilization"] >= B.COLUMN_UTILIZATION


def test_column_drc_lvs(column):
    assert column.drc.clean, column.drc.violations
    assert column.lvs.match, column.lvs.problems[:10]


def test_column_antenna_and_timing(column):
    assert column.antenna == {}, column.antenna
    assert column.antenna_openroad == 0
    for corner in ("typ", "slow"):
        t = column.timing[corner]
        assert t.setup_wns is not None and t.setup_wns >= 0, (corner, t.setup_wns)
        assert t.hold_wns is not None and t.hold_wns >= 0, (corner, t.hold_wns)
        assert t.hitor_ns is not None and t.token_ns is not None
    assert column.density and all(d["pct"] > 0 for d in column.density if d["layer"].startswith("Metal1"))


def test_column_uses_committed_liberty(column):
    assert column.liberty_committed, "the block ran on a provisional Liberty: lib/skerro_*.lib missing"


# ------------------------------------------------------------------- allcells
def test_allcells_routes_clean_on_techlef_tracks(allcells):
    assert allcells.tracks == "techlef"
    assert allcells.route_violations == 0
    assert allcells.pin_access_errors == []
    assert allcells.missing_instances == [] and allcells.extra_instances == []
    assert allcells.skerro_instances == B.COPIES * len(CELLS)
    assert allcells.placement["fixed"] == []


def test_allcells_drc_lvs(allcells):
    assert allcells.drc.clean, allcells.drc.violations
    assert allcells.lvs.match, allcells.lvs.problems[:10]


# ------------------------------------------------------------ damaged copies
def test_route_violation_count_is_read(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 12.\n"
                   "[INFO DRT-0199]   Number of violations = 3.\n")
    assert B.route_violations(tmp_path) == 3
    (tmp_path / "5_1_grt.log").write_text(
        "[WARNING DRT-0073] No access point for u0_x/A (skr_x).\n")
    assert B.pin_access_errors(tmp_path)


def test_fixed_skerro_instance_is_caught(tmp_path):
    d = tmp_path / "results" / "ihp-sg13g2" / "x" / "base"
    d.mkdir(parents=True)
    (d / "6_final.def").write_text("COMPONENTS 2 ;\n"
                                   "- px0_tok skr_tokpass_x1 + PLACED ( 0 0 ) N ;\n"
                                   "- px1_tok skr_tokpass_x1 + FIXED ( 960 0 ) N ;\n"
                                   "END COMPONENTS\n")
    assert B.placement_report(tmp_path, "x")["fixed"] == ["px1_tok"]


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
        r = B.run_block("allcells", work=tmp_path / "w", check=False, lefs={cell: lef},
                        cells=[cell], progress=lambda m: None)
        if r.route_violations or r.pin_access_errors:
            raise SkerroError(f"{r.route_violations} violations, {r.pin_access_errors[:1]}")


def test_drc_catches_shifted_cell(allcells, tmp_path):
    ly = db.Layout()
    ly.read(str(_results(allcells) / "6_final.gds"))
    top = ly.top_cell()
    inst = next(i for i in top.each_inst() if i.cell.name.startswith("skr_"))
    inst.transform(db.Trans(db.Vector(round(0.24 / ly.dbu), 0)))   # half a site
    bad = tmp_path / "shifted.gds"
    ly.write(str(bad))
    assert not drc(bad, allcells.block, tmp_path / "drc").clean


def test_lvs_catches_swapped_inputs(allcells, tmp_path):
    ref = allcells.work / "lvs_ref" / f"{allcells.block}.cdl"
    text = ref.read_text()
    # the first Skerro instance of the block: swap its first two connections
    m = re.search(r"^(Xu0_skr_\S+ )(\S+) (\S+)", text, re.M)
    assert m, "no Skerro instance in the block CDL"
    bad = tmp_path / "swapped.cdl"
    bad.write_text(text[:m.start()] + m.group(1) + m.group(3) + " " + m.group(2) + text[m.end():])
    res = lvs(_results(allcells) / "6_final.gds", bad, allcells.block, tmp_path / "lvs")
    assert not res.match
