"""Constraint tables (setup, hold, recovery, removal) by bisection inside ngspice.

One job is one constraint arc and one edge of the constrained pin: its 4 x 4
table (constrained slew x related slew) is searched in ONE ngspice process.
The set-up vectors are simulated once (`prepared_state`); every transient
starts from their end state by `.ic`.  The `.control` block runs, per table
point, a reference transient (the delay the push-out is judged against; reused
from a neighbouring point where it cannot differ), brackets the point around a
prediction from the points already found, and halves the bracket until it is
narrower than RESOLUTION, moving the two edges by `alter` with times computed
in ngspice's own control language.

Offsets are between the 50 % points of the two edges; larger is always
safer:  kind 'before' (setup, recovery): offset = t(clock) - t(constrained);
kind 'after' (hold, removal): offset = t(constrained) - t(clock).  The table
value is the smallest passing offset (negative values are allowed).

Pass criterion, decided from the first reference run: if the output
already holds the expected value before either edge (removal, or a hold whose
set-up stores the same value), it may not move by more than GLITCH x VDD;
otherwise the output changes to the expected value, launched either by the
clock edge (flip-flop) or by the constrained edge through an open latch, and
it must be past 50 % at 1.1 x the reference delay from that edge (a 10 %
push-out) and still there one delay after the clock edge.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import SkerroError
from ..sim.corners import Corner, model_lines, prepare_run_dir, run_ngspice
from .arcs import ConstraintArc, ConstraintStim, Sequence, parse_vector
from .spice import (CORNER_SETTLE, DELAY_TH, FAST_SLEW, RAMP_PER_SLEW, TAIL, Timeline, _n, timeline,
                    with_nodesets)

# Search interval of a table point: +-(OFFSET_MARGIN + OFFSET_PER_RAMP x the two 0-100 %
# ramps), halved until narrower than RESOLUTION.  The kit's constraints lie within
# +-(0.15 ns + 0.15 x ramps); a result on the interval's edge is an error, never a clamp.
OFFSET_MARGIN = 0.3e-9
OFFSET_PER_RAMP = 0.3
RESOLUTION = 3e-12
PUSHOUT = 1.1                              # 'before': output must be past 50 % at 1.1 x reference delay
GLITCH = 0.2                               # 'after': the output may move at most this fraction of VDD
CONSTRAINT_TMAX = 20e-12                   # s (against 5 ps: within 3 ps but one point, 9 ps)
PREP_SETTLE = 0.4e-9                       # s after every set-up step (times the corner factor)
WINDOW_AFTER = 0.8e-9                      # s simulated after the later edge (times the corner factor)
CHECK_MARGIN = 20e-12                      # s simulated past the push-out check time
WARM_WIDTH = 6e-12                         # s: half the first bracket around a predicted point
IC_HOLD = 0.1e-9                           # s from the prepared state to the earliest edge (times the corner factor)


@dataclass
class ConstraintJob:
    cell: str
    corner: Corner
    label: str
    netlist: Path
    subckt: str
    ports: list
    inputs: list
    outputs: list
    arc_index: int
    arc: ConstraintArc
    edge: str                   # constrained pin edge
    stim: ConstraintStim
    cslews: list                # ns, 4
    load: float                 # pF on every output

    def cost(self) -> int:
        return len(self.cslews) ** 2 * 12 * 20


@dataclass
class ConstraintResult:
    label: str
    tables: dict = field(default_factory=dict)    # (arc index, edge) -> 4x4 ns
    seconds: float = 0.0
    transients: int = 0


def plan_constraint_jobs(s, c: Corner, idx) -> list[ConstraintJob]:
    from .arcs import inputs, outputs
    jobs = []
    for ci, a in enumerate(s.arcs.constraints):
        for e in ("rise", "fall"):
            st = a.edges.get(e)
            if st is None:
                continue
            jobs.append(ConstraintJob(s.name, c, f"{a.timing_type} {a.pin}-{a.related} {e}",
                                      s.netlist.path, s.netlist.subckt, list(s.netlist.ports),
                                      inputs(s.spec), outputs(s.spec), ci, a, e, st,
                                      list(idx.cslews), idx.loads[0]))
    return jobs


def search_interval(rd: float, rc: float) -> tuple[float, float]:
    w = OFFSET_MARGIN + OFFSET_PER_RAMP * (rd + rc)
    return -w, w


def _prep_timeline(job: ConstraintJob) -> tuple[Timeline, dict, float]:
    """The set-up vectors as steps; returns the timeline, the state after it, and its end time."""
    tl = timeline([(Sequence(job.stim.prepare), None)], job.inputs)
    state: dict = {}
    for v in job.stim.prepare:
        state.update(parse_vector(v))
    settle = getattr(job, "prep_settle", PREP_SETTLE) * CORNER_SETTLE.get(job.corner.name, 1.0)
    end = tl.stop(0.0, settle, settle)
    return tl, state, end


def _fixed_points(tl: Timeline, pin: str, vdd: float, settle: float) -> tuple[list, str]:
    """PWL points of a pin through the set-up, and its level at the end."""
    level = tl.initial[pin]
    pts = [(0.0, level)]
    for k, st in enumerate(tl.steps):
        if pin in st.changes:
            t0 = tl.start(k, 0.0, settle, settle)
            pts.append((t0, level))
            level = st.changes[pin]
            pts.append((t0 + FAST_SLEW * RAMP_PER_SLEW, level))
    return [f"{_n(t)} {_n(vdd if v == '1' else 0.0)}" for t, v in pts], level


def _head(job: ConstraintJob, sources: dict) -> list[str]:
    """Models, the cell, its supplies and loads, and one PWL source per input."""
    c = job.corner
    L = [f"* skerro char constraint: {job.cell} {c.name} {job.label}", *model_lines(c),
         f".include {job.netlist}", f"VDD VDD 0 {_n(c.vdd)}", "VSS VSS 0 0"]
    L += [f"VIN_{p} {p} 0 pwl({' '.join(sources[p])})" for p in job.inputs]
    L.append(f"XDUT {' '.join(job.ports)} {job.subckt}")
    L += [f"CL_{o} {o} 0 {_n(job.load * 1e-12)}" for o in job.outputs]
    return L


_NV = re.compile(r"^nv_(\d+)\s*=\s*([-+0-9.eE]+)", re.M)


def prepared_state(job: ConstraintJob, run_dir: Path) -> dict[str, float]:
    """Every internal node's voltage once the set-up vectors have been applied and settled.

    The set-up (a reset, a load, a shift: up to seven vectors) is simulated
    once per job here; every bisection transient then starts from this state
    by `.ic`, which makes those transients two to three times shorter than
    ones that replay the set-up each time.
    """
    c = job.corner
    # (a pulse job sets its own, longer prep_settle: a slow domino must finish evaluating)
    settle = getattr(job, "prep_settle", PREP_SETTLE) * CORNER_SETTLE.get(c.name, 1.0)
    tl, _, t_prep = _prep_timeline(job)
    t_end = t_prep + settle
    head = _head(job, {p: _fixed_points(tl, p, c.vdd, settle)[0] for p in job.inputs})
    text = with_nodesets("\n".join(head) + "\n.control\n.endc\n.end\n", run_dir)
    # with_nodesets ran the operating point: its nodes are those of the netlist
    nodes = re.findall(r"^\.nodeset v\((\S+)\)=", text, re.M)
    keep = [n for n in nodes if "." in n]       # the cell's own nodes (not inputs, supplies, outputs)
    keep += [o.lower() for o in job.outputs]
    body = text[:text.index(".control")]
    ctl = [".control", "set noaskquit", f"tran {_n(CONSTRAINT_TMAX)} {_n(t_end + TAIL)} 0 {_n(CONSTRAINT_TMAX)}"]
    ctl += [f"meas tran nv_{k} find v({n}) at={_n(t_end)}" for k, n in enumerate(keep)]
    ctl += [".endc", ".end", ""]
    deck = run_dir / "prepare.cir"
    deck.write_text(body + "\n".join(ctl))
    log = run_ngspice(deck)
    got = {int(k): float(v) for k, v in _NV.findall(log.read_text(errors="replace"))}
    if len(got) != len(keep):
        raise SkerroError(f"{job.cell} {c.name} {job.label}: set-up state incomplete (log {log})")
    return {n: got[k] for k, n in enumerate(keep)}


def deck_text(job: ConstraintJob, ic: dict[str, float]) -> str:
    """The bisection deck, starting from the prepared state `ic` (node -> V)."""
    c = job.corner
    vdd = c.vdd
    a, st = job.arc, job.stim
    f = CORNER_SETTLE.get(c.name, 1.0)
    settle = PREP_SETTLE * f
    _, state, _ = _prep_timeline(job)
    t_prep = 0.0
    dpin, cpin = a.pin, a.related
    d_from = state[dpin]
    d_to = "1" if job.edge == "rise" else "0"
    if d_from == d_to:
        raise SkerroError(f"{job.cell}: {a.timing_type} {dpin} {job.edge}: the set-up leaves {dpin} at {d_from} already")
    c_to = "1" if st.related_edge == "rise" else "0"
    if state[cpin] == c_to:
        raise SkerroError(f"{job.cell}: {a.timing_type}: the set-up leaves {cpin} at {c_to} already")
    half = DELAY_TH * vdd
    out = st.output
    want_hi = st.expect == "1"
    # inputs stand at their set-up levels; the cell starts in the prepared state
    fixed = {p: [f"0 {_n(vdd if state[p] == '1' else 0.0)}"] for p in job.inputs}
    L = _head(job, fixed)
    L += [f".ic v({n})={_n(v)}" for n, v in ic.items()]
    L += [".control", "set noaskquit", f"save v({out}) v({dpin}) v({cpin})"]
    # create the control vectors in the const plot (assigning const.x needs an existing x)
    L += [f"let {v} = 0" for v in ("lo", "hi", "off", "shift", "td50", "tc50", "td0", "td1", "tc0",
                                   "tc1", "tend", "tstop", "tchk", "tf0", "tl50", "launch", "dref", "ok", "keep", "vstart", "vchk",
                                   "vend", "vx", "pred", "w", "needref", "found")]
    L += [f"let {v}{i}_{j} = 0" for v in "rd" for i in range(len(job.cslews)) for j in range(len(job.cslews))]
    lvl = lambda v: _n(vdd if v == "1" else 0.0)
    after = WINDOW_AFTER * f
    base = t_prep + IC_HOLD * f              # earliest start of either edge
    n = len(job.cslews)
    for i, sd in enumerate(job.cslews):       # constrained pin slew
        for j, sc in enumerate(job.cslews):   # related pin slew
            rd = sd * 1e-9 * RAMP_PER_SLEW
            rc = sc * 1e-9 * RAMP_PER_SLEW
            lo, hi = search_interval(rd, rc)
            # (a step tied to the slower ramps moved points by up to 250 ps: the
            # race inside the cell is fast whatever the input slew)
            tmax = CONSTRAINT_TMAX
            # The earlier edge starts at `base`; `off` is a control-language vector.
            if st.kind == "before":       # off = tc50 - td50
                first, second, r1, r2 = "td", "tc", rd, rc
            else:                         # off = td50 - tc50
                first, second, r1, r2 = "tc", "td", rc, rd

            def run(ref: bool) -> list[str]:
                """One transient at const.off; sets const.ok (1 pass, 0 fail)."""
                R = []
                # both edges start at or after `base`: first50 = base + max(r1/2, r2/2 - off)
                R += [f"let const.shift = {_n(r1 / 2)}",
                      f"if {_n(r2 / 2)} - const.off > const.shift", f"let const.shift = {_n(r2 / 2)} - const.off",
                      "end",
                      f"let const.{first}50 = {_n(base)} + const.shift",
                      f"let const.{second}50 = const.{first}50 + const.off",
                      f"let const.td0 = const.td50 - {_n(rd / 2)}", f"let const.td1 = const.td50 + {_n(rd / 2)}",
                      f"let const.tc0 = const.tc50 - {_n(rc / 2)}", f"let const.tc1 = const.tc50 + {_n(rc / 2)}",
                      f"let const.tend = const.tc1 + {_n(after)}",
                      "if const.td1 > const.tc1", f"let const.tend = const.td1 + {_n(after)}", "end"]
                R += ["let const.tf0 = const.td0", "if const.tc0 < const.td0", "let const.tf0 = const.tc0", "end"]
                if not ref:
                    # the launching edge's 50 % time in this run, and the push-out check time
                    R += ["let const.tl50 = const.td50", "if const.launch = 1", "let const.tl50 = const.tc50", "end",
                          f"let const.tchk = const.tl50 + const.dref * {_n(PUSHOUT)}"]
                    if st.kind == "before":
                        # simulate only to the check, and past the closing edge by one delay
                        R += ["let const.tend = const.tchk", "if const.tc1 + const.dref > const.tend",
                              "let const.tend = const.tc1 + const.dref", "end",
                              "if const.td1 > const.tend", "let const.tend = const.td1", "end",
                              f"let const.tend = const.tend + {_n(CHECK_MARGIN)}"]
                    else:
                        # a capture is decided about one delay after the later edge
                        R += ["if const.keep = 0", "let const.tend = const.tchk",
                              "if const.td1 + const.dref > const.tend", "let const.tend = const.td1 + const.dref",
                              "end", f"let const.tend = const.tend + {_n(CHECK_MARGIN)}", "end"]
                else:
                    R.append("let const.tchk = const.tend")
                R += ["if const.tchk > const.tend", "let const.tchk = const.tend", "end",
                      f"alter @VIN_{dpin}[pwl] = [ {' '.join(fixed[dpin])} $&const.td0 {lvl(d_from)} "
                      f"$&const.td1 {lvl(d_to)} ]",
                      f"alter @VIN_{cpin}[pwl] = [ {' '.join(fixed[cpin])} $&const.tc0 {lvl(state[cpin])} "
                      f"$&const.tc1 {lvl(c_to)} ]",
                      f"let const.tstop = const.tend + {_n(TAIL)}",
                      f"tran {_n(tmax)} $&const.tstop 0 {_n(tmax)}",
                      'echo "CRUN"',
                      f"meas tran vstart find v({out}) at=$&const.tf0",
                      f"meas tran vchk find v({out}) at=$&const.tchk",
                      f"meas tran vend find v({out}) at=$&const.tend",
                      f"meas tran vx {'min' if want_hi else 'max'} v({out}) from=$&const.tf0 to=$&const.tend",
                      "let const.vstart = vstart", "let const.vchk = vchk", "let const.vend = vend",
                      "let const.vx = vx"]
                if ref:
                    # Does the output already hold the expected value (keep: no glitch allowed), or
                    # change to it -- launched by the clock edge (flip-flop) or by the
                    # constrained edge through an open latch?  The reference delay is from that edge.
                    R += ["let const.keep = 0", f"if const.vstart {'>' if want_hi else '<'} {_n(half)}",
                          "let const.keep = 1", "end",
                          "if const.keep = 0",
                          f"meas tran dcross when v({out})={_n(half)} {'rise' if want_hi else 'fall'}=LAST",
                          "let const.launch = 1", "let const.dref = dcross - const.tc50",
                          "if dcross < const.tc50", "let const.launch = 0", "let const.dref = dcross - const.td50",
                          "end", "end"]
                R.append("destroy")
                glitch_ok = (f"const.vx > {_n(vdd * (1 - GLITCH))}" if want_hi else f"const.vx < {_n(vdd * GLITCH)}")
                past = ">" if want_hi else "<"
                # (the reference run has no push-out time yet: it only has to end right)
                chk = f"const.vend {past} {_n(half)}" if ref else f"const.vchk {past} {_n(half)}"
                R += ["let const.ok = 0",
                      "if const.keep = 1", f"if {glitch_ok}", "let const.ok = 1", "end",
                      "else", f"if {chk}", f"if const.vend {past} {_n(half)}",
                      "let const.ok = 1", "end", "end", "end"]
                if not ref:
                    R += ["if const.ok = 1", "let const.hi = const.off", "else", "let const.lo = const.off", "end"]
                return R

            # Warm start: the table is smooth, so the point is first bracketed within
            # +-WARM_WIDTH of a prediction from the points already found (the bracket
            # widens fourfold while it misses), then bisected to RESOLUTION.
            have = lambda a, b: 0 <= a < n and 0 <= b < n and (a, b) < (i, j)
            if have(i, j - 1) and have(i - 1, j) and have(i - 1, j - 1):
                pred = f"const.r{i}_{j - 1} + const.r{i - 1}_{j} - const.r{i - 1}_{j - 1}"
            elif have(i, j - 1) and have(i, j - 2):
                pred = f"2 * const.r{i}_{j - 1} - const.r{i}_{j - 2}"
            elif have(i - 1, j) and have(i - 2, j):
                pred = f"2 * const.r{i - 1}_{j} - const.r{i - 2}_{j}"
            elif have(i, j - 1):
                pred = f"const.r{i}_{j - 1}"
            elif have(i - 1, j):
                pred = f"const.r{i - 1}_{j}"
            else:
                pred = None
            # The reference run: a pass far from the constraint that gives the delay
            # the push-out is measured against.  The first point of a table takes the
            # widest offset.  Later points reuse a neighbour's delay where it cannot
            # differ: a delay launched by the clock edge depends on the clock's slew
            # only (the point before in the same column), one launched by the
            # constrained edge on that edge's slew only (the point before in the same
            # row), and a value that is merely kept needs no delay.  Otherwise the
            # reference runs OFFSET_MARGIN above the prediction (a shorter transient),
            # falling back to the widest offset if that does not pass.
            L += [f"let const.lo = {_n(lo)}", f"let const.hi = {_n(hi)}"]
            ref_lines = [*run(True), "if const.ok = 0", "let const.off = const.hi", *run(True), "end",
                         "if const.ok = 0", f'echo "CFAIL {i} {j} reference"', "end",
                         "let const.hi = const.off"]
            if pred is not None:
                L += [f"let const.pred = {pred}",
                      "if const.pred < const.lo", "let const.pred = const.lo", "end",
                      "if const.pred > const.hi", "let const.pred = const.hi", "end",
                      "let const.needref = 1", "if const.keep = 1", "let const.needref = 0", "end"]
                if i > 0:
                    L += ["if const.launch = 1", f"let const.dref = const.d{i - 1}_{j}", "let const.needref = 0", "end"]
                if j > 0:
                    L += ["if const.launch = 0", f"let const.dref = const.d{i}_{j - 1}", "let const.needref = 0", "end"]
                L += ["if const.needref = 1", f"let const.off = const.pred + {_n(OFFSET_MARGIN)}",
                      "if const.off > const.hi", "let const.off = const.hi", "end",
                      *ref_lines, "end"]
            else:
                L += ["let const.dref = 0", "let const.off = const.hi", *ref_lines]
            if pred is not None:
                L += [f"let const.w = {_n(WARM_WIDTH)}", "let const.found = 0",
                      # upward: the point above the prediction must pass
                      "let const.off = const.pred + const.w",
                      "while const.off < const.hi", *run(False),
                      "if const.ok = 1", "let const.found = 1", "break", "end",
                      "let const.w = const.w * 4", "let const.off = const.pred + const.w", "end",
                      # without a reference run, the upper end is a pass only once one was seen
                      "if const.needref = 0", "if const.found = 0", "let const.off = const.hi", *run(True),
                      "if const.ok = 0", f'echo "CFAIL {i} {j} widest offset"', "end", "end", "end",
                      # downward: the point below must fail
                      "let const.w = " + _n(WARM_WIDTH), "let const.off = const.pred - const.w",
                      "if const.off > const.hi - const.w - const.w", "let const.off = const.hi - const.w - const.w", "end",
                      "while const.off > const.lo", *run(False),
                      "if const.ok = 0", "break", "end",
                      "let const.w = const.w * 4", "let const.off = const.hi - const.w", "end"]
            L += [f"while const.hi - const.lo > {_n(RESOLUTION)}",
                  "let const.off = (const.lo + const.hi) / 2", *run(False), "end",
                  f"let const.r{i}_{j} = const.hi", f"let const.d{i}_{j} = const.dref"]
            L.append(f'echo "CRES {i} {j} $&const.hi $&const.lo"')
    L += [".endc", ".end", ""]
    return "\n".join(L)


_RES = re.compile(r"^CRES (\d+) (\d+) (\S+) (\S+)", re.M)
_FAIL = re.compile(r"^CFAIL (\d+) (\d+) (\w+)", re.M)


def run_constraint_job(job: ConstraintJob, run_dir: Path) -> ConstraintResult:
    t0 = time.time()
    rd = prepare_run_dir(run_dir)
    deck = rd / "constraint.cir"
    try:
        deck.write_text(deck_text(job, prepared_state(job, rd)))
        log = run_ngspice(deck)
    except SkerroError as e:
        raise SkerroError(f"{job.cell} {job.corner.name} {job.label}: {e}")
    text = log.read_text(errors="replace")
    fail = _FAIL.search(text)
    if fail:
        i, j = int(fail.group(1)), int(fail.group(2))
        raise SkerroError(f"{job.cell} {job.corner.name} {job.label}: the cell fails even with a "
                          f"generous margin (slews {job.cslews[i]}, {job.cslews[j]} ns; log {log})")
    n = len(job.cslews)
    table = [[None] * n for _ in range(n)]
    for m in _RES.finditer(text):
        i, j = int(m.group(1)), int(m.group(2))
        hi, lo = float(m.group(3)), float(m.group(4))
        lo0, _ = search_interval(job.cslews[i] * 1e-9 * RAMP_PER_SLEW, job.cslews[j] * 1e-9 * RAMP_PER_SLEW)
        if lo <= lo0 * (1 - 1e-6):
            raise SkerroError(f"{job.cell} {job.corner.name} {job.label}: passes even at the search "
                              f"interval's end ({lo0 * 1e9:.3f} ns; slews {job.cslews[i]}, {job.cslews[j]} ns): "
                              f"widen OFFSET_MARGIN")
        table[i][j] = hi * 1e9       # the smallest passing offset found, ns
    if any(v is None for row in table for v in row):
        raise SkerroError(f"{job.cell} {job.corner.name} {job.label}: incomplete results (log {log})")
    runs = len(re.findall(r"^CRUN", text, re.M))
    res = ConstraintResult(job.label, {(job.arc_index, job.edge): table}, time.time() - t0, runs)
    return res
