"""Characterise cells at a corner: plan the ngspice jobs, run them on all cores, collect tables.

Jobs: per cell and corner, one delay job per arc group (related pin, output)
-- 49 table points in one ngspice process -- one constraint job per
constraint arc, and one leakage job.  All jobs of all cells and corners go to
one thread pool (SKERRO_JOBS workers, default all cores), longest first;
progress is one line per finished job.
"""
from __future__ import annotations

import os
import re
import shutil
import statistics
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD_DIR
from ..cellspec import CellSpec, load
from ..errors import SkerroError
from ..fsutil import register_scratch
from ..sim.corners import Corner
from ..tech import kit_path
from . import liberty as lib
from .arcs import CellArcs, cell_arcs, edge_of, inputs, outputs
from .netlist import CellNetlist, cell_netlist
from .spice import DelayJob, LeakJob, Measured, run_delay_job, run_leak_job

RUN_DIR = BUILD_DIR / "char" / "runs"
CAP_LOAD_INDEX = 0           # pin capacitance: input charge with the lightest load, all slews averaged


def kit_liberty_path(c: Corner) -> Path:
    return kit_path("libs.ref", "sg13g2_stdcell", "lib", f"sg13g2_stdcell_{c.liberty}.lib")


_kit_cache: dict = {}
_kit_lock = threading.Lock()


def kit_library(c: Corner) -> lib.Group:
    with _kit_lock:
        if c.name not in _kit_cache:
            p = kit_liberty_path(c)
            if not p.is_file():
                raise SkerroError(f"kit Liberty missing: {p}")
            _kit_cache[c.name] = lib.parse(p.read_text())
        return _kit_cache[c.name]


@dataclass(frozen=True)
class Indices:
    slews: tuple       # ns, 7 (TIMING_DELAY_7x7ds1 index_1)
    loads: tuple       # pF, 7 (index_2)
    cslews: tuple      # ns, 4 (CONSTRAINT_4x4)


def kit_indices(c: Corner) -> Indices:
    """The kit's own table indices (one source: its Liberty file for the corner)."""
    L = kit_library(c)
    t = L.one("lu_table_template", "TIMING_DELAY_7x7ds1")
    k = L.one("lu_table_template", "CONSTRAINT_4x4")
    s, l = lib.indices(t)
    cs, _ = lib.indices(k)
    return Indices(tuple(s), tuple(l), tuple(cs))


@dataclass
class Subject:
    """What is characterised: a Skerro cell or a kit cell, with its arcs and netlist."""
    name: str
    spec: CellSpec
    arcs: CellArcs
    netlist: CellNetlist
    area: float


def cell_area(name: str) -> float:
    from ..lef import lef_path, parse_lef
    p = lef_path(name)
    if not p.is_file():
        raise SkerroError(f"{name}: no LEF {p}: run 'skerro build {name}'")
    m = parse_lef(p.read_text()).get(name)
    if not m or not m.size:
        raise SkerroError(f"{name}: LEF has no SIZE")
    return m.size[0] * m.size[1]


def subject(name: str) -> Subject:
    mod = load(name)
    spec = mod.CELL
    return Subject(name, spec, cell_arcs(spec, mod), cell_netlist(name), cell_area(name))


@dataclass
class ArcTables:
    delay: list          # 7x7 ns
    transition: list     # 7x7 ns
    energy: list         # 7x7 pJ (internal: load's C V^2 taken out on a rising output)


@dataclass
class CellResult:
    subject: Subject
    corner: Corner
    idx: Indices
    tables: dict = field(default_factory=dict)       # (arc index, out edge) -> ArcTables
    hidden: dict = field(default_factory=dict)       # (hidden index, in edge) -> [7] pJ
    caps: dict = field(default_factory=dict)         # pin -> {'rise': pF, 'fall': pF}
    leakage: dict = field(default_factory=dict)      # when -> pW
    constraints: dict = field(default_factory=dict)  # (constraint index, edge) -> 4x4 ns
    pulses: dict = field(default_factory=dict)       # (pin, 'high'|'low') -> min pulse width, ns
    max_caps: dict = field(default_factory=dict)     # output -> pF from the slow corner (set by char.run)
    seconds: dict = field(default_factory=dict)      # job label -> s
    transients: int = 0


def plan_delay_jobs(s: Subject, c: Corner, idx: Indices) -> list[DelayJob]:
    groups: dict = {}
    for ai, a in enumerate(s.arcs.delays):
        g = groups.setdefault((a.related, a.pin), [])
        for e in ("rise", "fall"):
            if e in a.edges:
                seq = a.edges[e]
                g.append((seq, Measured(("delay", ai, e), a.related, edge_of(seq, a.related), a.pin, e)))
    # Hidden power is a table on input slew only: one job for all of it, at the lightest load.
    hidden = []
    for hi, h in enumerate(s.arcs.hidden):
        for e in ("rise", "fall"):
            if e in h.edges:
                hidden.append((h.edges[e], Measured(("hidden", hi, e), h.pin, e, None, None)))
    jobs = []

    def job(label, seqs, out, loads, coarse=False):
        return DelayJob(coarse=coarse, cell=s.name, corner=c, group=label, netlist=s.netlist.path,
                        subckt=s.netlist.subckt, ports=list(s.netlist.ports),
                        inputs=inputs(s.spec), outputs=outputs(s.spec), output=out, seqs=seqs,
                        slews=list(idx.slews), loads=loads, model=s.arcs.model,
                        # a cell without a logic model is sequential: its DC start needs seeding
                        nodesets=s.arcs.model is None)
    kinds: dict = {}
    for (rel, out), seqs in groups.items():
        j = job(f"{rel}->{out}", seqs, out, list(idx.loads))
        # A0..A7 -> X are one kind: they share the settle-time probe of the first
        j.own_probe = kinds.setdefault(re.sub(r"\d+", "#", j.group), j)
        jobs.append(j)
    if hidden:
        jobs.append(job("hidden", hidden, outputs(s.spec)[0], [idx.loads[0]], coarse=True))
    # Every job waits as long as the slowest kind of edge of the cell needs: the
    # set-up steps of one arc are the measured edges of another (a domino's
    # CLK arc first evaluates through A0).
    for j in jobs:
        j.probe_jobs = list(kinds.values())
    return jobs


def _run_dir(root: Path, s: Subject, c: Corner, label: str) -> Path:
    safe = label.replace("->", "_").replace(" ", "_")
    return root / c.name / s.name / safe


def collect(result: CellResult, job_results) -> None:
    """Fill tables from delay-job results."""
    c, idx = result.corner, result.idx
    n_s, n_l = len(idx.slews), len(idx.loads)
    charges: dict = {}
    for jr in job_results:
        result.seconds[jr.job.group] = jr.seconds
        result.transients += jr.transients
        tags = {m.tag: m for _, m in jr.job.seqs}
        nl = len(jr.job.loads)
        for tag, m in tags.items():
            pts = {(i, j): jr.points[(tag, i, j)] for i in range(n_s) for j in range(nl)}
            for i in range(n_s):
                charges.setdefault((m.related, m.rel_edge), []).append(pts[(i, CAP_LOAD_INDEX)].in_charge)
            if tag[0] == "delay":
                _, ai, e = tag
                # Internal energy: what VDD gave minus the charge the load took from it
                # (C x swing x VDD on a rising output; a falling one discharges to VSS).
                energy = [[pts[(i, j)].energy - idx.loads[j] * max(pts[(i, j)].out_swing, 0.0) * c.vdd
                           for j in range(n_l)] for i in range(n_s)]
                result.tables[(ai, e)] = ArcTables(
                    delay=[[pts[(i, j)].delay for j in range(n_l)] for i in range(n_s)],
                    transition=[[pts[(i, j)].slew for j in range(n_l)] for i in range(n_s)],
                    energy=energy)
            else:
                _, hi, e = tag
                result.hidden[(hi, e)] = [pts[(i, CAP_LOAD_INDEX)].energy for i in range(n_s)]
    for (pin, e), qs in charges.items():
        result.caps.setdefault(pin, {})[e] = statistics.fmean(qs) / c.vdd


# ---------------------------------------------------------------------------
# Running many cells and corners
# ---------------------------------------------------------------------------

def jobs_count() -> int:
    from ..pool import jobs
    return jobs()


def characterize(subjects: list[Subject], corners: list[Corner], log=None,
                 workers: int | None = None) -> dict:
    """(cell, corner name) -> CellResult for every subject at every corner."""
    from .constraints import plan_constraint_jobs, run_constraint_job
    from .pulse import plan_pulse_jobs, run_pulse_job
    log = log or (lambda msg: print(msg, file=sys.stderr, flush=True))
    results: dict = {}
    # each run has its own directory (two `skerro char` at once must not share decks);
    # it is removed after a successful run and kept, with its logs, after a failure
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    root = Path(tempfile.mkdtemp(prefix=f"{os.getpid()}-", dir=RUN_DIR))
    register_scratch(root)          # removed if the run is interrupted (skerro.pool ends ngspice)
    work = []          # (cost estimate, label, fn, key, kind)
    for c in corners:
        idx = kit_indices(c)
        for s in subjects:
            r = CellResult(s, c, idx)
            results[(s.name, c.name)] = r
            for j in plan_delay_jobs(s, c, idx):
                steps = sum(len(seq.vectors) for seq, _ in j.seqs)
                work.append((steps * len(j.slews) * len(j.loads), f"{s.name} {c.name} {j.group}",
                             (lambda j=j, s=s, c=c: run_delay_job(j, _run_dir(root, s, c, j.group))),
                             (s.name, c.name), "delay"))
            for cj in plan_constraint_jobs(s, c, idx):
                work.append((cj.cost(), f"{s.name} {c.name} {cj.label}",
                             (lambda cj=cj, s=s, c=c: run_constraint_job(cj, _run_dir(root, s, c, cj.label))),
                             (s.name, c.name), "constraint"))
            for pj in plan_pulse_jobs(s, c, idx):
                work.append((pj.cost(), f"{s.name} {c.name} {pj.label}",
                             (lambda pj=pj, s=s, c=c: run_pulse_job(pj, _run_dir(root, s, c, pj.label))),
                             (s.name, c.name), "pulse"))
            if s.arcs.leakage:
                lj = LeakJob(s.name, c, s.netlist.path, s.netlist.subckt, list(s.netlist.ports),
                             inputs(s.spec), outputs(s.spec), s.arcs.leakage, idx.loads[0],
                             stateful=s.arcs.model is None or bool(s.arcs.liberty_groups))
                work.append((len(s.arcs.leakage) * 4, f"{s.name} {c.name} leakage",
                             (lambda lj=lj, s=s, c=c: _timed(run_leak_job, lj, _run_dir(root, s, c, "leakage"))),
                             (s.name, c.name), "leak"))
    work.sort(key=lambda w: (-w[0], w[1]))
    t0 = time.time()
    per_key: dict = {}
    n = len(work)
    with ThreadPoolExecutor(max_workers=workers or jobs_count()) as pool:
        futs = {pool.submit(w[2]): w for w in work}
        done = 0
        try:
            for f in as_completed(futs):
                w = futs[f]
                out = f.result()
                done += 1
                per_key.setdefault(w[3], []).append((w[4], w[1], out))
                log(f"[{done}/{n}] {w[1]} ({time.time() - t0:.0f} s)")
        except BaseException:
            for f in futs:
                f.cancel()
            raise
    shutil.rmtree(root, ignore_errors=True)
    for key, outs in per_key.items():
        r = results[key]
        collect(r, [o for k, _, o in outs if k == "delay"])
        for k, label, o in outs:
            if k == "leak":
                sec, leak = o
                r.leakage = leak
                r.seconds["leakage"] = sec
            elif k == "pulse":
                r.pulses.update(o.width)
                r.seconds[o.label] = o.seconds
                r.transients += o.transients
            elif k == "constraint":
                r.constraints.update(o.tables)
                r.seconds[o.label] = o.seconds
                r.transients += o.transients
    return results


def _timed(fn, *a):
    t0 = time.time()
    out = fn(*a)
    return time.time() - t0, out
