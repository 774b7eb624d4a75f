"""What is characterised on a cell: its arcs, written as input vector sequences.

A cell declares its arcs in one of three ways, first found wins:

1. a function `arcs(spec) -> CellArcs` in its generator module
   (cells/<cell>/<cell>.py) -- the way for sequential cells;
2. `spec.notes["arcs"]`, a `CellArcs`;
3. the default for its kind, derived here: a domino (notes['style'] 'sfld' /
   'ftd') or a static combinational cell (from its `function`).

Every measurement is a *sequence* of input vectors.  A vector is a text
"CLK=0 A0=0 A1=1" (pins not named keep their value); the first vector of a
sequence names every input.  For a delay arc the last vector changes exactly
the related pin, with the swept input slew; everything before it sets the cell
into the state the arc starts from, with fast edges.  So the simulator needs no
knowledge of the cell: sequential cells bring their own reset / load sequences.

Constraint arcs (setup, hold, recovery, removal) are a sequence that prepares
the state, then the constrained pin's edge and the clock edge at an offset
that is searched: `ConstraintStim.kind` says which way passes (see there).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from ..cellspec import CellSpec
from ..errors import SkerroError

EDGES = ("rise", "fall")


def parse_vector(text: str) -> dict[str, str]:
    out = {}
    for tok in text.split():
        pin, eq, val = tok.partition("=")
        if not eq or val not in ("0", "1"):
            raise SkerroError(f"bad vector item '{tok}' in '{text}' (want PIN=0 or PIN=1)")
        out[pin] = val
    return out


@dataclass(frozen=True)
class Sequence:
    """Input vectors applied in order; the last one is the measured event."""
    vectors: tuple[str, ...]

    def steps(self) -> list[dict[str, str]]:
        return [parse_vector(v) for v in self.vectors]


@dataclass(frozen=True)
class DelayArc:
    """related -> pin; `edges` maps the output edge ('rise'/'fall') to its sequence."""
    pin: str
    related: str
    edges: dict                     # 'rise'|'fall' -> Sequence
    timing_type: str = "combinational"   # rising_edge, falling_edge, clear, preset, ...
    sense: str = "positive_unate"        # negative_unate, non_unate
    when: str = ""                       # Liberty condition, optional


@dataclass(frozen=True)
class HiddenPower:
    """Energy of an input edge that moves no output (a clock toggling with nothing to do).

    `edges` maps the input edge to a sequence whose last vector makes it.
    Written as the input pin's internal_power against input slew.
    """
    pin: str
    edges: dict
    when: str = ""


@dataclass(frozen=True)
class ConstraintStim:
    """How one constraint table point is decided.

    `prepare` vectors set the state; then `pin` makes its edge at t_d and
    `related` makes its edge at t_c.  kind 'before' (setup, recovery): the
    constrained edge comes first, offset = t_c - t_d; the cell passes when
    `output` ends at `expect` within 1.1x the clock-to-output delay measured with
    a long offset.  kind 'after' (hold, removal): the constrained edge comes
    second, offset = t_d - t_c; the cell passes when `output` keeps its value
    (never crosses 50 %) and ends at `expect`.  The table value is the smallest
    passing offset (it may be negative).
    """
    prepare: tuple[str, ...]
    related_edge: str            # 'rise' | 'fall' of the clock
    output: str
    expect: str                  # '0' | '1' after the clock edge
    kind: str                    # 'before' | 'after'


@dataclass(frozen=True)
class ConstraintArc:
    pin: str                     # constrained pin
    related: str                 # clock
    timing_type: str             # setup_rising, hold_rising, recovery_rising, removal_rising, ...
    edges: dict                  # constrained pin edge 'rise'|'fall' -> ConstraintStim


@dataclass(frozen=True)
class PulseStim:
    """A minimum pulse width (skerro/char/pulse.py): after `prepare`, `pin` makes a
    `level` ('high'|'low') pulse whose width is bisected; the `also` pins make
    the same pulse (from their set-up level and back).  Pass: `output` ends at `expect` (check 'end') or
    reaches it during the window (check 'reach')."""
    pin: str
    level: str
    prepare: tuple
    output: str
    expect: str
    check: str = "end"
    also: tuple = ()


@dataclass(frozen=True)
class LeakState:
    when: str                    # Liberty condition text
    prepare: tuple[str, ...]     # vectors that put the cell in the state (their sum is the DC input)
    expect: str = ""             # outputs in that state, e.g. "X=0": a nodeset, and checked


@dataclass
class CellArcs:
    delays: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    hidden: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)   # output pin -> Liberty function
    clocks: tuple = ()                              # input pins with `clock : true`
    liberty_groups: tuple = ()                      # raw groups, e.g. 'ff (IQ,IQN) { ... }'
    pulses: list = field(default_factory=list)      # PulseStim: min_pulse_width_high/_low
    # (data pin, clock): every edge of the data pin must lie inside the clock's
    # high phase (a footless domino's inputs): written as setup_falling and
    # hold_rising of 0 ns against the clock (docs/char.md)
    windows: tuple = ()
    # model(list of full input vectors) -> list of {output: '0'|'1'|'x'}: lets the
    # simulator shorten steps that move no output.  None: every step waits the full time.
    model: object = None

    def related_pins(self) -> list[str]:
        out = []
        for a in self.delays + self.constraints + self.hidden:
            r = a.related if not isinstance(a, HiddenPower) else a.pin
            if r not in out:
                out.append(r)
        return out


# ---------------------------------------------------------------------------
# Defaults by cell kind
# ---------------------------------------------------------------------------

def inputs(spec: CellSpec) -> list[str]:
    return [p.name for p in spec.signal_pins if p.direction.upper() == "INPUT"]


def outputs(spec: CellSpec) -> list[str]:
    return [p.name for p in spec.signal_pins if p.direction.upper() == "OUTPUT"]


def _vec(values: dict[str, str]) -> str:
    return " ".join(f"{k}={v}" for k, v in values.items())


def logic_model(spec: CellSpec):
    """The Verilog reference model (skerro.verilog) of a combinational or domino cell."""
    from ..verilog import reference

    def model(vectors):
        return reference(spec, vectors)
    return model


def domino_arcs(spec: CellSpec) -> CellArcs:
    """CLK low precharges (X = 0), CLK high evaluates: X = CLK & (A0 | ...).

    An -> X: X rises when An rises in evaluation; it never falls on An (only the
    precharge pulls X down), so the arc has rise tables only.  CLK -> X: the
    precharge edge (fall) on every domino; the evaluation edge (rise, with A0
    already high) only on the footed cell: a footless cell must not see a high
    input while CLK is low, so that edge is not a legal event there.  CLK also
    costs energy when nothing fires (hidden power on CLK).
    """
    from ..verilog import domino_style
    style = domino_style(spec)
    out = outputs(spec)[0]
    data = [n for n in inputs(spec) if n != "CLK"]
    low = {n: "0" for n in data}
    pre = _vec({"CLK": "0", **low})
    delays = []
    hidden = []
    for n in data:
        delays.append(DelayArc(out, n, {"rise": Sequence((pre, "CLK=1", f"{n}=1"))}))
        # An falling in evaluation moves nothing (X stays high until precharge):
        # its energy and capacitance are the pin's fall power.
        hidden.append(HiddenPower(n, {"fall": Sequence((pre, "CLK=1", f"{n}=1", f"{n}=0"))}))
    first = data[0]
    clk_edges = {"fall": Sequence((_vec({"CLK": "0", **low}), "CLK=1", f"{first}=1",
                                   *(() if style == "ftd" else (f"{first}=0",)), "CLK=0"))}
    if style == "ftd":
        clk_edges["rise"] = Sequence((_vec({"CLK": "0", **low, first: "1"}), "CLK=1"))
    delays.append(DelayArc(out, "CLK", clk_edges))
    hidden.append(HiddenPower("CLK", {"rise": Sequence((pre, "CLK=1")),
                                      "fall": Sequence((pre, "CLK=1", "CLK=0"))},
                              when="!" + " & !".join(data)))
    leakage = [
        LeakState("!CLK & " + " & ".join(f"!{n}" for n in data), (pre,), f"{out}=0"),
        LeakState("CLK & " + " & ".join(f"!{n}" for n in data), (pre, "CLK=1"), f"{out}=0"),
        LeakState(f"CLK & {first} & " + " & ".join(f"!{n}" for n in data[1:]),
                  (pre, "CLK=1", f"{first}=1"), f"{out}=1"),
    ]
    # CLK's minimum pulses: the shortest low pulse after which X (high from an
    # evaluation) is back low and stays low with every input low; the shortest
    # high pulse in which the last input, pulsed high with CLK (footless cells
    # allow it high only while CLK is), still brings X to 90 % of VDD.
    last = data[-1]
    fired = (pre, "CLK=1", f"{first}=1", f"{first}=0")
    pulses = [PulseStim("CLK", "low", fired, out, "0", "end"),
              PulseStim("CLK", "high", (pre,), out, "1", "reach", also=(last,))]
    from ..domino import FOOTED
    windows = () if FOOTED[style] else tuple((n, "CLK") for n in data)
    return CellArcs(delays=delays, hidden=hidden, leakage=leakage,
                    functions={out: spec.function}, model=logic_model(spec), clocks=("CLK",),
                    pulses=pulses, windows=windows)



def output_functions(spec: CellSpec) -> dict:
    """Output pin -> Liberty function: notes['functions'] for several outputs, else spec.function."""
    outs = outputs(spec)
    funcs = (spec.notes or {}).get("functions")
    if funcs:
        if set(funcs) != set(outs):
            raise SkerroError(f"{spec.name}: notes['functions'] covers {sorted(funcs)}, outputs are {outs}")
        return dict(funcs)
    if len(outs) == 1 and spec.function.strip():
        return {outs[0]: spec.function}
    raise SkerroError(f"{spec.name}: no default arcs (needs a function per output: spec.function or "
                      "notes['functions']); declare arcs(spec) in the cell module")


def combinational_arcs(spec: CellSpec) -> CellArcs:
    """Every input to every output it affects, sensitised by the first side-input
    vector (in counting order) that makes the output follow it; unateness from
    the function; leakage for every input state (up to 6 inputs)."""
    from ..verilog import evaluate, parse_function
    ins = inputs(spec)
    funcs = output_functions(spec)
    trees = {o: parse_function(f) for o, f in funcs.items()}
    delays = []
    for out, tree in trees.items():
        for pin in ins:
            others = [n for n in ins if n != pin]
            pos = neg = None
            for bits in itertools.product("01", repeat=len(others)):
                side = dict(zip(others, bits))
                lo = evaluate(tree, {**side, pin: "0"})
                hi = evaluate(tree, {**side, pin: "1"})
                if lo == "0" and hi == "1" and pos is None:
                    pos = side
                if lo == "1" and hi == "0" and neg is None:
                    neg = side
            if pos is None and neg is None:
                continue                    # the output does not depend on this pin
            if pos is not None and neg is not None:
                raise SkerroError(f"{spec.name}: {out} is not unate in {pin} ('{funcs[out]}'); declare arcs(spec)")
            side = pos if pos is not None else neg
            sense = "positive_unate" if pos is not None else "negative_unate"
            up, dn = ("rise", "fall") if pos is not None else ("fall", "rise")
            delays.append(DelayArc(out, pin, {
                up: Sequence((_vec({**side, pin: "0"}), f"{pin}=1")),
                dn: Sequence((_vec({**side, pin: "1"}), f"{pin}=0")),
            }, sense=sense))
    leakage = []
    if len(ins) <= 6:
        for bits in itertools.product("01", repeat=len(ins)):
            v = dict(zip(ins, bits))
            leakage.append(LeakState(" & ".join(n if b == "1" else f"!{n}" for n, b in v.items()),
                                     (_vec(v),), " ".join(f"{o}={evaluate(t, v)}" for o, t in trees.items())))

    def model(vectors):
        return [{o: evaluate(t, v) for o, t in trees.items()} for v in vectors]
    return CellArcs(delays=delays, leakage=leakage, functions=funcs, model=model)


def cell_arcs(spec: CellSpec, module=None) -> CellArcs:
    """The arcs of a cell: its own declaration, else the default for its kind."""
    if module is not None and callable(getattr(module, "arcs", None)):
        arcs = module.arcs(spec)
    elif isinstance((spec.notes or {}).get("arcs"), CellArcs):
        arcs = spec.notes["arcs"]
    else:
        from ..verilog import domino_style
        arcs = domino_arcs(spec) if domino_style(spec) else combinational_arcs(spec)
    check_arcs(spec, arcs)
    return arcs


def check_arcs(spec: CellSpec, arcs: CellArcs) -> None:
    """Every sequence starts from a full input vector, names only pins, and ends on its edge."""
    ins = set(inputs(spec))
    outs = set(outputs(spec))

    def seq_ok(what, vectors, pin=None, edge=None):
        steps = [parse_vector(v) for v in vectors]
        if not steps or set(steps[0]) != ins:
            raise SkerroError(f"{spec.name} {what}: first vector must set every input {sorted(ins)}")
        for s in steps:
            bad = set(s) - ins
            if bad:
                raise SkerroError(f"{spec.name} {what}: {sorted(bad)} are not input pins")
        if pin is not None:
            state = {}
            for s in steps[:-1]:
                state.update(s)
            last = steps[-1]
            if set(last) != {pin} or state[pin] == last[pin]:
                raise SkerroError(f"{spec.name} {what}: last vector must change only {pin}")
            want = "1" if edge == "rise" else "0"
            if last[pin] != want:
                raise SkerroError(f"{spec.name} {what}: last vector makes {pin} {last[pin]}, not a {edge}")

    for a in arcs.delays:
        if a.pin not in outs or a.related not in ins:
            raise SkerroError(f"{spec.name}: arc {a.related}->{a.pin} names unknown pins")
        for e, s in a.edges.items():
            if e not in EDGES:
                raise SkerroError(f"{spec.name}: arc {a.related}->{a.pin}: edge '{e}'")
            rel_edge = None
            steps = s.steps()
            state = {}
            for st in steps[:-1]:
                state.update(st)
            rel_edge = "rise" if steps[-1].get(a.related) == "1" else "fall"
            seq_ok(f"arc {a.related}->{a.pin} {e}", s.vectors, a.related, rel_edge)
    for h in arcs.hidden:
        for e, s in h.edges.items():
            seq_ok(f"hidden power {h.pin} {e}", s.vectors, h.pin, e)
    for c in arcs.constraints:
        if c.pin not in ins or c.related not in ins:
            raise SkerroError(f"{spec.name}: constraint {c.pin}/{c.related} names unknown pins")
        for e, st in c.edges.items():
            seq_ok(f"constraint {c.timing_type} {c.pin} {e}", st.prepare)
            if st.kind not in ("before", "after") or st.output not in outs:
                raise SkerroError(f"{spec.name}: constraint {c.timing_type} {c.pin}: bad kind/output")
    for s in arcs.leakage:
        seq_ok(f"leakage '{s.when}'", s.prepare)
    for p in arcs.pulses:
        seq_ok(f"min_pulse_width {p.pin} {p.level}", p.prepare)
        if p.pin not in ins or p.level not in ("high", "low") or p.output not in outs \
                or p.check not in ("end", "reach") or set(p.also) - ins:
            raise SkerroError(f"{spec.name}: min_pulse_width {p.pin} {p.level}: bad pin/level/output/check")
    for d, clk in arcs.windows:
        if d not in ins or clk not in ins:
            raise SkerroError(f"{spec.name}: window {d}/{clk} names unknown pins")


def edge_of(seq: Sequence, pin: str) -> str:
    """'rise' or 'fall': the related pin's edge in the last vector."""
    return "rise" if seq.steps()[-1][pin] == "1" else "fall"


# ---------------------------------------------------------------------------
# Builders for sequential cells (to be called from a cell's arcs(spec))
# ---------------------------------------------------------------------------

def latch_arcs(spec: CellSpec, d: str = "D", en: str = "EN", q: str = "Q", qn: str | None = None,
               others: dict | None = None) -> CellArcs:
    """A latch transparent while `en` is high: Q follows D, holds when `en` falls.

    Arcs: D -> Q (combinational, through the open latch), EN -> Q (rising_edge);
    setup_falling and hold_falling of D against EN; the same on QN with the
    opposite sense when `qn` is given.  `others` fixes any further inputs.
    Liberty: latch (IQ,IQN) { enable : EN; data_in : D; }, Q = IQ, QN = IQN.
    """
    fix = _vec(others or {})
    v = lambda s: (s + " " + fix).strip()
    rise_d = Sequence((v(f"{en}=1 {d}=0"), f"{d}=1"))
    fall_d = Sequence((v(f"{en}=1 {d}=1"), f"{d}=0"))
    rise_en = Sequence((v(f"{en}=1 {d}=0"), f"{en}=0", f"{d}=1", f"{en}=1"))
    fall_en = Sequence((v(f"{en}=1 {d}=1"), f"{en}=0", f"{d}=0", f"{en}=1"))
    delays = [DelayArc(q, d, {"rise": rise_d, "fall": fall_d}, sense="positive_unate"),
              DelayArc(q, en, {"rise": rise_en, "fall": fall_en}, timing_type="rising_edge", sense="non_unate")]
    functions = {q: "IQ"}
    if qn:
        delays += [DelayArc(qn, d, {"fall": rise_d, "rise": fall_d}, sense="negative_unate"),
                   DelayArc(qn, en, {"fall": rise_en, "rise": fall_en}, timing_type="rising_edge",
                            sense="non_unate")]
        functions[qn] = "IQN"
    constraints = [
        ConstraintArc(d, en, "setup_falling", {
            "rise": ConstraintStim((v(f"{en}=1 {d}=0"),), "fall", q, "1", "before"),
            "fall": ConstraintStim((v(f"{en}=1 {d}=1"),), "fall", q, "0", "before")}),
        ConstraintArc(d, en, "hold_falling", {
            "rise": ConstraintStim((v(f"{en}=1 {d}=0"),), "fall", q, "0", "after"),
            "fall": ConstraintStim((v(f"{en}=1 {d}=1"),), "fall", q, "1", "after")}),
    ]
    ins = inputs(spec)
    rest = [p for p in ins if p not in (d, en) and p not in (others or {})]
    if rest:
        raise SkerroError(f"{spec.name}: latch_arcs needs values for {rest} (others=...)")
    leakage = []
    for dv in "01":
        for ev, qv in (("1", dv), ("0", "0"), ("0", "1")):
            if ev == "1" and qv != dv:
                continue
            prep = (v(f"{en}=1 {d}={qv}"), f"{en}=0", f"{d}={dv}") if ev == "0" else (v(f"{en}=1 {d}={dv}"),)
            prep = tuple(x for i, x in enumerate(prep) if i == 0 or x != prep[i - 1])
            leakage.append(LeakState(f"{'!' if dv == '0' else ''}{d} & {'!' if ev == '0' else ''}{en} & "
                                     f"{'!' if qv == '0' else ''}{q}", prep, f"{q}={qv}"))
    group = (f"latch (IQ,IQN) {{\n  enable : \"{en}\";\n  data_in : \"{d}\";\n}}",)
    return CellArcs(delays=delays, constraints=constraints, leakage=leakage, functions=functions,
                    clocks=(en,), liberty_groups=group)
