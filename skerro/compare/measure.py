"""Figures of one implementation at one corner, on its extracted netlist.

The bench is skerro.sim's (inputs through sg13g2_buf_1 from the driver's own
supply, `load` on every output, 2 ns vectors, the cell's energy from its own
VDD source), run once per implementation and corner with the plan's vectors
mapped onto its pins; simulate_netlist checks every output against the plan's
model at each strobe (a reference that does not do the function is an error,
not a row).  From the same run (bench.raw, with a 0 V source in front of
every input pin):

* delays, 50 % to 50 % at the pins: for each vector in which one input
  changes and the model's output changes (before the next input change),
  from the pin's crossing to the output's; the rise and fall figures are the
  worst of the arcs the plan names;
* energies from the cell's supply over the plan's event and idle ranges (an
  idle range in which nothing moves: the settled static power times its length);
* clock energy: VDD x the charge into the clock pins at their rising edges
  in the range (what a clock driver draws from its supply for the pin);
* input capacitance: the charge into (or, on a fall, out of) a data pin over
  a vector in which it switches (Miller charge included), / VDD; the worst
  edge of the worst pin is reported.

Leakage / bias: skerro.compare.leakage on the plan's static states.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .. import BUILD_DIR
from ..errors import SkerroError
from ..sim import bench as B
from ..sim import measure as M
from .functions import Plan, function
from .operands import Operand

RUN_DIR = BUILD_DIR / "compare" / "runs"
# ngspice's reltol for every comparison run: with the default 1e-3 most extracted
# netlists here stop on "timestep too small" (skerro sim then retries at 1e-4)
RELTOL = 1e-4


@dataclass
class Figures:
    operand: str
    impl: str
    corner: str
    load: float
    area: float                                  # um^2
    rise: float | None = None                    # s
    fall: float | None = None
    rise_arc: str = ""
    fall_arc: str = ""
    extra: dict = field(default_factory=dict)    # name -> s (e.g. clk_rise)
    e_event: float | None = None                 # J, cell supply
    e_event_clock: float = 0.0                   # J, clock pins
    e_idle: float | None = None
    e_idle_clock: float = 0.0
    leak: float | None = None                    # W, mean over the measured static states
    static: dict = field(default_factory=dict)   # state -> A
    cin: float | None = None                     # F, worst data input
    cin_pin: str = ""
    cclk: float | None = None                    # F, clock pin (largest)
    arcs: list = field(default_factory=list)     # [canonical arc, s]
    slew: dict = field(default_factory=dict)
    pex: dict = field(default_factory=dict)      # devices, R, C, C total fF

    def as_dict(self) -> dict:
        return dict(self.__dict__)


def mapped_plan(op: Operand, plan: Plan):
    """(implementation vectors as SimVectors, implementation name of each function pin)."""
    from ..sim.vectors import SimVector
    spec = op.spec
    ins = {p.name for p in spec.signal_pins if p.direction == "INPUT"}
    outs = {p.name for p in spec.signal_pins if p.direction == "OUTPUT"}
    name = {p: op.map.pins.get(p, p) for p in plan.inputs + plan.outputs}
    for p in plan.inputs:
        if name[p] not in ins:
            raise SkerroError(f"{op.impl}: no input {name[p]} for {p}")
    for p in plan.outputs:
        if name[p] not in outs:
            raise SkerroError(f"{op.impl}: no output {name[p]} for {p}")
    covered = {name[p] for p in plan.inputs} | set(op.map.tied)
    open_ = sorted(ins - covered)
    if open_:
        raise SkerroError(f"{op.impl}: input(s) {open_} neither mapped nor tied")
    inv = {"0": "1", "1": "0"}
    vecs = []
    for k, (v, m) in enumerate(zip(plan.vectors, plan.model)):
        iv = {name[p]: (inv[x] if p in op.map.inverted else x) for p, x in v.items()}
        iv.update(op.map.tied)
        vecs.append(SimVector(k, iv, None, {name[o]: m[o] for o in plan.outputs}))
    return vecs, name


def _plan(op: Operand) -> Plan:
    return function(op.function).plan(clocked=op.clocked, footed=op.footed)


def measure(op: Operand, corner, load: float, progress=None) -> Figures:
    """Extract (cached), simulate and measure one implementation at one corner."""
    from ..sim.raw import read_raw
    from ..sim.run import simulate_netlist
    from .leakage import static_currents
    plan = _plan(op)
    vecs, name = mapped_plan(op, plan)
    pex = op.extract()
    out_dir = RUN_DIR / op.impl / f"{corner.name}_{load * 1e15:g}f"
    res = simulate_netlist(op.spec, pex.netlist, corner, load, out_dir, vecs, plot=False, pin_currents=True,
                           reltol=RELTOL)
    # the function must hold at every strobe; a stated inner-node swing (notes['swing']) is
    # skerro sim's check on the cell's own vectors, not this walk's
    bad = [p for p in res.problems if p.startswith("vector ") or p == res.error]
    if bad:
        raise SkerroError(f"{op.label} at {corner.name}: does not do the function: {bad[0]}")
    w = read_raw(out_dir / "bench.raw")
    vdd, T = corner.vdd, B.PERIOD
    t = w["time"]
    fig = Figures(op.typed, op.impl, corner.name, load, op.area, slew=dict(res.slew),
                  pex=dict(devices=pex.devices, resistors=pex.resistors, capacitors=pex.capacitors,
                           cap_total_ff=round(pex.cap_total_ff, 3)))
    wave = lambda n: w[B.probe(n, op.spec)]
    pin_i = lambda n: w[f"i(vpin_{n})".lower()]
    # delays
    changes = [[p for p in plan.inputs if k and plan.vectors[k][p] != plan.vectors[k - 1][p]]
               for k in range(len(plan.vectors))]
    rise, fall, extra = [], [], {}
    for k, ch in enumerate(changes):
        if len(ch) != 1:
            continue
        pin = ch[0]
        nxt = next((j for j in range(k + 1, len(plan.vectors)) if changes[j]), len(plan.vectors))
        ipin = name[pin]
        in_rising = (plan.vectors[k][pin] == "1") != (pin in op.map.inverted)
        t0 = k * T
        tin = M.crossing(t, wave(ipin), M.DELAY_LEVEL * vdd, t0, t0 + T, in_rising)
        if tin is None:
            continue
        for o in plan.outputs:
            before = plan.model[k - 1][o]
            after = next((plan.model[j][o] for j in range(k, nxt) if plan.model[j][o] in "01"), None)
            if before not in ("0", "1") or after is None or after == before:
                continue
            rising = after == "1"
            tout = M.crossing(t, wave(name[o]), M.DELAY_LEVEL * vdd, tin, nxt * T, rising)
            if tout is None:
                raise SkerroError(f"{op.label} at {corner.name}: {o} does not cross 50 % after {pin} "
                                  f"in vector {k} (run {out_dir})")
            up = "↑" if plan.vectors[k][pin] == "1" else "↓"
            arc = f"{pin}{up}→{o}{'↑' if rising else '↓'}"
            d = tout - tin
            fig.arcs.append([arc, d])
            if rising and plan.rise(pin, o):
                rise.append((d, arc))
            if not rising and plan.fall(pin, o):
                fall.append((d, arc))
            for key, sel in plan.extra.items():
                if sel(pin, o, rising):
                    extra[key] = max(extra.get(key, 0.0), d)
    if rise:
        fig.rise, fig.rise_arc = max(rise)
    if fall:
        fig.fall, fig.fall_arc = max(fall)
    fig.extra = extra
    # energies
    e = [v.energy for v in res.vectors]

    def clock_energy(a, b):
        tot = 0.0
        for c in plan.clocks:
            ic = name[c]
            for j in range(max(a, 1), b):
                if plan.vectors[j][c] == "1" and plan.vectors[j - 1][c] == "0":
                    tot += vdd * _charge(t, pin_i(ic), j * T, (j + 1) * T)
        return tot
    if plan.events:
        fig.e_event = float(np.mean([sum(e[a:b]) for a, b in plan.events]))
        fig.e_event_clock = float(np.mean([clock_energy(a, b) for a, b in plan.events]))
    if plan.idle:
        fig.e_idle = float(np.mean([sum(e[a:b]) for a, b in plan.idle]))
        fig.e_idle_clock = float(np.mean([clock_energy(a, b) for a, b in plan.idle]))
    # input capacitance: the charge into (or out of) a pin over a vector in which it switches
    caps: dict[str, float] = {}
    for p in plan.inputs:
        ip = name[p]
        for j in range(1, len(plan.vectors)):
            if plan.vectors[j - 1][p] != plan.vectors[j][p]:
                q = abs(_charge(t, pin_i(ip), j * T, (j + 1) * T))
                caps[p] = max(caps.get(p, 0.0), q / vdd)
    data = {p: c for p, c in caps.items() if p not in plan.clocks}
    if data:
        fig.cin_pin, fig.cin = max(data.items(), key=lambda kv: kv[1])
    clk = [c for p, c in caps.items() if p in plan.clocks]
    fig.cclk = max(clk) if clk else None
    # static current
    states = []
    for s in plan.static:
        iv = {name[p]: ({"0": "1", "1": "0"}[x] if p in op.map.inverted else x) for p, x in s.items()}
        iv.update(op.map.tied)
        states.append(iv)
    cur = static_currents(op.spec, pex.netlist, corner, states, plan.static_measure, out_dir / "static")
    labels = [lab for lab, m in zip(plan.static_labels, plan.static_measure) if m]
    fig.static = dict(zip(labels, cur))
    fig.leak = float(np.mean(cur)) * vdd
    # an idle range in which no input moves costs the settled static power: the
    # transient's few-aJ figure there is its own numerical noise (seen: -0.014 fJ)
    if plan.idle and all(not changes[j] for a, b in plan.idle for j in range(a, b)):
        fig.e_idle = fig.leak * (plan.idle[0][1] - plan.idle[0][0]) * T
    if progress:
        progress(f"measured {op.label} at {corner.name}")
    return fig


def _charge(t, i, t0, t1) -> float:
    m = (t >= t0) & (t <= t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[m], [np.interp(t1, t, i)]])
    return float(np.trapezoid(ii, tt))
