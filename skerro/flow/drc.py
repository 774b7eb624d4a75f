"""skerro drc: the kit's KLayout DRC (main and maximal decks, --no_density)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from .. import BUILD_DIR
from ..errors import SkerroError
from ..fsutil import atomic_path, run_dir_lock, scratch_dir
from .kit import drc_script, eda_python, run


@dataclass
class DrcResult:
    top: str
    violations: dict   # rule -> count
    log: Path

    @property
    def clean(self) -> bool:
        return not self.violations

    @property
    def total(self) -> int:
        return sum(self.violations.values())


def count_lyrdb(run_dir: Path) -> dict:
    counts: dict[str, int] = {}
    files = sorted(run_dir.glob("*.lyrdb"))
    full = [f for f in files if f.name.endswith("_full.lyrdb")]
    for f in (full or files):
        db = rdb.ReportDatabase("")
        db.load(str(f))
        for cat in db.each_category():
            n = cat.num_items()
            if n:
                counts[cat.name()] = counts.get(cat.name(), 0) + n
    return counts


def drc(gds: Path, top: str, run_dir: Path | None = None) -> DrcResult:
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise SkerroError(f"no layout {gds}: run 'skerro build {top}' first")
    run_dir = Path(run_dir or BUILD_DIR / "drc" / top).resolve()
    with run_dir_lock(run_dir):             # a second run of the same cell waits
        return _drc(gds, top, scratch_dir(run_dir))


# KLayout 0.30.8 crashed once (signal 11 inside a multi-threaded region
# operation of the maximal deck, 16 Dec 2026): a crashed deck is not a DRC
# result, so the whole run is repeated once; a second crash is an error.
CRASH_MARK = "Crash log written"


def _crashed(run_dir: Path) -> bool:
    return any(CRASH_MARK in f.read_text(errors="replace") for f in run_dir.glob("*.log"))


def _drc(gds: Path, top: str, run_dir: Path) -> DrcResult:
    log = run_dir / "drc.log"
    cmd = [eda_python(), str(drc_script()), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density"]
    rc = run(cmd, log)
    if rc not in (0, 1) or _crashed(run_dir):
        for f in list(run_dir.iterdir()):
            if f.is_file():
                f.unlink()
        rc = run(cmd, log)
    if not list(run_dir.glob("*.lyrdb")):
        raise SkerroError(f"kit DRC produced no report for {top} (exit {rc}, log {log})")
    res = DrcResult(top, count_lyrdb(run_dir), log)
    if rc not in (0, 1) or (rc == 1 and res.clean):
        raise SkerroError(f"kit DRC failed on {top} (exit {rc}, log {log})")
    return res


# ---------------------------------------------------------------------------
# Many cells in one kit run
# ---------------------------------------------------------------------------

def cell_gap_um() -> float:
    """How far apart cells sit in a collection: beyond the longest reach of a
    rule a cell can meet (the latch-up tie distances LU.a / LU.b, 20 um), so a
    neighbour's well tie can never satisfy a rule for a cell that lacks its own."""
    from ..tech import rule
    return max(rule("LU_a"), rule("LU_b")) + 5.0


def collection_gds(gds: dict[str, Path], out: Path) -> dict[str, db.DBox]:
    """One GDS holding every cell's layout side by side (top cell `skerro_drc_all`);
    returns each cell's placed bounding box in um."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(COLLECTION_TOP)
    boxes, x, gap = {}, 0.0, cell_gap_um()
    for name, path in gds.items():
        src = db.Layout()
        src.read(str(path))
        if src.dbu != ly.dbu:
            raise SkerroError(f"{path}: database unit {src.dbu}, expected {ly.dbu}")
        cell = ly.create_cell(name)          # the key names the cell (a damaged copy gets its own)
        cell.copy_tree(src.top_cell())
        bb = cell.dbbox()
        t = db.DTrans(x - bb.left, 0.0)
        top.insert(db.DCellInstArray(cell.cell_index(), t))
        boxes[name] = bb.transformed(t)
        x += bb.width() + gap
    with atomic_path(out) as tmp:
        ly.write(str(tmp))
    return boxes


COLLECTION_TOP = "skerro_drc_all"


def _value_bbox(v) -> db.DBox:
    """The bounding box of one report value (box, polygon, edge, edge pair or path)."""
    kind = str(v).split(":", 1)[0]
    get = {"box": v.box, "polygon": v.polygon, "edge": v.edge, "edge-pair": v.edge_pair,
           "path": v.path}.get(kind)
    return get().bbox() if get else db.DBox()


def _markers(run_dir: Path):
    """(rule, cell name, marker bounding box in that cell's um) for every item of the run's report.

    In deep mode the decks report a marker in the cell where it is found,
    which may be a placed cell rather than the top."""
    files = sorted(run_dir.glob("*.lyrdb"))
    full = [f for f in files if f.name.endswith("_full.lyrdb")]
    for f in (full or files):
        rep = rdb.ReportDatabase("")
        rep.load(str(f))
        parents = {}
        for c in rep.each_cell():
            parents[c.name()] = [rep.cell_by_id(r.parent_cell_id).name() for r in c.each_reference()]
        for item in rep.each_item():
            cat = rep.category_by_id(item.category_id()).name()
            box = db.DBox()
            for v in item.each_value():
                box += _value_bbox(v)
            yield cat, rep.cell_by_id(item.cell_id()).name(), box, parents


def drc_cells(gds: dict[str, Path], run_dir: Path | None = None) -> dict[str, DrcResult]:
    """Kit DRC of many cells in one run of the kit's decks on one GDS holding them all.

    The decks' start-up is most of a lone cell's 15 s; one run over all
    fifteen cells takes about 22 s.  Each marker is given to the cell whose
    box holds it; a marker that falls in no cell's box (between cells, where
    nothing is drawn) is an error, never dropped.
    """
    run_dir = Path(run_dir or BUILD_DIR / "drc" / COLLECTION_TOP).resolve()
    path = run_dir.parent / f"{run_dir.name}.gds"
    boxes = collection_gds({n: Path(p) for n, p in gds.items()}, path)
    return attribute(drc(path, COLLECTION_TOP, run_dir), boxes)


def _owner(cell: str, parents: dict) -> list[str]:
    """The placed cell(s) of the collection a marker reported in `cell` belongs to."""
    seen, todo, out = set(), [cell], set()
    while todo:
        c = todo.pop()
        if c in seen:
            continue
        seen.add(c)
        ups = parents.get(c, [])
        if COLLECTION_TOP in ups:
            out.add(c)
        todo.extend(u for u in ups if u != COLLECTION_TOP)
    return sorted(out)


def attribute(whole: DrcResult, boxes: dict[str, db.DBox]) -> dict[str, DrcResult]:
    """A collection run's markers, each given to the cell whose box holds it."""
    counts: dict[str, dict] = {n: {} for n in boxes}
    for rule, cell, box, parents in _markers(whole.log.parent):
        owner = _owner(cell, parents) if cell != COLLECTION_TOP else \
            [n for n, b in boxes.items() if b.enlarged(0.5, 0.5).contains(box.center())]
        if len(owner) != 1 or owner[0] not in boxes:
            raise SkerroError(f"DRC marker {rule} at {box} in {cell} lies in no single cell ({whole.log})")
        counts[owner[0]][rule] = counts[owner[0]].get(rule, 0) + 1
    total = sum(sum(v.values()) for v in counts.values())
    if total != whole.total:
        raise SkerroError(f"DRC markers attributed {total} of {whole.total} ({whole.log})")
    return {n: DrcResult(n, counts[n], whole.log) for n in boxes}
