"""skerro char: Liberty files from our own ngspice runs on the extracted netlists.

    arcs.py          what is measured on a cell (sequences of input vectors), defaults by kind
    spice.py         ngspice decks: 49 table points in one process, leakage operating points
    constraints.py   setup / hold / recovery / removal by offset search in one process
    characterize.py  jobs for cells x corners on all cores, tables collected
    library.py       the Liberty writer (lib/skerro_<corner>.lib)
    liberty.py       Liberty reader and number formatting (fixed precision)
    kitcompare.py    our flow on a kit cell against the kit's own Liberty
    verify.py        trust checks: OpenSTA, LEF agreement, independent re-simulation

Method and figures: docs/char.md.
"""
from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path



def subjects(names: list[str], workers: int | None = None, log=None):
    """Subjects for cells (netlists extracted in parallel, cached by skerro.flow.pex)."""
    from .characterize import jobs_count, subject
    with ThreadPoolExecutor(max_workers=workers or jobs_count()) as pool:
        return list(pool.map(subject, names))


def corner_list(text: str) -> list[str]:
    """'typ', 'slow', 'fast', 'all' or a comma list of them -> corner names."""
    from ..sim.corners import CORNERS, corners
    if text.strip() == "all":
        return list(CORNERS)
    return [c.name for c in corners(text)]


CONSTRAINT_TYPES = ("setup_", "hold_", "recovery_", "removal_", "non_seq_")


def job_kind(label: str) -> str:
    """The kind of a job from its label (CellResult.seconds keys): where the time goes."""
    if label.startswith(CONSTRAINT_TYPES):
        return "constraint"
    if label.startswith("min_pulse_width"):
        return "pulse"
    if label in ("leakage", "hidden"):
        return label
    return "delay"


def report(res: dict) -> str:
    """Seconds of ngspice per cell and corner (sum over its jobs), transients, total wall time."""
    results = res["results"]
    cells = sorted({k[0] for k in results})
    cs = sorted({k[1] for k in results}, key=lambda c: ["typ", "slow", "fast"].index(c)
                if c in ("typ", "slow", "fast") else 9)
    L = [f"{'cell':<20} " + " ".join(f"{c + ' s':>9}" for c in cs) + f" {'transients':>10}"]
    tot = {c: 0.0 for c in cs}
    for n in cells:
        row = []
        tr = 0
        for c in cs:
            r = results[(n, c)]
            sec = sum(r.seconds.values())
            tot[c] += sec
            tr += r.transients
            row.append(f"{sec:>9.1f}")
        L.append(f"{n:<20} " + " ".join(row) + f" {tr:>10}")
    L.append(f"{'sum (cpu)':<20} " + " ".join(f"{tot[c]:>9.1f}" for c in cs))
    kinds: dict = {}
    for r in results.values():
        for label, sec in r.seconds.items():
            k = job_kind(label)
            kinds[k] = kinds.get(k, 0.0) + sec
    total = sum(kinds.values()) or 1.0
    L.append("by kind of job: " + ", ".join(f"{k} {v:.0f} s ({100 * v / total:.0f} %)"
                                            for k, v in sorted(kinds.items(), key=lambda kv: -kv[1])))
    L.append(f"wall time {res['seconds']:.1f} s on {res.get('workers', '?')} workers; "
             + ", ".join(str(p) for p in res["files"]))
    return "\n".join(L)


def run(names: list[str], corner_names: list[str], out_dir: Path | None = None, log=None,
        workers: int | None = None) -> dict:
    """Characterise cells at corners and (re)write their Liberty files.

    Cells not in `names` keep their groups from the existing file; cells that
    no longer exist are dropped.  Returns {'files': [...], 'results': ..., 'seconds': s}.
    """
    from ..cellspec import cell_names
    from ..sim.corners import corners as parse_corners
    from .characterize import characterize
    from .library import LIB_DIR, library_name, merged_text, write_atomic
    log = log or (lambda m: print(m, file=sys.stderr, flush=True))
    cs = parse_corners(corner_names)
    t0 = time.time()
    log(f"char: {len(names)} cells x {len(cs)} corners; extracting netlists")
    from .characterize import jobs_count
    subs = subjects(names, workers)
    log(f"char: netlists ready ({time.time() - t0:.0f} s)")
    results = characterize(subs, cs, log=log, workers=workers)
    out_dir = Path(out_dir) if out_dir else LIB_DIR
    slow_caps(subs, results, out_dir)
    files = []
    keep = cell_names()
    for c in cs:
        path = out_dir / f"{library_name(c)}.lib"
        existing = path.read_text() if path.is_file() else None
        text = merged_text(c, [results[(s.name, c.name)] for s in subs], keep, existing)
        write_atomic(path, text)
        files.append(path)
    return {"files": files, "results": results, "seconds": time.time() - t0,
            "workers": workers or jobs_count()}


def slow_caps(subs, results: dict, out_dir: Path) -> None:
    """Every corner's max_capacitance is the slow corner's (the load at which the
    output transition reaches default_max_transition there): from this run's
    slow results, else from the slow Liberty file already in out_dir."""
    from ..sim.corners import CORNERS
    from . import liberty as lib
    from .arcs import outputs
    from .library import library_name, max_capacitance
    existing = None
    for s in subs:
        slow = results.get((s.name, "slow"))
        if slow is not None:
            caps = {o: max_capacitance(slow, o) for o in outputs(s.spec)}
        else:
            if existing is None:
                p = out_dir / f"{library_name(CORNERS['slow'])}.lib"
                existing = lib.parse(p.read_text()) if p.is_file() else False
            cells = [g for g in existing.sub("cell") if g.args[0] == s.name] if existing else []
            caps = {}
            if cells:
                for o in outputs(s.spec):
                    v = cells[0].one("pin", o).attr("max_capacitance")
                    if v is not None:
                        caps[o] = float(v)
        for (name, _), r in results.items():
            if name == s.name:
                r.max_caps = caps
