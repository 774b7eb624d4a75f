"""skerro sim: a cell's extracted netlist in ngspice at the kit's corners, checked
against its Verilog model.

`simulate(cells, corners, load)` extracts the cells (in parallel), computes
each cell's vectors and the Verilog model's outputs once, then runs one
transient per (cell, corner), all in parallel, and measures them.
`simulate_netlist(spec, netlist, corner, ...)` does one run on any netlist
(the damage tests hand it a broken copy).

A run passes when, at every vector where the model gives 0 or 1, SPICE reads
the same logic at the strobe and, for a vector with a hold flag, keeps it
through the whole period; and every stated reduced swing is reached.  A cell
with no output pin gets the DC test: its static supply current at the
operating point must stay below DC_LIMIT (leakage is nA; a short is mA).
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD_DIR
from ..cellspec import CellSpec, load as load_cell
from ..errors import SkerroError
from ..fsutil import Unwritable, run_dir_lock
from . import bench as B
from . import measure as M
from .corners import Corner, prepare_run_dir, run_ngspice
from .raw import read_raw
from .vectors import SWING_TOL, SimVector, expect, outputs, sim_vectors, swing

SIM_DIR = BUILD_DIR / "sim"
DC_LIMIT = 1e-6          # A, static supply current of a cell without logic


@dataclass
class CornerResult:
    cell: str
    corner: Corner
    load: float
    vectors: list[M.VectorResult] = field(default_factory=list)
    arcs: dict[str, dict] = field(default_factory=dict)        # arc -> worst/best/pins
    slew: dict[str, float] = field(default_factory=dict)       # 'rise'/'fall' -> s at the pins
    cycles: dict[str, float] = field(default_factory=dict)     # label -> J per cycle
    swings: dict[str, dict] = field(default_factory=dict)      # node -> min/max/lo/hi/ok
    dc_current: float | None = None
    png: Path | None = None
    seconds: float = 0.0           # this simulation, wall time
    pex_seconds: float = 0.0       # the cell's extraction (or up-to-date check), wall time
    error: str | None = None       # set when the run could not be made (extraction, vectors, ngspice)

    @property
    def problems(self) -> list[str]:
        out = [self.error] if self.error else []
        for v in self.vectors:
            if not v.agrees:
                why = []
                for o, m in v.model.items():
                    if m in ("0", "1") and v.sim.get(o) != m:
                        why.append(f"{o} model {m}, SPICE {v.sim.get(o)} ({v.volts.get(o, 0):.3f} V)")
                if v.hold_ok is False:
                    why.append("hold: " + ", ".join(f"{o} {lo:.3f}..{hi:.3f} V over the period"
                                                    for o, (lo, hi) in v.hold_range.items()))
                out.append(f"vector {v.index} {_vec_text(v.inputs)}: {'; '.join(why)}")
        for node, s in self.swings.items():
            if not s["ok"]:
                out.append(f"swing of {node}: settled {s['min']:.3f}..{s['max']:.3f} V, stated "
                           f"{s['lo']:.3f}..{s['hi']:.3f} V (+-{SWING_TOL:.0%} VDD)")
        if self.dc_current is not None and abs(self.dc_current) > DC_LIMIT:
            out.append(f"DC supply current {abs(self.dc_current) * 1e6:.3g} uA > {DC_LIMIT * 1e6:g} uA")
        return out

    @property
    def ok(self) -> bool:
        return not self.problems


def _vec_text(inputs: dict[str, str]) -> str:
    return " ".join(f"{k}={v}" for k, v in inputs.items())


def inner_nets(spec: CellSpec) -> list[str]:
    """Nets of the device table that are not pins (D, F, Y1...), in table order."""
    pins = {p.name for p in spec.pins}
    out: list[str] = []
    for d in spec.devices:
        for n in (d.d, d.g, d.s):
            if n not in pins and n not in out:
                out.append(n)
    return out


def _netlist_nodes(netlist: Path) -> set[str]:
    from ..flow.pex import read_subckt, split_element
    _, ports, body = read_subckt(Path(netlist).read_text())
    nodes = {p.upper() for p in ports}
    for line in body:
        nodes.update(n.upper() for n in split_element(line)[1])
    return nodes


def cell_vectors(spec: CellSpec, source: str | None = None) -> list[SimVector]:
    """The vectors with the Verilog model's outputs and hold flags."""
    return expect(spec, sim_vectors(spec), source=source)


def simulate_netlist(spec: CellSpec, netlist: Path, corner: Corner, load: float = B.DEFAULT_LOAD,
                     out_dir: Path | None = None, vectors: list[SimVector] | None = None,
                     plot: bool = True, pin_currents: bool = False,
                     reltol: float | None = None) -> CornerResult:
    """One transient of a cell netlist at one corner, measured and checked.
    pin_currents: also save each input pin's current (bench.write_deck); the
    raw file stays in out_dir for further measurement (skerro.compare); reltol:
    the tolerance of the first run (skerro.compare starts at the retry's 1e-4)."""
    t_start = time.time()
    out_dir = Path(out_dir or SIM_DIR / spec.name / corner.name)
    with run_dir_lock(out_dir):         # a second run of the same cell and corner waits
        return _simulate_netlist(spec, netlist, corner, load, out_dir, vectors, plot, pin_currents,
                                 reltol, t_start)


def _simulate_netlist(spec, netlist, corner, load, out_dir, vectors, plot, pin_currents, reltol,
                      t_start) -> CornerResult:
    res = CornerResult(spec.name, corner, load)
    outs = outputs(spec)
    if not outs:
        return _dc_test(spec, netlist, corner, out_dir, res, t_start)
    if vectors is None:
        vectors = cell_vectors(spec)
    if not vectors:
        raise SkerroError(f"{spec.name}: no vectors")
    swings = swing(spec)
    ins = [p.name for p in spec.signal_pins if p.direction.upper() == "INPUT"]
    probes = {n: B.probe(n, spec) for n in ins + outs}
    present = _netlist_nodes(netlist)
    for node in swings:
        if node.upper() not in present:
            raise SkerroError(f"{spec.name}: node {node} of notes['swing'] is not in {netlist}")
        probes.setdefault(node, B.probe(node, spec))
    for node in inner_nets(spec):          # shown in the PNG when the netlist has them
        if node.upper() in present:
            probes.setdefault(node, B.probe(node, spec))
    run_dir = prepare_run_dir(out_dir)
    deck = B.write_deck(spec, netlist, vectors, corner, load, run_dir, list(dict.fromkeys(probes.values())),
                        pin_currents=pin_currents, reltol=reltol)
    try:
        run_ngspice(deck)
    except SkerroError as e:
        if reltol:
            raise
        # ngspice's "timestep too small" at the OR16's wide dynamic node with
        # the default reltol 1e-3 (and at other cells with 1e-4): one retry at
        # the other tolerance, then one with the tighter truncation-error factor
        # trtol 1 (default 7; seen needed: skr_dor8_df at slow with three PRE
        # fingers); a third failure is reported.
        if "Timestep too small" not in str(e):
            raise
        deck = B.write_deck(spec, netlist, vectors, corner, load, run_dir,
                            list(dict.fromkeys(probes.values())), reltol=1e-4, pin_currents=pin_currents)
        try:
            run_ngspice(deck)
        except SkerroError as e2:
            if "Timestep too small" not in str(e2):
                raise
            deck = B.write_deck(spec, netlist, vectors, corner, load, run_dir, list(dict.fromkeys(probes.values())),
                                reltol=1e-4, pin_currents=pin_currents, trtol=1)
            run_ngspice(deck)
    w = read_raw(run_dir / "bench.raw")
    missing = [n for n, p in probes.items() if p not in w]
    if missing:
        raise SkerroError(f"{spec.name}: node(s) {missing} not found in the simulation "
                          f"(an inner node must carry its schematic name)")
    t, vdd, T = w["time"], corner.vdd, B.PERIOD
    isup = w["i(vcell)"]
    out_swing = {o: swings.get(o, (0.0, 1.0)) for o in outs}

    slews: dict[str, list[float]] = {"rise": [], "fall": []}
    for k, vec in enumerate(vectors):
        prev = vectors[k - 1] if k else None
        t0, t1 = k * T, (k + 1) * T
        ts = t0 + B.STROBE
        volts = {o: M.sample(t, w[probes[o]], ts) for o in outs}
        sim = {o: M.logic(volts[o], vdd, out_swing[o]) for o in outs}
        vr = M.VectorResult(k, dict(vec.inputs), dict(vec.model), sim, volts, vec.hold, None,
                            changed=vec.changed(prev), appended=vec.appended)
        if vec.hold:
            ok = True
            for o in outs:
                lo, hi = M.window(t, w[probes[o]], t0, t1)
                vr.hold_range[o] = (lo, hi)
                ok &= M.logic(lo, vdd, out_swing[o]) == vec.model[o] == M.logic(hi, vdd, out_swing[o])
            vr.hold_ok = ok
        # input edges at the pins: slews, and the reference time of this vector's arcs
        t_in = {}
        for n in vr.changed:
            rising = vec.inputs[n] == "1"
            tc = M.crossing(t, w[probes[n]], M.DELAY_LEVEL * vdd, t0, t1, rising)
            if tc is not None:
                t_in[n] = (tc, rising)
            s = M.edge_slew(t, w[probes[n]], vdd, t0, t1, rising)
            if s is not None and len(vr.changed) == 1:
                slews["rise" if rising else "fall"].append(s)
        if prev is not None and t_in:
            for o in outs:
                a, b = prev.model.get(o), vec.model.get(o)
                if a in ("0", "1") and b in ("0", "1") and a != b:
                    lo_, hi_ = out_swing[o]
                    level = (lo_ + M.DELAY_LEVEL * (hi_ - lo_)) * vdd
                    tref_pin = max(t_in, key=lambda n: t_in[n][0])
                    tref, rising = t_in[tref_pin]
                    to = M.crossing(t, w[probes[o]], level, t0, t1, b == "1")
                    if to is not None:
                        pins = "+".join(vr.changed) if len(vr.changed) > 1 else tref_pin
                        arc = M.arc_name(pins, rising, o, b == "1")
                        vr.delays[o] = (arc, to - tref)
        vr.energy = M.energy(t, isup, vdd, t0, t1)
        res.vectors.append(vr)

    res.slew = {k: sum(v) / len(v) for k, v in slews.items() if v}
    res.arcs = _arcs(res.vectors)
    res.cycles = _cycles(spec, vectors, res.vectors)
    for node, (lo, hi) in swings.items():
        # settled levels (at the strobes): edge overshoot through gate-drain coupling is not swing
        settled = [M.sample(t, w[probes[node]], k * T + B.STROBE) for k in range(len(vectors))]
        vmin, vmax = min(settled), max(settled)
        tol = SWING_TOL * vdd
        ok = abs(vmin - lo * vdd) <= tol and abs(vmax - hi * vdd) <= tol
        res.swings[node] = dict(min=vmin, max=vmax, lo=lo * vdd, hi=hi * vdd, ok=ok)
    if plot:
        from .plot import plot_waveforms
        res.png = plot_waveforms(res, w, probes, out_dir.parent / f"{spec.name}_{corner.name}.png")
    res.seconds = time.time() - t_start
    return res


def _arcs(vrs: list[M.VectorResult]) -> dict[str, dict]:
    """Main arcs: single-input changes, grouped by input bus (A0..A7 -> A), worst and best."""
    arcs: dict[str, dict] = {}
    for v in vrs:
        if len(v.changed) != 1:
            continue
        for o, (arc, d) in v.delays.items():
            pin = v.changed[0]
            key = M.pin_group(pin) + arc[len(pin):]
            a = arcs.setdefault(key, dict(worst=d, worst_pin=pin, best=d, best_pin=pin, n=0))
            a["n"] += 1
            if d > a["worst"]:
                a["worst"], a["worst_pin"] = d, pin
            if d < a["best"]:
                a["best"], a["best_pin"] = d, pin
    return arcs


def _cycles(spec: CellSpec, vectors: list[SimVector], vrs: list[M.VectorResult]) -> dict[str, float]:
    """Energy per cycle from the cell's supply.

    Clocked cells (a CLK input): a cycle runs from a CLK fall to the next.  A
    'switching' cycle has an output at 1 in it, an 'idle' one keeps every
    output at 0 with no data input moving.  Reported: the mean over steady
    cycles, those following a cycle of the same kind and length (so a
    switching cycle pays for recharging the previous discharge).
    Combinational cells: the energy of the closed vector walk after the first
    vector (for a buffer: one rise and one fall of A).
    """
    ins = [n for n in vectors[0].inputs]
    if "CLK" not in ins:
        walk = sum(v.energy for v in vrs[1:])
        label = ("one cycle of A (rise + fall)" if len(ins) == 1 and len(vrs) == 3
                 else f"vector walk, {len(vrs) - 1} steps back to the start")
        return {label: walk}
    starts = [0] + [k for k in range(1, len(vectors))
                    if vectors[k - 1].inputs["CLK"] == "1" and vectors[k].inputs["CLK"] == "0"]
    spans = list(zip(starts, starts[1:] + [len(vectors)]))
    kinds = []
    for a, b in spans:
        vals = [x for v in vectors[a:b] for x in v.model.values()]
        data_moves = any(n != "CLK" and vectors[j].inputs[n] != vectors[j - 1].inputs[n]
                         for j in range(a + 1, b) for n in ins)
        if "1" in vals:
            kinds.append("switching")
        elif set(vals) <= {"0"} and not data_moves:
            kinds.append("idle")
        else:
            kinds.append(None)
    out: dict[str, float] = {}
    for kind in ("switching", "idle"):
        all_k = [i for i, k in enumerate(kinds) if k == kind]
        steady = [i for i in all_k if i and kinds[i - 1] == kind
                  and spans[i][1] - spans[i][0] == spans[i - 1][1] - spans[i - 1][0]]
        use = steady or all_k
        if not use:
            continue
        e = [sum(v.energy for v in vrs[spans[i][0]:spans[i][1]]) for i in use]
        n = spans[use[0]][1] - spans[use[0]][0]
        out[f"{kind} clock cycle ({n * B.PERIOD * 1e9:g} ns)"] = sum(e) / len(e)
    return out


def _dc_test(spec, netlist, corner, out_dir, res, t_start) -> CornerResult:
    run_dir = prepare_run_dir(out_dir)
    deck = B.write_dc_deck(spec, netlist, corner, run_dir)
    log = run_ngspice(deck)
    m = re.search(r"i\(vcell\)\s*=\s*([-+0-9.eE]+)", log.read_text())
    if not m:
        raise SkerroError(f"{spec.name}: DC test printed no supply current (log {log})")
    res.dc_current = float(m.group(1))
    res.seconds = time.time() - t_start
    return res


# ---------------------------------------------------------------------------
# Library runs
# ---------------------------------------------------------------------------

def simulate(names: list[str], corners: list[Corner], load: float = B.DEFAULT_LOAD,
             progress=None, jobs: int | None = None) -> dict[tuple[str, str], CornerResult]:
    """Extract, then simulate every (cell, corner) in parallel; keyed by (cell, corner name)."""
    from ..pool import jobs as default_jobs, pool, task
    from ..flow.pex import extract, kpex_exe
    from .corners import ngspice_exe
    ngspice_exe()               # missing tools: one line now, not one per cell later
    kpex_exe()
    n_jobs = jobs or default_jobs()
    specs = {n: load_cell(n).CELL for n in names}
    t0 = time.time()

    def say(msg):
        if progress:
            progress(f"{msg} ({time.time() - t0:.0f} s)")

    def prep(n):
        pex = extract(n)
        vecs = cell_vectors(specs[n]) if outputs(specs[n]) else []
        say(f"extracted {n}" + ("" if pex.extracted else " (up to date)"))
        return pex, vecs

    def sim_one(n, c):
        pex, vecs = prepared[n]
        if isinstance(pex, SkerroError):
            r = CornerResult(n, c, load, error=str(pex))
        else:
            try:
                r = simulate_netlist(specs[n], pex.netlist, c, load, None, vecs)
            except Unwritable:
                raise
            except SkerroError as e:
                r = CornerResult(n, c, load, error=str(e))
            r.pex_seconds = pex.seconds
        return r

    # One cell's failure (no extraction, no model) is that cell's result, not the run's end.
    def prep_or_error(n):
        try:
            return prep(n)
        except Unwritable:
            raise
        except SkerroError as e:
            say(f"{n}: {e}")
            return e, None

    with pool(n_jobs) as ex:
        futs = {}
        try:
            prepared = dict(zip(names, ex.map(task, [prep_or_error] * len(names), names)))
            futs = {(n, c.name): ex.submit(task, sim_one, n, c) for n in names for c in corners}
            out = {}
            for k, key in enumerate(futs, 1):
                out[key] = futs[key].result()
                say(f"[{k}/{len(futs)}] simulated {key[0]} at {key[1]}"
                    + (" (FAILED)" if not out[key].ok else ""))
        except BaseException:
            ex.shutdown(wait=False, cancel_futures=True)    # a Ctrl-C: skerro.pool ends the running tools
            raise
    return out


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def _ps(s):
    return f"{s * 1e12:.1f}"


def format_result(r: CornerResult) -> str:
    c = r.corner
    head = (f"{r.cell} at {c.name} ({c.lib}, {c.vdd:g} V, {c.temp:g} C), load {r.load * 1e15:g} fF"
            f" — {'PASS' if r.ok else 'FAIL'}")
    L = [head]
    if r.error:
        return head + f"\n  ! {r.error}"
    if r.dc_current is not None:
        L.append(f"  DC test: supply current {abs(r.dc_current) * 1e9:.3g} nA (limit {DC_LIMIT * 1e6:g} uA)")
        L += [f"  ! {p}" for p in r.problems]
        return "\n".join(L)
    if r.slew:
        L.append(f"  inputs through {B.DRIVER}; 20-80 % slew at the pins: "
                 + ", ".join(f"{k} {_ps(v)} ps" for k, v in r.slew.items())
                 + f"; strobe {B.STROBE * 1e9:g} ns into each {B.PERIOD * 1e9:g} ns vector")
    ins = list(r.vectors[0].inputs) if r.vectors else []
    outs = list(r.vectors[0].model) if r.vectors else []
    short = {n: n for n in ins}
    L.append(f"  {'#':>3}  {'inputs (' + ' '.join(ins) + ')':<{max(12, len(ins) * 2 + 10)}} "
             f"{'model':>5} {'SPICE':>5} {'V':>6} {'hold':>4}  {'E fJ':>6}  arc delay")
    for v in r.vectors:
        bits = "".join(v.inputs[n] for n in short)
        mod = "".join(v.model.values())
        sim = "".join(v.sim.values())
        volts = "/".join(f"{round(x, 2) + 0.0:.2f}" for x in v.volts.values())
        hold = "-" if v.hold_ok is None else ("ok" if v.hold_ok else "FAIL")
        arcs = "; ".join(f"{a} {_ps(d)} ps" for a, d in v.delays.values())
        flag = "" if v.agrees else "  <-- MISMATCH"
        if all(m not in "01" for m in v.model.values()):
            flag = "  (model x: not compared)"
        L.append(f"  {v.index:>3}  {bits:<{max(12, len(ins) * 2 + 10)}} {mod:>5} {sim:>5} {volts:>6} "
                 f"{hold:>4}  {round(v.energy * 1e15, 2) + 0.0:6.2f}  {arcs}{flag}")
    if r.arcs:
        L.append("  main arcs (50 % to 50 %):")
        for arc, a in r.arcs.items():
            if a["n"] > 1:
                L.append(f"    {arc:<12} worst {_ps(a['worst'])} ps ({a['worst_pin']}), "
                         f"best {_ps(a['best'])} ps ({a['best_pin']}), {a['n']} edges")
            else:
                L.append(f"    {arc:<12} {_ps(a['worst'])} ps")
    for label, e in r.cycles.items():
        L.append(f"  energy per {label}: {round(e * 1e15, 2) + 0.0:.2f} fJ")
    for node, s in r.swings.items():
        L.append(f"  swing {node} (settled, at the strobes): {s['min']:.3f}..{s['max']:.3f} V (stated {s['lo']:.3f}..{s['hi']:.3f} V)"
                 f" {'ok' if s['ok'] else 'FAIL'}")
    if r.png:
        L.append(f"  waveforms: {r.png}")
    L += [f"  ! {p}" for p in r.problems]
    return "\n".join(L)
