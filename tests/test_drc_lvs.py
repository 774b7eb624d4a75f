"""Kit DRC and kit LVS on every cell, and damaged copies that each must catch."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from skerro import CELLS_DIR, template as T
from skerro.build import build_gds, build_layout, gds_path
from skerro.cellspec import cell_names
from skerro.flow.drc import drc_cells
from skerro.flow.lvs import lvs
from skerro.tech import LAYERS, rule
from skerro.layout.cell import um

CELLS = cell_names()


@pytest.fixture(scope="module")
def built():
    with ThreadPoolExecutor() as pool:
        list(pool.map(build_gds, CELLS))
    return CELLS


@pytest.fixture(scope="module")
def drc_results(built, tmp_path_factory):
    """Every cell and the damaged copies below in one run of the kit's decks
    (one GDS, cells 25 um apart; skerro.flow.drc.drc_cells): the damaged
    copies must be caught and their markers given to them alone."""
    root = tmp_path_factory.mktemp("drc")
    gds = {n: gds_path(n) for n in CELLS}
    for key, edit in DRC_DAMAGE.items():
        gds[key] = damaged("skr_dor8_sfld", root / key, edit)
    return drc_cells(gds, root / "run")


@pytest.fixture(scope="module")
def lvs_results(built, tmp_path_factory):
    root = tmp_path_factory.mktemp("lvs")
    with ThreadPoolExecutor() as pool:
        res = pool.map(lambda n: lvs(gds_path(n), CELLS_DIR / n / f"{n}.cdl", n, root / n), CELLS)
    return dict(zip(CELLS, res))


@pytest.mark.parametrize("name", CELLS)
def test_drc_clean(name, drc_results):
    r = drc_results[name]
    assert r.clean, f"{name}: {r.violations}"


@pytest.mark.parametrize("name", CELLS)
def test_lvs_match(name, lvs_results):
    r = lvs_results[name]
    assert r.match, f"{name}: {r.problems}"
    assert r.devices == len(load_devices(name))


def load_devices(name):
    from skerro.cellspec import load
    return load(name).CELL.devices


# ---------------------------------------------------------------- damage ---
def damaged(name, tmp_path, edit) -> "db.Layout":
    """Copy of a cell's GDS with edit(layout, cell, cl) applied, written to tmp_path."""
    cl = build_layout(name)
    ly = db.Layout()
    ly.read(str(gds_path(name)))
    top = ly.cell(name)
    edit(ly, top, cl)
    out = tmp_path / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def layer(ly, name):
    return ly.layer(*LAYERS[name])


def cut(ly, top, lname, x0, y0, x1, y1):
    li = layer(ly, lname)
    reg = db.Region(top.shapes(li)) - db.Region(db.Box(um(x0), um(y0), um(x1), um(y1)))
    top.shapes(li).clear()
    top.shapes(li).insert(reg)


def _metal1_island(ly, top, cl):
    """A Metal1 island placed below M1.b from the X strap."""
    x = cl.cols[0].x + rule("M1_a") / 2 + rule("M1_b") - 0.05
    top.shapes(layer(ly, "Metal1")).insert(db.Box(um(x), um(0.5), um(x + 0.2), um(1.0)))


def _gatpoly_near_gate(ly, top, cl):
    """A poly piece below Gat.b from an input gate."""
    c = [c for c in cl.cols if type(c).__name__ == "Gate" and c.n == "IN3"][0]
    x = c.x + c.l / 2 + rule("Gat_b") - 0.05
    top.shapes(layer(ly, "GatPoly")).insert(db.Box(um(x), um(0.2), um(x + 0.13), um(0.28)))


DRC_DAMAGE = {"dmg_metal1_space": _metal1_island, "dmg_gatpoly_space": _gatpoly_near_gate}


def test_drc_catches_metal1_space(drc_results):
    r = drc_results["dmg_metal1_space"]
    assert r.violations.get("M1.b"), r.violations


def test_drc_catches_gatpoly_space(drc_results):
    r = drc_results["dmg_gatpoly_space"]
    assert r.violations.get("Gat.b") or r.violations.get("Gat.d"), r.violations


def test_collection_refuses_a_marker_between_cells(tmp_path):
    """A marker in the gap between two cells is nobody's: an error, never dropped.
    (A report written here with one marker there, read by the same attribution.)"""
    import klayout.rdb as rdb
    from skerro.flow import drc as D
    from skerro.errors import SkerroError
    boxes = D.collection_gds({n: gds_path(n) for n in CELLS[:2]}, tmp_path / "c.gds")
    x = boxes[CELLS[0]].right + D.cell_gap_um() / 2

    def report(x_um):
        run = tmp_path / f"run{x_um:.2f}"
        run.mkdir()
        rep = rdb.ReportDatabase("t")
        top = rep.create_cell(D.COLLECTION_TOP)
        cat = rep.create_category("M1.a")
        rep.create_item(top.rdb_id(), cat.rdb_id()).add_value(db.DBox(x_um, 1.0, x_um + 0.05, 1.05))
        rep.save(str(run / "c_full.lyrdb"))
        return D.DrcResult(D.COLLECTION_TOP, {"M1.a": 1}, run / "drc.log")
    with pytest.raises(SkerroError, match="lies in no single cell"):
        D.attribute(report(x), boxes)
    inside = boxes[CELLS[1]].center().x
    assert D.attribute(report(inside), boxes)[CELLS[1]].violations == {"M1.a": 1}


def test_lvs_catches_missing_contact(tmp_path):
    """The only contact of the buffer's A gate removed: A no longer reaches a device."""
    name = "skr_pclkbuf_x2"

    def edit(ly, top, cl):
        c = cl.cols[1]
        cut(ly, top, "Cont", c.x - 0.1, T.PAD_CONT_Y - 0.02, c.x + 0.1, T.PAD_CONT_Y + 0.2)
    g = damaged(name, tmp_path, edit)
    r = lvs(g, CELLS_DIR / name / f"{name}.cdl", name, tmp_path / "run")
    assert not r.match


def test_lvs_catches_swapped_inputs(tmp_path):
    """CLK and A0 labels swapped on the footed domino (CLK drives precharge and foot)."""
    name = "skr_dor8_ftd"

    def edit(ly, top, cl):
        li = layer(ly, "Metal1.text")
        texts = [s for s in top.shapes(li).each() if s.is_text()]
        pos = {s.text_string: s.text_trans for s in texts}
        for s in texts:
            if s.text_string == "CLK":
                s.text_trans = pos["A0"]
            elif s.text_string == "A0":
                s.text_trans = pos["CLK"]
    g = damaged(name, tmp_path, edit)
    r = lvs(g, CELLS_DIR / name / f"{name}.cdl", name, tmp_path / "run")
    assert not r.match


def test_lvs_catches_cut_inner_node(tmp_path):
    """The dynamic node cut on the node level between the precharge strap and the pull-down."""
    name = "skr_dor8_sfld"

    def edit(ly, top, cl):
        x = (cl.cols[5].x + cl.cols[6].x) / 2
        cut(ly, top, "Metal1", x - 0.05, T.NODE_LEVEL[0] - 0.01, x + 0.05, T.NODE_LEVEL[1] + 0.01)
    g = damaged(name, tmp_path, edit)
    r = lvs(g, CELLS_DIR / name / f"{name}.cdl", name, tmp_path / "run")
    assert not r.match


def test_crashed_deck_is_recognised(tmp_path):
    """A KLayout crash in a deck's log is a tool failure to repeat, not a DRC result."""
    from skerro.flow.drc import CRASH_MARK, _crashed
    (tmp_path / "x_main.log").write_text("DRC ok\n")
    assert not _crashed(tmp_path)
    (tmp_path / "x_sg13g2_maximal.log").write_text(f"Signal number: 11\n{CRASH_MARK} to /root/.klayout\n")
    assert _crashed(tmp_path)
