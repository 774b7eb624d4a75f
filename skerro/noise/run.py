"""`skerro noise`: every figure of skerro.noise.measure for a set of domino cells.

`settings(...)` checks the command's input before anything runs (one line per
fault); `run(...)` extracts the cells, runs every bench as its own job on the
shared pool (skerro.pool, one ngspice thread each), then writes, only once
every job has succeeded: build/noise/CELL.json and its PNGs, and, when the run
covered every domino cell, the library's committed results docs/noise.json
and the table in docs/noise.md (both read by the datasheets).

Jobs (each cell; the sfld cell of the same fan-in joins the ANI jobs as the
normalisation reference even when not asked for):
  ani    per corner x paper supply (1.0, 1.2 V) x clock (1 GHz, column):
         the cycle deck (event, energy), then the ANI search, A0 alone and all inputs
  vil    per corner: every supply of --vdd
  hold   mos_tt and mos_ff x (--vdd and 0.8 and 1.2 V), at --temp
  typ    the evaluate supply current at the kit's typ corner (mos_tt, 1.2 V, 25 C)
"""
from __future__ import annotations

import json
import time
from dataclasses import dataclass
from pathlib import Path

from .. import BUILD_DIR, ROOT
from ..cellspec import load
from ..errors import SkerroError
from ..sim.corners import corners as parse_corners
from . import bench as B, domino_cells, select_dominoes
from . import measure as M

NOISE_DIR = BUILD_DIR / "noise"
RESULTS = ROOT / "docs" / "noise.json"       # committed: the last full run, read by datasheets and docs
PAPER_VDDS = (1.0, 1.2)                      # the first paper's 1 V, and the kit's nominal 1.2 V
HOLD_VDDS = (0.8, 1.2)                       # the hold test's supplies (issue 11)
VDD_RANGE = (0.6, 1.4)                       # V accepted for --vdd
TEMP_RANGE = (-40.0, 150.0)                  # deg C accepted for --temp (the kit models' range of use)
TYP = B.Cond("mos_tt", 1.2, 25.0)            # the kit's typ corner, for the bias figure of the Liberty


@dataclass
class Settings:
    cells: list[str]
    libs: list[str]          # model sections from --corner
    corner_names: list[str]
    temp: float
    vdds: list[float]

    @property
    def hold_vdds(self) -> list[float]:
        return sorted(set(self.vdds) | set(HOLD_VDDS))


def _number(text: str, what: str) -> float:
    try:
        v = float(text)
    except ValueError:
        raise SkerroError(f"{what} {text!r}: not a number")
    if v != v or v in (float("inf"), float("-inf")):
        raise SkerroError(f"{what} {text!r}: not a number")
    return v


def settings(pattern: str, corner_text: str = "typ", temp_text: str = "110",
             vdd_text: str = "0.8,0.9,1.0,1.1,1.2") -> Settings:
    """The command's input, checked; raises SkerroError (one line) on the first fault."""
    cs = parse_corners(corner_text)
    temp = _number(str(temp_text).strip(), "temperature")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise SkerroError(f"temperature {temp:g} C outside {TEMP_RANGE[0]:g}..{TEMP_RANGE[1]:g} C")
    parts = [p.strip() for p in str(vdd_text).split(",") if p.strip()]
    if not parts:
        raise SkerroError("--vdd: no supply given")
    vdds = []
    for p in parts:
        v = _number(p, "supply")
        if not VDD_RANGE[0] <= v <= VDD_RANGE[1]:
            raise SkerroError(f"supply {v:g} V outside {VDD_RANGE[0]:g}..{VDD_RANGE[1]:g} V")
        if v not in vdds:
            vdds.append(round(v, 4))
    cells = select_dominoes(pattern, "noise figures are")
    return Settings(cells, [c.lib for c in cs], [c.name for c in cs], temp, sorted(vdds))


def reference(name: str) -> str:
    """The sfld cell of the same fan-in (ANI is normalised to it)."""
    return f"skr_dor{load(name).CELL.notes['fanin']}_sfld"


# ------------------------------------------------------------------- jobs ---
def _ani_job(name, lib, vdd, temp, clock, period, netlist):
    cond = B.Cond(lib, vdd, temp)
    d = NOISE_DIR / "runs" / name / f"{lib}_{vdd:g}V_{temp:g}C_{clock}"
    c = M.cycle(name, cond, period, d / "cycle", netlist)
    out = {"lib": lib, "vdd": vdd, "temp": temp, "clock": clock, **M.as_dict(c)}
    for mode in ("one", "all"):
        out[mode] = M.as_dict(M.ani(name, cond, c, mode, d / mode, netlist))
    return out


def _vil_job(name, lib, temp, vdds, netlist):
    d = NOISE_DIR / "runs" / name / f"{lib}_{temp:g}C_vil"
    return [{"lib": lib, "temp": temp, **M.as_dict(v)} for v in M.vil(name, lib, temp, vdds, d, netlist)]


def _hold_job(name, cond: B.Cond, netlist):
    d = NOISE_DIR / "runs" / name / f"hold_{cond.lib}_{cond.vdd:g}V_{cond.temp:g}C"
    return M.as_dict(M.hold(name, cond.lib, d, cond.vdd, cond.temp, netlist))


def jobs(s: Settings, netlists: dict[str, Path]) -> dict[str, tuple]:
    """Job id -> (function, args), the slowest first (the pool takes them in order)."""
    refs = [reference(n) for n in s.cells]
    ani_cells = s.cells + [r for r in dict.fromkeys(refs) if r not in s.cells]
    clk = B.clocks()
    out: dict[str, tuple] = {}
    for clock in sorted(clk, key=lambda c: -clk[c]):
        for n in ani_cells:
            for lib in s.libs:
                for v in PAPER_VDDS:
                    out[f"ani {n} {lib} {v:g} V {clock}"] = (_ani_job, (n, lib, v, s.temp, clock, clk[clock], netlists[n]))
    for n in s.cells:
        for lib in M.HOLD_LIBS:
            for v in s.hold_vdds:
                out[f"hold {n} {lib} {v:g} V"] = (_hold_job, (n, B.Cond(lib, v, s.temp), netlists[n]))
        out[f"typ {n}"] = (_hold_job, (n, TYP, netlists[n]))
        for lib in s.libs:
            out[f"vil {n} {lib}"] = (_vil_job, (n, lib, s.temp, s.vdds, netlists[n]))
    return out


# ---------------------------------------------------------------- results ---
def _hold_summary(holds: list[dict], vdds: list[float]) -> dict:
    """Verdict at 1.2 V and 0.8 V, the lowest supply from which every higher
    one holds at both models, and the margin (10 % VDD - highest X) at 1.2 V."""
    ok = {v: all(h["holds"] for h in holds if h["vdd"] == v) for v in vdds}
    lowest = None
    for v in sorted(vdds, reverse=True):
        if not ok[v]:
            break
        lowest = v
    at12 = [h for h in holds if h["vdd"] == 1.2]
    worst = max(h["xmax"] for h in at12)
    return {"holds_1p2": ok.get(1.2), "holds_0p8": ok.get(0.8), "lowest_vdd": lowest,
            "xmax_1p2": {h["lib"]: h["xmax"] for h in at12},
            "margin_1p2": B.HOLD_LIMIT * 1.2 - worst}


def assemble(s: Settings, res: dict[str, object]) -> dict[str, dict]:
    """Per-cell results from the job results (keys as in jobs())."""
    anis = {}
    for k, v in res.items():
        if k.startswith("ani "):
            anis[(k.split()[1], v["lib"], v["vdd"], v["clock"])] = v
    for (n, lib, vdd, clock), a in anis.items():
        ref = anis.get((reference(n), lib, vdd, clock))
        for mode in ("one", "all"):
            mine, base = a[mode]["ani"], (ref or {}).get(mode, {}).get("ani")
            a[mode]["norm"] = (mine / base) if (mine is not None and base) else None
    cells = {}
    for n in s.cells:
        spec = load(n).CELL
        holds = [res[f"hold {n} {lib} {v:g} V"] for lib in M.HOLD_LIBS for v in s.hold_vdds]
        cells[n] = {
            "cell": n, "style": spec.notes["style"], "fanin": spec.notes["fanin"], "K": spec.notes["K"],
            "settings": {"corners": s.corner_names, "libs": s.libs, "temp": s.temp, "vdds": s.vdds,
                         "hold_window_s": B.HOLD_WINDOW, "clocks_s": B.clocks()},
            "ani": [a for (c, *_), a in anis.items() if c == n],
            "vil": [v for lib in s.libs for v in res[f"vil {n} {lib}"]],
            "hold": holds, "hold_summary": _hold_summary(holds, s.hold_vdds),
            "typ": res[f"typ {n}"],
        }
    return cells


from ..fsutil import write_atomic as _write_atomic


def run(s: Settings, progress=None) -> dict[str, dict]:
    from ..flow.pex import extracted_netlists
    from ..pool import run_jobs
    from ..sim.corners import ngspice_exe
    from . import report
    ngspice_exe()
    t0 = time.time()
    say = progress or (lambda m: None)
    need = list(dict.fromkeys(s.cells + [reference(n) for n in s.cells]))
    nets = extracted_netlists(need, progress)
    todo = jobs(s, nets)
    say(f"noise: {len(todo)} ngspice jobs for {len(s.cells)} cells")
    res = run_jobs(todo, progress)
    cells = assemble(s, res)
    # written only now: every job succeeded
    for n, c in cells.items():
        c["png"] = [str(p.relative_to(ROOT)) for p in report.plots(c, NOISE_DIR)]
        _write_atomic(NOISE_DIR / f"{n}.json", json.dumps(c, indent=1) + "\n")
    if sorted(s.cells) == sorted(domino_cells()):
        summary = report.library_results(cells)
        _write_atomic(RESULTS, json.dumps(summary, indent=1, sort_keys=True) + "\n")
        report.write_doc(report.library_table(summary))
        say(f"wrote {RESULTS.relative_to(ROOT)} and the table in docs/noise.md")
    say(f"noise: {time.time() - t0:.0f} s")
    return cells
