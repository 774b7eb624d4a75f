"""ngspice decks for characterisation: many table points in one ngspice process.

A *delay job* is one cell, one corner and one arc group (one related pin and
one output).  Its sequences (see arcs.py) are laid end to end on one time
line; every vector is a *step*: the inputs that change ramp linearly (the
swept slew on a measured step, FAST_SLEW otherwise) and the step then waits
for the cell to come to rest -- SETTLE(load) when an output moves, a short
QUIET_SETTLE when the cell's logic model says none does.  A `.control` block
walks the 7 x 7 table: for each point it `alter`s the input waveforms and the
load and runs `tran` and `meas` -- one ngspice process, 49 transients.

Per measured step the deck measures the 50 % delay, the 20-80 % output
transition, the supply charge of the step (internal energy) and the related
input's charge (pin capacitance).  At the end of every step every output must
sit within SETTLE_TOL of a rail: a step too short for its load is re-run with a
doubled settle time rather than measured from a moving start.

Input waveforms are linear ramps: a 20-80 % slew s is a 0-100 % ramp of
s / 0.6.
"""
from __future__ import annotations

import re
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import SkerroError
from ..sim.corners import Corner, model_lines, prepare_run_dir, run_ngspice
from .arcs import Sequence, parse_vector

# Method constants: the kit's thresholds (50 % delay, 20-80 % slew) and our time step.
DELAY_TH = 0.5
SLEW_LO, SLEW_HI = 0.2, 0.8
RAMP_PER_SLEW = 1.0 / (SLEW_HI - SLEW_LO)     # 0-100 % ramp of a linear 20-80 % slew
FAST_SLEW = 0.0186e-9        # s: the kit's smallest slew index, for the set-up steps
# Largest time step of a table point: a fraction of the fastest output transition it
# can show, estimated from its input slew and load (docs/char.md: error against 1 ps steps).
TMAX_FRAC = 1 / 5
TRANS_EST0 = 15e-12          # s: an output transition no cell beats at the lightest load
TRANS_EST_SLEW = 0.02        # of the input slew (a slow input slows the output a little)
TRANS_EST_PER_PF = 3.5e-9    # s/pF
TMAX_MIN, TMAX_MAX = 1.5e-12, 60e-12
STEP0 = 20e-12               # s: the DC start needs no settling, only a short hold before the first ramp
SETTLE_TOL = 0.02            # fraction of VDD: outputs at rest at the end of a step
# Settle time of a step after its ramp: SETTLE0 + SETTLE_PER_PF x load, times the corner factor.
SETTLE0 = 0.4e-9
SETTLE_PER_PF = 12e-9
CORNER_SETTLE = {"typ": 1.0, "slow": 1.7, "fast": 0.8}
# A step that moves no output (by the cell's logic model) only lets inner nodes settle.
QUIET_SETTLE = 0.2e-9
RETRIES = 3                  # times the settle time is multiplied by RETRY_FACTOR before giving up
RETRY_FACTOR = 4             # (a pulse stretcher's output falls nanoseconds after its input)
TAIL = 20e-12               # s simulated past the last step, so the last "at" lies inside


def _n(x: float) -> str:
    """A number for the deck: %.9g in SI units (deterministic text)."""
    return f"{x:.9g}"


@dataclass
class Measured:
    """One measured step: which table it fills."""
    tag: tuple                 # ('delay', arc_index, out_edge) | ('hidden', index, in_edge)
    related: str
    rel_edge: str              # 'rise' | 'fall'
    output: str | None         # None for hidden power
    out_edge: str | None


@dataclass
class Step:
    changes: dict              # pin -> '0'|'1'
    measured: Measured | None
    quiet: bool = False        # known to move no output: settles for tq, not tw
    unknown: tuple = ()        # outputs the logic model leaves unknown after this step
                               # (a stage no vector has set yet): not held to a rail


@dataclass
class Timeline:
    """Steps end to end.  Step 0 is the DC start and lasts STEP0; step k > 0
    lasts its ramp (tr when measured, the fast ramp otherwise) plus its settle
    (tq when quiet, tw otherwise).  A start time is therefore
    STEP0 + nf * fast + nm * tr + nw * tw + nq * tq."""
    steps: list
    initial: dict              # every input's value at t = 0

    def counts(self, k: int) -> tuple[int, int, int, int]:
        """(fast ramps, measured ramps, loud settles, quiet settles) before step k."""
        nf = nm = nw = nq = 0
        for st in self.steps[1:k]:
            if st.changes:
                if st.measured:
                    nm += 1
                else:
                    nf += 1
            if st.quiet:
                nq += 1
            else:
                nw += 1
        return nf, nm, nw, nq

    @staticmethod
    def ramp(step: "Step", tr: float) -> float:
        if not step.changes:
            return 0.0
        return tr if step.measured else FAST_SLEW * RAMP_PER_SLEW

    def start(self, k: int, tr: float, tw: float, tq: float) -> float:
        if k == 0:
            return 0.0
        nf, nm, nw, nq = self.counts(k)
        return STEP0 + nf * FAST_SLEW * RAMP_PER_SLEW + nm * tr + nw * tw + nq * tq

    def stop(self, tr: float, tw: float, tq: float) -> float:
        return self.start(len(self.steps), tr, tw, tq)


def timeline(seqs: list[tuple[Sequence, Measured | None]], inputs: list[str], model=None) -> Timeline:
    """Sequences end to end: the first vector of the first sequence is the DC start (step 0).

    `model(list of full input vectors) -> list of output dicts` (a logic model of
    the cell, when there is one) marks the steps that move no output as quiet.
    """
    steps: list[Step] = []
    state: dict = {}
    initial: dict = {}
    chain: tuple = ()      # vectors applied since the last full set-up
    fulls: list = []       # the full input vector after each step
    for seq, meas in seqs:
        vecs = seq.vectors
        # A sequence that starts with everything applied since the last set-up
        # continues from where that left the cell (e.g. a hidden-power edge
        # right after the delay edge it follows).
        skip = len(chain) if (chain and len(vecs) > len(chain) and tuple(vecs[:len(chain)]) == chain) else 0
        chain = tuple(vecs)
        parsed = seq.steps()
        for i in range(skip, len(vecs)):
            v = parsed[i]
            changes = {p: x for p, x in v.items() if state.get(p) != x}
            last = i == len(vecs) - 1
            if not initial:
                initial = dict(v)
                changes = {}
            elif not changes and not last:
                continue        # nothing moves: no step needed
            state.update(v)
            fulls.append(dict(state))
            steps.append(Step(changes, meas if (meas and last) else None))
    missing = set(inputs) - set(initial)
    if missing:
        raise SkerroError(f"first vector leaves {sorted(missing)} unset")
    if model is not None:
        outs = model(fulls)
        if outs is not None:
            for k, o in enumerate(outs):
                steps[k].unknown = tuple(sorted(p for p, v in o.items() if v not in ("0", "1")))
            for k in range(1, len(steps)):
                a, b = outs[k - 1], outs[k]
                known = all(x in ("0", "1") for x in list(a.values()) + list(b.values()))
                steps[k].quiet = known and a == b and not (steps[k].measured and steps[k].measured.output)
    return Timeline(steps, initial)


def pwl_points(tl: Timeline, pin: str, vdd: float, tr: float, tw: float, tq: float) -> list[str]:
    """The PWL (time, value) list of one input for one table point."""
    level = tl.initial[pin]
    pts = [(0.0, level)]
    for k, st in enumerate(tl.steps):
        if pin not in st.changes:
            continue
        t0 = tl.start(k, tr, tw, tq)
        pts.append((t0, level))
        level = st.changes[pin]
        pts.append((t0 + Timeline.ramp(st, tr), level))
    return [f"{_n(t)} {_n(vdd if v == '1' else 0.0)}" for t, v in pts]


@dataclass
class DelayJob:
    cell: str
    corner: Corner
    group: str                   # label, e.g. 'A0->X'
    netlist: Path                # file holding the subckt
    subckt: str
    ports: list                  # subckt port order (pin names)
    inputs: list
    outputs: list
    output: str                  # the output the load sweeps
    seqs: list                   # [(Sequence, Measured)]
    slews: list                  # ns
    loads: list                  # pF
    settle_scale: float = 1.0
    settle_fit: tuple | None = None      # (settle s, s/pF, fastest transition s, s/pF) from the probes
    probe_jobs: list = field(default_factory=list)   # the jobs whose probes this one uses (empty: itself)
    own_probe: object = None             # the job of this one's kind whose probe gives its time step
    model: object = None         # logic model marking quiet steps (see timeline)
    coarse: bool = False         # energy and charge only (no output edge to time): TMAX_MAX steps
    nodesets: bool = True        # seed every transient's operating point (see with_nodesets)


@dataclass
class PointResult:
    delay: float | None = None       # ns
    slew: float | None = None        # ns
    energy: float | None = None      # pJ, from VDD over the step
    out_swing: float | None = None   # V: output at the end minus at the start of the step
    in_charge: float | None = None   # pC drawn from the related input's source


@dataclass
class JobResult:
    job: DelayJob
    # (tag, slew index, load index) -> PointResult
    points: dict = field(default_factory=dict)
    seconds: float = 0.0
    transients: int = 0


def _meas_name(kind: str, i: int, j: int, k: int) -> str:
    return f"{kind}_{i}_{j}_{k}"


def deck_text(job: DelayJob, tw_scale: dict | None = None, points: list | None = None) -> tuple[str, Timeline]:
    """The deck of a delay job; `points` limits it to some (slew, load) indices."""
    c = job.corner
    vdd = c.vdd
    tl = timeline(job.seqs, job.inputs, job.model)
    tw_scale = tw_scale or {}
    points = points or [(i, j) for i in range(len(job.slews)) for j in range(len(job.loads))]
    def point(i, j):
        cl = job.loads[j]
        tr = job.slews[i] * 1e-9 * RAMP_PER_SLEW
        scale = tw_scale.get((i, j), 1.0)
        return tr, _settle(job, cl) * scale, _quiet(job) * scale, cl

    tr, tw, tq, cl = point(*points[0])
    L = [f"* skerro char: {job.cell} {c.name} {job.group}",
         *model_lines(c),
         f".include {job.netlist}",
         f"VDD VDD 0 {_n(vdd)}",
         "VSS VSS 0 0",
         *[f"VIN_{p} {p} 0 pwl({' '.join(pwl_points(tl, p, vdd, tr, tw, tq))})" for p in job.inputs],
         f"XDUT {' '.join(job.ports)} {job.subckt}",
         # The supply's charge, integrated by the simulator itself: node QVDD holds it in pC
         # (as volts).  A post-hoc integral of i(VDD) carries an error of ~0.2 % of the
         # load's C V^2, which is larger than a small cell's internal energy.
         "FQVDD 0 QVDD VDD 1", "CQVDD QVDD 0 1p", "RQVDD QVDD 0 1e15", ".ic v(QVDD)=0",
         # the same for each input's charge (pin capacitance)
         *[x for p in job.inputs for x in (f"FQIN_{p} 0 QIN_{p} VIN_{p} 1", f"CQIN_{p} QIN_{p} 0 1p",
                                             f"RQIN_{p} QIN_{p} 0 1e15", f".ic v(QIN_{p})=0")]]
    min_load = job.loads[0] * 1e-12
    for o in job.outputs:
        L.append(f"CL_{o} {o} 0 {_n(cl * 1e-12 if o == job.output else min_load)}")
    # Each table point: new input waveforms and load by `alter` (no `reset`: it
    # costs ~20 ms, more than a light-load transient), then tran and meas.
    L += [".control", "set noaskquit",
          "save " + " ".join([f"v({p})" for p in job.inputs + job.outputs]
                             + ["v(QVDD)"] + [f"v(QIN_{p})" for p in job.inputs])]
    half, lo, hi = DELAY_TH * vdd, SLEW_LO * vdd, SLEW_HI * vdd
    for n, (i, j) in enumerate(points):
        tr, tw, tq, cl = point(i, j)
        tmax = TMAX_MAX if job.coarse else tmax_for(job.slews[i], cl, job.settle_fit)
        if n:
            L += [f"alter @VIN_{p}[pwl] = [ {' '.join(pwl_points(tl, p, vdd, tr, tw, tq))} ]"
                  for p in job.inputs]
            L.append(f"alter CL_{job.output} c={_n(cl * 1e-12)}")
        L.append(f"tran {_n(tmax)} {_n(tl.stop(tr, tw, tq) + TAIL)} 0 {_n(tmax)}")
        for k, st in enumerate(tl.steps):
            t0 = tl.start(k, tr, tw, tq)
            t1 = tl.start(k + 1, tr, tw, tq)
            for o in job.outputs:
                L.append(f"meas tran {_meas_name('end', i, j, k)}_{o.lower()} find v({o}) at={_n(t1)}")
            m = st.measured
            if not m:
                continue
            dirn = "rise" if m.rel_edge == "rise" else "fall"
            L.append(f"meas tran {_meas_name('e', i, j, k)}_0 find v(QVDD) at={_n(t0)}")
            L.append(f"meas tran {_meas_name('e', i, j, k)}_1 find v(QVDD) at={_n(t1)}")
            L.append(f"meas tran {_meas_name('q', i, j, k)}_0 find v(QIN_{m.related}) at={_n(t0)}")
            L.append(f"meas tran {_meas_name('q', i, j, k)}_1 find v(QIN_{m.related}) at={_n(t1)}")
            if m.output:
                od = "rise" if m.out_edge == "rise" else "fall"
                L.append(f"meas tran {_meas_name('d', i, j, k)} trig v({m.related}) val={_n(half)} {dirn}=1 "
                         f"td={_n(t0)} targ v({m.output}) val={_n(half)} {od}=1 td={_n(t0)}")
                a, b = (lo, hi) if od == "rise" else (hi, lo)
                L.append(f"meas tran {_meas_name('s', i, j, k)} trig v({m.output}) val={_n(a)} {od}=1 "
                         f"td={_n(t0)} targ v({m.output}) val={_n(b)} {od}=1 td={_n(t0)}")
    L += [".endc", ".end", ""]
    return "\n".join(L), tl


def tmax_for(slew_ns: float, load_pf: float, fit: tuple | None = None) -> float:
    """Largest time step: TMAX_FRAC of the estimated fastest output transition at this point.

    With the cell's probe (`fit` = its settle fit: [2] transition at no load,
    [3] per pF, from its fastest edges at the fastest slew) the estimate is the
    cell's own line; else TRANS_EST0 + TRANS_EST_PER_PF x load.  Slower inputs
    add TRANS_EST_SLEW x slew."""
    t0, per_pf = (TRANS_EST0, TRANS_EST_PER_PF) if fit is None else fit[2:4]
    est = t0 + TRANS_EST_SLEW * slew_ns * 1e-9 + per_pf * load_pf
    return min(TMAX_MAX, max(TMAX_MIN, est * TMAX_FRAC))


def _quiet(job: DelayJob) -> float:
    return QUIET_SETTLE * CORNER_SETTLE.get(job.corner.name, 1.0) * job.settle_scale


def _settle(job: DelayJob, load_pf: float) -> float:
    if job.settle_fit is not None:          # measured by the probe (run_delay_job)
        at0, per_pf = job.settle_fit[:2]
        return (at0 + per_pf * load_pf) * job.settle_scale
    return (SETTLE0 + SETTLE_PER_PF * load_pf) * CORNER_SETTLE.get(job.corner.name, 1.0) * job.settle_scale


_MEAS = re.compile(r"^([a-z]+_\d+_\d+_\d+(?:_\w+)?)\s*=\s*([-+0-9.eE]+)", re.M)


def parse_meas(log: Path) -> dict[str, float]:
    return {m.group(1): float(m.group(2)) for m in _MEAS.finditer(log.read_text(errors="replace"))}


_NODE = re.compile(r"^([a-z_][\w.#]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def with_nodesets(deck_text: str, run_dir: Path) -> str:
    """The deck with a `.nodeset` for every node, taken from one operating point of it.

    Every transient of a job starts from the same DC point; on a latch or
    flip-flop ngspice needs gmin stepping to find it (~25 ms, more than many
    short transients).  Seeded with the answer, it converges in a few
    iterations.  The operating point runs in its own small process first.
    """
    head = deck_text[:deck_text.index(".control")]
    op = run_dir / "op.cir"
    op.write_text(head + ".control\nset noaskquit\nop\nprint all\n.endc\n.end\n")
    log = run_ngspice(op)
    nodes = [(n, v) for n, v in _NODE.findall(log.read_text(errors="replace")) if "#" not in n]
    if not nodes:
        raise SkerroError(f"no operating point in {log}")
    sets = "".join(f".nodeset v({n})={v}\n" for n, v in nodes)
    return head + sets + deck_text[len(head):]


PROBE = True                 # fit the settle times per job (else the fixed rule)
PROBE_SETTLE = 5.0           # the probe's settle time, in units of the default
PROBE_TAIL = 1.5             # 80 % -> 98 % of an edge, in 20-80 % transitions (exponential tail)
PROBE_MARGIN = 1.3


_probe_cache: dict = {}
_probe_locks: dict = {}
_probe_guard = threading.Lock()


def probe_settle(job: DelayJob, run_dir: Path) -> tuple | None:
    """(settle at no load s, settle per pF s/pF, fastest transition at no load s,
    per pF s/pF) of this cell's outputs, from two transients.

    The fixed rule (SETTLE0 + SETTLE_PER_PF x load) suits kit-like output
    stages; a slow cell (a long-channel domino: a nanosecond from input to
    output at any load) needs more, a strong buffer less.  The fastest slew is
    run at the lightest and the heaviest load with generous steps; for each the
    time from the end of the input ramp to 98 % of the output edge (the 80 %
    point plus PROBE_TAIL transitions) is fitted by a line in the load.
    """
    jl, jh = 0, len(job.loads) - 1
    text, tl = deck_text(job, {(0, jl): PROBE_SETTLE, (0, jh): PROBE_SETTLE}, [(0, jl), (0, jh)])
    rd = prepare_run_dir(run_dir)
    if job.nodesets:
        text = with_nodesets(text, rd)
    deck = rd / "probe.cir"
    deck.write_text(text)
    log = run_lenient(deck)
    text_log = log.read_text(errors="replace")
    need = {}
    fastest = {}          # the fastest output transition at each load
    tr = job.slews[0] * 1e-9 * RAMP_PER_SLEW
    for j in (jl, jh):
        worst = 0.0
        for k, st in enumerate(tl.steps):
            if not (st.measured and st.measured.output):
                continue
            m = re.search(rf"^{_meas_name('s', 0, j, k)}\s*=\s*(\S+)\s+targ=\s*(\S+)", text_log, re.M)
            if not m:
                return None
            trans, t80 = float(m.group(1)), float(m.group(2))
            scale = PROBE_SETTLE
            t_ramp_end = tl.start(k, tr, _settle(job, job.loads[j]) * scale, _quiet(job) * scale) + tr
            worst = max(worst, t80 + PROBE_TAIL * trans - t_ramp_end)
            fastest[j] = min(fastest.get(j, trans), trans)
        need[j] = worst * PROBE_MARGIN
    dl = job.loads[jh] - job.loads[jl]
    per_pf = max(0.0, (need[jh] - need[jl]) / dl)
    at0 = max(SETTLE0, need[jl] - per_pf * job.loads[jl])
    t_per_pf = max(0.0, (fastest[jh] - fastest[jl]) / dl)
    t0 = max(0.0, fastest[jl] - t_per_pf * job.loads[jl])
    return at0, per_pf, t0, t_per_pf


def run_lenient(deck: Path) -> Path:
    """run_ngspice, but a failed `meas` (an edge that did not happen in its window)
    is left to the caller, which re-runs the point with a longer step."""
    try:
        return run_ngspice(deck)
    except SkerroError:
        log = deck.with_suffix(".log")
        if not log.is_file():
            raise
        bad = [ln for ln in log.read_text(errors="replace").splitlines()
               if ln.lower().startswith(("error", "fatal")) or "singular matrix" in ln.lower()
               or "timestep too small" in ln.lower()]
        if bad and all(ln.startswith("Error: measure") for ln in bad):
            return log
        raise


def run_delay_job(job: DelayJob, run_dir: Path) -> JobResult:
    """Run the job's deck; steps that did not settle are re-run with more time."""
    t0 = time.time()
    res = JobResult(job)
    if job.settle_fit is None and PROBE and (job.probe_jobs or len(job.loads) > 1):
        # Inputs of one kind (A0..A15 of a domino) share one probe, always run on the
        # same job of the kind (`probe_jobs`) so that the result does not depend on
        # which thread gets there first; a job with one load takes the largest fit.
        fits = []
        own = None
        for pj in job.probe_jobs or [job]:
            key = (pj.cell, pj.corner.name, str(pj.netlist), pj.netlist.stat().st_mtime_ns, pj.group)
            with _probe_guard:
                lock = _probe_locks.setdefault(key, threading.Lock())
            with lock:
                if key not in _probe_cache:
                    _probe_cache[key] = probe_settle(pj, run_dir.parent / f"probe_{pj.group.replace('->', '_')}")
                    res.transients += 2
            fits.append(_probe_cache[key])
            if pj is (job.own_probe or job):
                own = _probe_cache[key]
        fits = [f for f in fits if f is not None]
        if fits:
            # the longest settle of any kind (set-up steps), and the time step from
            # this job's own measured edges (else the fastest of all)
            t = own[2:4] if own else (min(f[2] for f in fits), min(f[3] for f in fits))
            job.settle_fit = (max(f[0] for f in fits), max(f[1] for f in fits), *t)
    todo = [(i, j) for i in range(len(job.slews)) for j in range(len(job.loads))]
    scale: dict = {}
    vdd = job.corner.vdd
    for attempt in range(RETRIES + 1):
        rd = prepare_run_dir(run_dir / f"try{attempt}")
        text, tl = deck_text(job, scale, todo)
        deck = rd / "char.cir"
        try:
            if job.nodesets:
                text = with_nodesets(text, rd)
            deck.write_text(text)
            log = run_lenient(deck)
        except SkerroError as e:
            raise SkerroError(f"{job.cell} {job.corner.name} {job.group}: {_explain(str(e), job, tl)}")
        res.transients += len(todo)
        vals = parse_meas(log)
        again = []
        for i, j in todo:
            unsettled = []
            for k, st in enumerate(tl.steps):
                for o in job.outputs:
                    if o in st.unknown:
                        continue
                    v = vals.get(f"{_meas_name('end', i, j, k)}_{o.lower()}")
                    if v is None:
                        raise SkerroError(f"{job.cell} {job.corner.name} {job.group}: no value for {o} "
                                          f"at the end of step {k} (log {log})")
                    if min(abs(v), abs(v - vdd)) > SETTLE_TOL * vdd:
                        unsettled.append((k, o, v))
            # an edge that did not happen within the step is a step too short: try longer
            missing = [k for k, st in enumerate(tl.steps) if st.measured and st.measured.output
                       and (_meas_name("d", i, j, k) not in vals or _meas_name("s", i, j, k) not in vals)]
            if unsettled or missing:
                again.append((i, j))
                continue
            for k, st in enumerate(tl.steps):
                m = st.measured
                if not m:
                    continue
                pr = PointResult()
                e = _meas_name("e", i, j, k)
                pr.energy = (vals[e + "_0"] - vals[e + "_1"]) * vdd     # pC x V = pJ (FQVDD counts delivered charge negative)
                if m.output:
                    before = vals[f"{_meas_name('end', i, j, k - 1)}_{m.output.lower()}"]
                    after = vals[f"{_meas_name('end', i, j, k)}_{m.output.lower()}"]
                    pr.out_swing = after - before
                q = _meas_name("q", i, j, k)
                pr.in_charge = abs(vals[q + "_1"] - vals[q + "_0"])          # pC
                if m.output:
                    pr.delay = vals[_meas_name("d", i, j, k)] * 1e9
                    pr.slew = vals[_meas_name("s", i, j, k)] * 1e9
                res.points[(m.tag, i, j)] = pr
        if not again:
            break
        if attempt == RETRIES:
            i, j = again[0]
            raise SkerroError(f"{job.cell} {job.corner.name} {job.group}: an output edge did not happen or "
                              f"did not come to rest within a step even with {RETRY_FACTOR ** RETRIES}x settle "
                              f"time (slew {job.slews[i]} ns, load {job.loads[j]} pF; log {log}): "
                              f"an output that does not reach a rail is a cell defect")
        for p in again:
            scale[p] = scale.get(p, 1.0) * RETRY_FACTOR
        todo = again
    res.seconds = time.time() - t0
    return res


def _explain(msg: str, job: DelayJob, tl: Timeline) -> str:
    """Turn 'measure d_3_1_5 failed' into which arc and point failed."""
    m = re.search(r"measure\s+([a-z])_(\d+)_(\d+)_(\d+)", msg)
    if not m:
        return msg
    kind, i, j, k = m.group(1), *map(int, m.groups()[1:])
    st = tl.steps[k].measured
    what = {"d": "delay", "s": "output transition", "e": "energy", "q": "input charge"}.get(kind, kind)
    if st is None:
        return msg
    return (f"{what} not measurable: {st.related} {st.rel_edge} -> {st.output} {st.out_edge} did not happen "
            f"(slew {job.slews[i]} ns, load {job.loads[j]} pF; {msg.split('(log')[-1].strip(' )')})")


# ---------------------------------------------------------------------------
# Leakage: one DC operating point, one cell copy per state
# ---------------------------------------------------------------------------
# Why DC and not the end of a long transient: after an input edge the inner
# nodes of a transistor stack settle through leakage alone, in microseconds
# (a kit OR4 still drew 2 nA, 25x its leakage, 90 ns after its last edge).
# States that are held by feedback (a domino's keeper, a latch) get their
# output as a nodeset, and the operating point is checked against it.
LEAK_TOL = 0.1               # fraction of VDD: an expected output must be this close to its rail
LEAK_TMAX = 20e-12


@dataclass
class LeakJob:
    cell: str
    corner: Corner
    netlist: Path
    subckt: str
    ports: list
    inputs: list
    outputs: list
    states: list                 # [LeakState]
    load: float                  # pF on every output
    stateful: bool = False       # holds state: reach each state by a transient first


LEAK_STEP = 1e-9             # s per set-up vector when a state is reached by a transient


def _leak_deck(job: LeakJob, sources: str, nodesets: dict | None = None) -> list[str]:
    """One DUT copy per state; sources 'dc' (the state's inputs) or 'pwl' (its vectors in time)."""
    c = job.corner
    L = [f"* skerro char leakage: {job.cell} {c.name}", *model_lines(c), f".include {job.netlist}",
         "VSS VSS 0 0"]
    for n, st in enumerate(job.states):
        vecs = [parse_vector(v) for v in st.prepare]
        state: dict = {}
        for v in vecs:
            state.update(v)
        L.append(f"VDD_{n} VDD_{n} 0 {_n(c.vdd)}")
        for p in job.inputs:
            lvl = lambda x: _n(c.vdd if x == "1" else 0.0)
            if sources == "dc":
                L.append(f"VIN_{n}_{p} {p}_{n} 0 {lvl(state[p])}")
            else:
                level = vecs[0][p]
                pts = [f"0 {lvl(level)}"]
                for k, v in enumerate(vecs[1:], 1):
                    if p in v and v[p] != level:
                        t0 = k * LEAK_STEP
                        pts += [f"{_n(t0)} {lvl(level)}", f"{_n(t0 + FAST_SLEW * RAMP_PER_SLEW)} {lvl(v[p])}"]
                        level = v[p]
                L.append(f"VIN_{n}_{p} {p}_{n} 0 pwl({' '.join(pts)})")
        nodes = {p: (f"VDD_{n}" if p == "VDD" else "VSS" if p == "VSS" else f"{p}_{n}") for p in job.ports}
        L.append(f"XDUT_{n} {' '.join(nodes[p] for p in job.ports)} {job.subckt}")
        exp = parse_vector(st.expect) if st.expect else {}
        for o in job.outputs:
            L.append(f"CL_{n}_{o} {o}_{n} 0 {_n(job.load * 1e-12)}")
            if o in exp and nodesets is None:
                L.append(f".nodeset v({o}_{n})={_n(c.vdd if exp[o] == '1' else 0.0)}")
    for node, v in (nodesets or {}).items():
        L.append(f".nodeset v({node})={v}")
    return L


def _leak_run(deck_lines: list[str], rd: Path, name: str, job: LeakJob) -> str:
    deck = rd / name
    deck.write_text("\n".join(deck_lines))
    try:
        return run_ngspice(deck).read_text(errors="replace")
    except SkerroError as e:
        raise SkerroError(f"{job.cell} {job.corner.name} leakage: {e}")


def run_leak_job(job: LeakJob, run_dir: Path) -> dict[str, float]:
    """when -> leakage power in pW (current of the copy's own VDD source).

    A cell with a logic model (combinational, domino) has one DC solution per
    input state, found by an operating point seeded at the expected outputs.
    A cell that holds state (no model: latches, flip-flops) is first walked
    into each state by a transient of its set-up vectors; every node's voltage
    at the end seeds the operating point, so it lands in that state.
    """
    c = job.corner
    rd = prepare_run_dir(run_dir)
    nodesets = None
    if job.stateful:
        base = _leak_deck(job, "pwl", {})
        names = [n for n, _ in _NODE.findall(_leak_run(base + [".control", "set noaskquit", "op", "print all",
                                                                ".endc", ".end", ""], rd, "nodes.cir", job))
                 if "#" not in n]
        tend = max(len(s.prepare) for s in job.states) * LEAK_STEP
        tran = base + [".control", "set noaskquit", f"tran {_n(LEAK_TMAX)} {_n(tend + TAIL)} 0 {_n(LEAK_TMAX)}"]
        tran += [f"meas tran ns_{k}_0_0 find v({n}) at={_n(tend)}" for k, n in enumerate(names)]
        tran += [".endc", ".end", ""]
        vals = {m.group(1): float(m.group(2)) for m in _MEAS.finditer(_leak_run(tran, rd, "walk.cir", job))}
        nodesets = {n: _n(vals[f"ns_{k}_0_0"]) for k, n in enumerate(names) if f"ns_{k}_0_0" in vals}
    expects = [parse_vector(st.expect) if st.expect else {} for st in job.states]
    L = _leak_deck(job, "dc", nodesets) + [".control", "set noaskquit", "op"]
    for n, exp in enumerate(expects):
        L.append(f"print i(VDD_{n})")
        for o in exp:
            L.append(f"print v({o}_{n})")
    L += [".endc", ".end", ""]
    text = _leak_run(L, rd, "leak.cir", job)
    log = rd / "leak.log"
    vals = {m.group(1).lower(): float(m.group(2)) for m in
            re.finditer(r"^([iv]\([\w]+\))\s*=\s*([-+0-9.eE]+)", text, re.M)}
    out = {}
    for n, st in enumerate(job.states):
        for o, want in expects[n].items():
            v = vals.get(f"v({o.lower()}_{n})")
            target = c.vdd if want == "1" else 0.0
            if v is None or abs(v - target) > LEAK_TOL * c.vdd:
                raise SkerroError(f"{job.cell} {c.name} leakage state '{st.when}': {o} = {v} V, "
                                  f"expected {want} (log {log})")
        i = vals.get(f"i(vdd_{n})")
        if i is None:
            raise SkerroError(f"{job.cell} {c.name} leakage: no supply current for '{st.when}' (log {log})")
        out[st.when] = -i * c.vdd * 1e12
    return out
