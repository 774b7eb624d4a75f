"""`skerro mc`: Monte Carlo on keeper contention for a set of domino cells.

`settings(...)` checks the command's input before anything runs; `run(...)`
extracts the cells, runs the decks on the shared pool (skerro.pool, one
ngspice thread each) in chunks of CHUNK samples, and writes, only once every
job has succeeded, build/mc/CELL.json and build/mc/CELL_mc.png; a run over
every domino cell at typ also writes the committed summary docs/mc.json (read
by docs/mc.md's table and by the CI check) and records each cell's sigma
level as a figure of targets.toml.

Jobs, per cell:
  nominal  per corner: the evaluate bench on the plain model section (1 run)
  eval     per corner: the evaluate bench with mismatch, CHUNK samples a job
  hold     mos_tt and mos_ff with mismatch at 1.2 V, HOLD_TEMP: --hold-runs samples, CHUNK a job
"""
from __future__ import annotations

import json
import time
from pathlib import Path

from .. import BUILD_DIR, ROOT
from ..errors import SkerroError
from ..noise import bench as NB, domino_cells, select_dominoes
from ..noise.measure import HOLD_LIBS, HOLD_TEMP
from ..sim.corners import corners as parse_corners
from . import measure as M

MC_DIR = BUILD_DIR / "mc"
RESULTS = ROOT / "docs" / "mc.json"
CHUNK = 25                   # samples per ngspice job (each sample has its own seed: any chunking agrees)
RUNS_RANGE = (2, 10000)
# The hold's margin is hundreds of sigma on every cell (docs/mc.md) and a hold
# sample costs ten evaluate samples (10 us of transient): fewer by default.
HOLD_RUNS = 20
HOLD_VDD = 1.2
KEPT_SAMPLES = 10            # per figure in docs/mc.json: the first samples, which CI simulates again
BY = "skerro mc"


def _whole(text, what: str, lo: int, hi: int | None = None) -> int:
    try:
        v = int(str(text).strip())
    except ValueError:
        raise SkerroError(f"{what} {text!r}: expected a whole number")
    if v < lo or (hi is not None and v > hi):
        raise SkerroError(f"{what} {v}: expected {lo}..{hi}" if hi else f"{what} {v}: expected {lo} or more")
    return v


def settings(pattern: str, corner_text: str = "typ", runs_text="100", seed_text="1",
             hold_runs_text=None) -> dict:
    """The command's input, checked; raises SkerroError (one line) on the first fault."""
    cs = parse_corners(corner_text)
    runs = _whole(runs_text, "--runs", *RUNS_RANGE)
    hold_runs = _whole(HOLD_RUNS if hold_runs_text is None else hold_runs_text, "--hold-runs", *RUNS_RANGE)
    seed = _whole(seed_text, "--seed", 1, 2 ** 31 - 1 - RUNS_RANGE[1])
    cells = select_dominoes(pattern, "Monte Carlo on keeper contention is")
    return {"cells": cells, "corners": cs, "runs": runs, "hold_runs": hold_runs, "seed": seed}


def evaluate_window() -> float:
    """The evaluate phase the keeper must lose within: half the column clock (docs/block.md)."""
    return NB.column_period() / 2


def _chunks(runs: int) -> list[tuple[int, int]]:
    return [(a, min(CHUNK, runs - a)) for a in range(0, runs, CHUNK)]


def jobs(s: dict, netlists: dict[str, Path]) -> dict[str, tuple]:
    """Job id -> (function, args), the slowest first."""
    w = evaluate_window()
    out = {}
    for n in s["cells"]:
        for lib in HOLD_LIBS:
            cond = NB.Cond(lib, HOLD_VDD, HOLD_TEMP)
            for a, k in _chunks(s["hold_runs"]):
                d = MC_DIR / "runs" / n / f"hold_{lib}_{a}"
                out[f"hold {n} {lib} {a}"] = (M.hold, (n, cond, a, k, s["seed"], d, netlists[n]))
    for n in s["cells"]:
        for c in s["corners"]:
            cond = NB.Cond(c.lib, c.vdd, c.temp)
            out[f"nominal {n} {c.name}"] = (M.evaluate, (n, cond, w, 0, 1, s["seed"],
                                                          MC_DIR / "runs" / n / f"nominal_{c.name}",
                                                          netlists[n], False))
            for a, k in _chunks(s["runs"]):
                d = MC_DIR / "runs" / n / f"eval_{c.name}_{a}"
                out[f"eval {n} {c.name} {a}"] = (M.evaluate, (n, cond, w, a, k, s["seed"], d, netlists[n]))
    return out


def assemble(s: dict, res: dict) -> dict[str, dict]:
    cells = {}
    for n in s["cells"]:
        holds = {}
        for lib in HOLD_LIBS:
            xs = [x for a, _ in _chunks(s["hold_runs"]) for x in res[f"hold {n} {lib} {a}"]]
            holds[lib] = M.hold_spread(xs, HOLD_VDD)
        per_corner = {}
        for c in s["corners"]:
            (nominal,) = res[f"nominal {n} {c.name}"]
            if nominal is None:
                raise SkerroError(f"{n}: the nominal cell does not evaluate at {c.name}")
            ds = [d for a, _ in _chunks(s["runs"]) for d in res[f"eval {n} {c.name} {a}"]]
            delay = M.delay_spread(ds, nominal)
            v = M.verdict([delay, *holds.values()])
            per_corner[c.name] = {"nominal": nominal, "delay": delay.as_dict(), "keeper_wins": delay.failed,
                                  "sigma_level": v.sigma_level, "meets": v.meets,
                                  "gaussian_yield": M.gaussian_yield(v.sigma_level)}
        cells[n] = {"cell": n, "runs": s["runs"], "hold_runs": s["hold_runs"], "seed": s["seed"],
                    "evaluate_window_s": evaluate_window(),
                    "ocv_derate": M.OCV_DERATE, "hold": {lib: h.as_dict() for lib, h in holds.items()},
                    "hold_lost": {lib: h.beyond for lib, h in holds.items()},
                    "hold_temp": HOLD_TEMP, "hold_vdd": HOLD_VDD, "corners": per_corner}
    return cells


def summary(cells: dict[str, dict]) -> dict:
    """The committed form: statistics, and the first KEPT_SAMPLES samples of each figure."""
    out = {}
    for n, c in cells.items():
        d = json.loads(json.dumps(c))
        for h in d["hold"].values():
            h["samples"] = h["samples"][:KEPT_SAMPLES]
        for pc in d["corners"].values():
            pc["delay"]["samples"] = pc["delay"]["samples"][:KEPT_SAMPLES]
        out[n] = d
    return out


def run(s: dict, progress=None) -> dict[str, dict]:
    from ..flow.pex import extracted_netlists
    from ..fsutil import write_atomic
    from ..pool import run_jobs
    from ..sim.corners import ngspice_exe
    from ..targets import record_many
    from . import report
    ngspice_exe()
    t0 = time.time()
    say = progress or (lambda m: None)
    nets = extracted_netlists(s["cells"], progress)
    todo = jobs(s, nets)
    say(f"mc: {len(todo)} ngspice jobs, {s['runs']} samples a figure, {len(s['cells'])} cells")
    res = run_jobs(todo, progress)
    cells = assemble(s, res)
    for n, c in cells.items():              # written only now: every job succeeded
        c["png"] = str(report.histograms(c, MC_DIR).relative_to(ROOT))
        write_atomic(MC_DIR / f"{n}.json", json.dumps(c, indent=1) + "\n")
    names = [c.name for c in s["corners"]]
    if sorted(s["cells"]) == sorted(domino_cells()) and "typ" in names:
        write_atomic(RESULTS, json.dumps(summary(cells), indent=1, sort_keys=True) + "\n")
        report.write_doc(report.library_table(summary(cells)))
        record_many({f"mc_sigma:{n}": c["corners"]["typ"]["sigma_level"] for n, c in cells.items()}, BY,
                    note=f"{s['runs']} samples ({s['hold_runs']} hold), seed {s['seed']}")
        say(f"wrote {RESULTS.relative_to(ROOT)} and the table in docs/mc.md")
    say(f"mc: {time.time() - t0:.0f} s")
    return cells
