"""The list of promised figures (targets.toml) and what was measured (build/figures.json).

Every figure the library promises is one row of targets.toml at the
repository root: its limit, unit, corner, bench, the command that measures it
and the issue or document that set it.  The measuring tests and commands call
`record()`, which merges the value into build/figures.json.  A row is met only
when a value was measured and it is within the limit: a row nobody measured
is unmet too, so nothing can hide by not being run.  An unmet row never fails
CI by itself; `.ci/run` prints every unmet row at the end of each run, and no
release is cut while the list holds one.
"""
from __future__ import annotations

import fcntl
import json
import os
import re
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import BUILD_DIR, ROOT
from .errors import SkerroError
from .fsutil import write_atomic

TARGETS_FILE = ROOT / "targets.toml"
# SKERRO_FIGURES: another figures file (a test's own, so that runs beside it
# recording their figures do not move what it reads).
FIGURES_FILE = Path(os.environ.get("SKERRO_FIGURES") or BUILD_DIR / "figures.json")
_LIMIT = re.compile(r"^\s*(<=|>=)\s*([-+0-9.eE]+)\s*$")
_FIELDS = ("id", "figure", "limit", "unit", "corner", "bench", "command", "source")


@dataclass(frozen=True)
class Target:
    id: str
    figure: str
    limit: str          # "<= 65" or ">= 10"
    unit: str
    corner: str
    bench: str
    command: str
    source: str
    cores: int = 0      # > 0: only a measurement made on at most this many cores counts

    @property
    def op(self) -> str:
        return _LIMIT.match(self.limit).group(1)

    @property
    def bound(self) -> float:
        return float(_LIMIT.match(self.limit).group(2))

    def met_by(self, value: float) -> bool:
        return value <= self.bound if self.op == "<=" else value >= self.bound


def load_targets(path: Path = TARGETS_FILE) -> list[Target]:
    """Every row of the targets file, checked for form (one line per fault)."""
    if not path.is_file():
        raise SkerroError(f"{path}: targets file missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise SkerroError(f"{path.name}: not valid TOML: {e}")
    rows = data.get("target")
    if not isinstance(rows, list) or not rows:
        raise SkerroError(f"{path.name}: no [[target]] rows")
    out, seen = [], set()
    for k, row in enumerate(rows, 1):
        missing = [f for f in _FIELDS if not str(row.get(f, "")).strip()]
        if missing:
            raise SkerroError(f"{path.name}: row {k} ({row.get('id', '?')}) lacks {', '.join(missing)}")
        extra = set(row) - set(_FIELDS) - {"cores"}
        if extra:
            raise SkerroError(f"{path.name}: row {row['id']}: unknown field(s) {', '.join(sorted(extra))}")
        if not _LIMIT.match(str(row["limit"])):
            raise SkerroError(f"{path.name}: row {row['id']}: limit {row['limit']!r} is not '<= N' or '>= N'")
        if row["id"] in seen:
            raise SkerroError(f"{path.name}: row id {row['id']} appears twice")
        seen.add(row["id"])
        out.append(Target(**{f: str(row[f]) for f in _FIELDS}, cores=int(row.get("cores", 0))))
    return out


def load_figures(path: Path | None = None) -> dict:
    path = path or FIGURES_FILE
    if not path.is_file():
        return {}
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        raise SkerroError(f"{path}: unreadable figures file (delete it and measure again)")


def record(figure_id: str, value: float, by: str, note: str = "", cores: int | None = None,
           path: Path | None = None) -> None:
    """Merge one measured value into build/figures.json (locked, written atomically).

    `by` names what measured it (a test or a command); `cores` the cores the
    measurement ran on (for time figures), default the process's own."""
    record_many({figure_id: value}, by, note, cores, path)


def record_many(values: dict[str, float], by: str, note: str = "", cores: int | None = None,
                path: Path | None = None) -> None:
    """record() for several figures at once (one lock, one write)."""
    from .pool import jobs
    path = path or FIGURES_FILE
    for k, v in values.items():
        if v != v:                      # NaN is not a measurement
            raise SkerroError(f"figure {k}: not a number")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        figs = load_figures(path)
        when = time.strftime("%Y-%m-%d %H:%M:%S")
        n_cores = int(cores if cores is not None else jobs())
        for k, v in values.items():
            figs[k] = {"value": float(v), "by": by, "note": note, "cores": n_cores, "when": when}
        write_atomic(path, json.dumps(figs, indent=1, sort_keys=True))


@dataclass
class Row:
    target: Target
    value: float | None
    status: str         # "met", "UNMET", "unmeasured", "not comparable"
    note: str

    @property
    def met(self) -> bool:
        return self.status == "met"


def evaluate(targets: list[Target] | None = None, figures: dict | None = None) -> list[Row]:
    targets = load_targets() if targets is None else targets
    figures = load_figures() if figures is None else figures
    rows = []
    for t in targets:
        f = figures.get(t.id)
        if f is None:
            rows.append(Row(t, None, "unmeasured", "no value in build/figures.json: run " + t.command))
            continue
        v = float(f["value"])
        if t.cores and int(f.get("cores", 0)) > t.cores:
            rows.append(Row(t, v, "not comparable",
                            f"measured on {f['cores']} cores, the target is for {t.cores}"))
        else:
            rows.append(Row(t, v, "met" if t.met_by(v) else "UNMET", f.get("note", "")))
    return rows


def table(rows: list[Row]) -> str:
    head = ("id", "figure", "limit", "measured", "corner", "status", "set by")
    data = [(r.target.id, r.target.figure, f"{r.target.limit} {r.target.unit}",
             "-" if r.value is None else f"{r.value:.4g} {r.target.unit}", r.target.corner, r.status,
             r.target.source) for r in rows]
    w = [max(len(h), *(len(d[i]) for d in data)) if data else len(h) for i, h in enumerate(head)]
    line = lambda cells: "  ".join(c.ljust(w[i]) for i, c in enumerate(cells)).rstrip()
    return "\n".join([line(head), line(tuple("-" * x for x in w))] + [line(d) for d in data])


def junit_counts(path: Path) -> tuple[int, int, int]:
    """(passed, failed, skipped) from a pytest JUnit XML file (errors count as failed)."""
    import xml.etree.ElementTree as ET
    root = ET.parse(path).getroot()
    suites = [root] if root.tag == "testsuite" else list(root.iter("testsuite"))
    tests = sum(int(s.get("tests", 0)) for s in suites)
    failed = sum(int(s.get("failures", 0)) + int(s.get("errors", 0)) for s in suites)
    skipped = sum(int(s.get("skipped", 0)) for s in suites)
    return tests - failed - skipped, failed, skipped


def _main(argv: list[str]) -> int:
    """`python -m skerro.targets record ID VALUE BY` (for .ci/run, which has no
    skerro command to spare when the venv failed) and `... counts JUNIT.xml`."""
    import sys
    try:
        if len(argv) == 4 and argv[0] == "record":
            record(argv[1], float(argv[2]), by=argv[3])
            return 0
        if len(argv) == 2 and argv[0] == "counts":
            p, f, s = junit_counts(Path(argv[1]))
            print(f"tests: {p} passed, {f} failed" + (f", {s} skipped" if s else ""))
            return 0
    except (SkerroError, ValueError, OSError) as e:
        print(f"skerro.targets: {e}", file=sys.stderr)
        return 1
    print("usage: python -m skerro.targets record ID VALUE BY | counts JUNIT.xml", file=sys.stderr)
    return 2


if __name__ == "__main__":
    import sys
    raise SystemExit(_main(sys.argv[1:]))
