"""Minimum pulse widths (Liberty `min_pulse_width_high` / `_low`) by bisection inside ngspice.

One job is one pulse (a pin, high or low) of one cell at one corner, at the
kit's fastest slew and the lightest load: a scalar per pin and level, not the
kit's 4-point mpw table (that would cost four times as much; the width is
measured between the pulse's 50 % points, which is what a timer compares).
The set-up vectors are simulated once (`constraints.prepared_state`); every
transient starts from their end state by `.ic`.  The width is bisected from
[one 0-100 % ramp, PULSE_MAX] down to RESOLUTION; the widest pulse must pass
(else an error).  The `also` pins (a domino's data input) make the same pulse
(both edges with the pin's: a footless domino's input may be high only
while CLK is).

Pass, `check`:
  'end'    the output ends at `expect` (within 10 % of the rail) a settle
           window after the pulse, e.g. a flip-flop toggled by a clock pulse,
           a latch loaded, a domino precharged (X back low with every input
           low in the following evaluate phase, the keeper completing D);
  'reach'  the output reaches 90 % of `expect`'s rail during the window, e.g.
           a domino's evaluation reaching X before the precharge takes it back.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import SkerroError
from ..sim.corners import Corner, prepare_run_dir, run_ngspice
from .arcs import PulseStim
from .constraints import CONSTRAINT_TMAX, IC_HOLD, _head, prepared_state
from .spice import CORNER_SETTLE, FAST_SLEW, RAMP_PER_SLEW, TAIL, _n

PULSE_MAX = 3e-9          # s: widest pulse tried (times the corner factor); must pass
RESOLUTION = 5e-12        # s
PREP_SETTLE = 2e-9        # s after each set-up step (times the corner factor)
WINDOW = 1.5e-9           # s simulated after the pulse (times the corner factor)
END_TOL = 0.1             # 'end': within this fraction of VDD of the rail
REACH = 0.9               # 'reach': this fraction of the swing


@dataclass
class PulseJob:
    cell: str
    corner: Corner
    label: str
    netlist: Path
    subckt: str
    ports: list
    inputs: list
    outputs: list
    stim: PulseStim
    load: float                 # pF on every output
    # s after every set-up step (times the corner factor): long enough for the
    # slowest evaluation (lck at slow: 1.4 ns), the constraint jobs' 0.4 ns is not
    prep_settle: float = PREP_SETTLE

    def cost(self) -> int:
        return 12 * 20


@dataclass
class PulseResult:
    label: str
    width: dict = field(default_factory=dict)     # (pin, 'high'|'low') -> ns
    seconds: float = 0.0
    transients: int = 0


def plan_pulse_jobs(s, c: Corner, idx) -> list[PulseJob]:
    from .arcs import inputs, outputs
    return [PulseJob(s.name, c, f"min_pulse_width {p.pin} {p.level}", s.netlist.path, s.netlist.subckt,
                     list(s.netlist.ports), inputs(s.spec), outputs(s.spec), p, idx.loads[0])
            for p in s.arcs.pulses]


def deck_text(job: PulseJob, ic: dict[str, float], state: dict) -> str:
    c, st = job.corner, job.stim
    vdd = c.vdd
    f = CORNER_SETTLE.get(c.name, 1.0)
    r = FAST_SLEW * RAMP_PER_SLEW
    base = IC_HOLD * f
    rest = "1" if st.level == "low" else "0"
    if state[st.pin] != rest:
        raise SkerroError(f"{job.cell}: {job.label}: the set-up leaves {st.pin} at {state[st.pin]}, "
                          f"a {st.level} pulse starts from {rest}")
    lvl = lambda v: _n(vdd if v == "1" else 0.0)
    fixed = {p: [f"0 {lvl(state[p])}"] for p in job.inputs}
    out = st.output
    L = _head(job, fixed)
    L += [f".ic v({n})={_n(v)}" for n, v in ic.items()]
    L += [".control", "set noaskquit", f"save v({out})"]
    L += [f"let {v} = 0" for v in ("lo", "hi", "w", "t2", "t3", "tend", "tstop", "ok", "vend", "vx")]
    other = "0" if rest == "1" else "1"
    after = WINDOW * f

    def run() -> list[str]:
        R = [f"let const.t2 = {_n(base)} + const.w", f"let const.t3 = const.t2 + {_n(r)}",
             f"let const.tend = const.t3 + {_n(after)}", f"let const.tstop = const.tend + {_n(TAIL)}",
             f"alter @VIN_{st.pin}[pwl] = [ 0 {lvl(rest)} {_n(base)} {lvl(rest)} {_n(base + r)} {lvl(other)} "
             f"$&const.t2 {lvl(other)} $&const.t3 {lvl(rest)} ]"]
        for p in st.also:
            to = "1" if state[p] == "0" else "0"
            R.append(f"alter @VIN_{p}[pwl] = [ 0 {lvl(state[p])} {_n(base)} {lvl(state[p])} "
                     f"{_n(base + r)} {lvl(to)} $&const.t2 {lvl(to)} $&const.t3 {lvl(state[p])} ]")
        R += [f"tran {_n(CONSTRAINT_TMAX)} $&const.tstop 0 {_n(CONSTRAINT_TMAX)}", 'echo "PRUN"',
              f"meas tran vend find v({out}) at=$&const.tend",
              f"meas tran vx {'max' if st.expect == '1' else 'min'} v({out}) from={_n(base)} to=$&const.tend",
              "let const.vend = vend", "let const.vx = vx", "destroy", "let const.ok = 0"]
        if st.check == "end":
            cond = (f"const.vend > {_n(vdd * (1 - END_TOL))}" if st.expect == "1"
                    else f"const.vend < {_n(vdd * END_TOL)}")
        else:
            cond = (f"const.vx > {_n(vdd * REACH)}" if st.expect == "1" else f"const.vx < {_n(vdd * (1 - REACH))}")
        R += [f"if {cond}", "let const.ok = 1", "end"]
        return R

    L += [f"let const.lo = {_n(r)}", f"let const.hi = {_n(PULSE_MAX * f)}",
          "let const.w = const.hi", *run(), "if const.ok = 0", 'echo "PFAIL widest"', "end",
          "let const.w = const.lo", *run(), "if const.ok = 1", "let const.hi = const.lo", "end",
          f"while const.hi - const.lo > {_n(RESOLUTION)}", "let const.w = (const.lo + const.hi) / 2", *run(),
          "if const.ok = 1", "let const.hi = const.w", "else", "let const.lo = const.w", "end", "end",
          'echo "PRES $&const.hi"', ".endc", ".end", ""]
    return "\n".join(L)


_RES = re.compile(r"^PRES (\S+)", re.M)


def run_pulse_job(job: PulseJob, run_dir: Path) -> PulseResult:
    from .arcs import parse_vector
    t0 = time.time()
    rd = prepare_run_dir(run_dir)
    state: dict = {}
    for v in job.stim.prepare:
        state.update(parse_vector(v))
    try:
        (rd / "pulse.cir").write_text(deck_text(job, prepared_state(job, rd), state))
        log = run_ngspice(rd / "pulse.cir")
    except SkerroError as e:
        raise SkerroError(f"{job.cell} {job.corner.name} {job.label}: {e}")
    text = log.read_text(errors="replace")
    if "PFAIL" in text:
        raise SkerroError(f"{job.cell} {job.corner.name} {job.label}: fails even at "
                          f"{PULSE_MAX * 1e9:g} ns x corner factor (log {log})")
    m = _RES.search(text)
    if not m:
        raise SkerroError(f"{job.cell} {job.corner.name} {job.label}: no result (log {log})")
    return PulseResult(job.label, {(job.stim.pin, job.stim.level): float(m.group(1)) * 1e9},
                       time.time() - t0, len(re.findall(r"^PRUN", text, re.M)))
