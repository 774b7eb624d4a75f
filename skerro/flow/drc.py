"""skerro drc: the kit's KLayout DRC (main and maximal decks, --no_density)."""
from __future__ import annotations

import shutil
from dataclasses import dataclass
from pathlib import Path

import klayout.rdb as rdb

from .. import BUILD_DIR
from ..errors import SkerroError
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
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    log = run_dir / "drc.log"
    rc = run([eda_python(), str(drc_script()), f"--path={gds}", f"--topcell={top}",
              f"--run_dir={run_dir}", "--no_density"], log)
    if not list(run_dir.glob("*.lyrdb")):
        raise SkerroError(f"kit DRC produced no report for {top} (exit {rc}, log {log})")
    res = DrcResult(top, count_lyrdb(run_dir), log)
    if rc not in (0, 1) or (rc == 1 and res.clean):
        raise SkerroError(f"kit DRC failed on {top} (exit {rc}, log {log})")
    return res
