"""What is compared: a function (OR8, counter bit...) and the stimulus plan that measures it.

A plan is written in the function's own pin names (those of the Skerro cell)
and mapped onto each implementation's pins (skerro.compare.operands), so the
same walk drives a Skerro cell and its kit equivalent.  Every vector is one
bench period (skerro.sim.bench.PERIOD, 2 ns); a plan says

* the input values of each vector and what the outputs must be (the Skerro
  cell's own Python model where it has one: notes['reference']);
* events: ranges of vectors, each one output rise and fall (energy per event,
  the mean over them);
* idle: ranges of vectors in which only the idle clock (if any) moves;
* clock pins: their charge is the clock energy, reported apart;
* which arcs make the rise and fall delay figures (worst over the arcs);
* static states for the leakage run, and which of them are measured.

Definitions per function (stated in every report):

  orN, domino   rise: A->X in evaluate (A rises 2 ns after CLK), worst A;
                fall: precharge CLK fall -> X fall; event: one 8 ns clock
                cycle (2 ns precharge, 6 ns evaluate) in which one input
                rises and falls (mean over the inputs; each cycle follows a
                discharging one); idle: an 8 ns clock cycle, inputs low; footed
                styles add CLK rise -> X rise with an input already high, and
                the precharge against that high input (in the fall figure)
  orN, static   rise / fall: A->X, worst A; event: one input rises and falls
                (mean over the inputs, 8 ns); idle: 8 ns, nothing moves
  buf           as static, one input
  cntbit        rise / fall: T rise -> Q; event: one toggle (T rises and
                falls, 8 ns; mean over 0->1 and 1->0); idle: one shift clock
                (SCK) cycle with SI = SO = 0 and T still (8 ns)
  mask          rise / fall: EN rise -> Q with D changed while closed; event:
                D changes, EN pulses (8 ns); idle: 8 ns, nothing moves
  hitlat        rise: HIT -> Q, fall: RD -> Q; event: HIT pulse then RD pulse
                (8 ns); idle: 8 ns, nothing moves
  tokpass       rise / fall: worst of TI -> TO and TI -> GNT; event: a TI pulse
                (mean over REQ low and high)
  stretch       rise: A -> X, fall: A fall -> X fall (the stretch); event: a
                2 ns pulse on A and 10 ns after; idle: 8 ns, nothing moves
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from typing import Callable

from ..errors import SkerroError

CYCLE_NS = 8.0           # ns: event and idle cycles (four bench periods)


@dataclass
class Plan:
    inputs: list[str]                       # function pins, inputs
    outputs: list[str]                      # function pins, outputs
    vectors: list[dict] = field(default_factory=list)
    model: list[dict] = field(default_factory=list)
    events: list[tuple[int, int]] = field(default_factory=list)
    idle: list[tuple[int, int]] = field(default_factory=list)
    clocks: list[str] = field(default_factory=list)
    rise: Callable[[str, str], bool] = lambda pin, out: True     # arcs of the rise figure
    fall: Callable[[str, str], bool] = lambda pin, out: True
    extra: dict[str, Callable[[str, str, bool], bool]] = field(default_factory=dict)
    static: list[dict] = field(default_factory=list)
    static_measure: list[bool] = field(default_factory=list)
    static_labels: list[str] = field(default_factory=list)
    text: dict[str, str] = field(default_factory=dict)            # figure -> what it means here

    def step(self, **changes) -> int:
        """Append a vector: the previous one with `changes`; returns its index."""
        v = dict(self.vectors[-1]) if self.vectors else {}
        v.update({k: str(x) for k, x in changes.items()})
        self.vectors.append(v)
        return len(self.vectors) - 1

    def quiet(self, n: int = 1) -> int:
        for _ in range(n):
            k = self.step()
        return k

    def state(self, label: str, measure: bool = True, **values):
        s = dict(self.static[-1]) if self.static else {n: "0" for n in self.inputs}
        s.update({k: str(x) for k, x in values.items()})
        self.static.append(s)
        self.static_measure.append(measure)
        self.static_labels.append(label)


class Function:
    """A function with its pins; plan(info) builds the walk for one implementation."""
    key = ""
    title = ""
    inputs: list[str] = []
    outputs: list[str] = []

    def plan(self, clocked: bool = False, footed: bool = False) -> Plan:
        raise NotImplementedError

    def _model(self, p: Plan, ref) -> Plan:
        p.model = [dict(o) for o in ref(p.vectors)]
        return p


class OrN(Function):
    def __init__(self, n: int):
        self.n = n
        self.key = f"or{n}"
        self.title = f"OR{n} (domino or static)"
        self.inputs = [f"A{k}" for k in range(n)]
        self.outputs = ["X"]

    def plan(self, clocked=False, footed=False) -> Plan:
        return self._domino(footed) if clocked else self._static()

    def _static(self) -> Plan:
        p = Plan(self.inputs, self.outputs)
        p.step(**{a: 0 for a in self.inputs})
        for a in self.inputs:
            k = p.step(**{a: 1})
            p.quiet()
            p.step(**{a: 0})
            p.quiet()
            p.events.append((k, k + 4))
        k = p.quiet()
        p.quiet(3)
        p.idle.append((k, k + 4))
        # X is read a vector after each edge (3.9 ns): a ripple chain with a pixel pitch
        # of wire between stages needs more than one strobe (1.9 ns) to settle
        p.model = [{"X": "1" if any(v[a] == "1" for a in self.inputs) else "0"} for v in p.vectors]
        for k in range(1, len(p.vectors)):
            if p.vectors[k] != p.vectors[k - 1]:
                p.model[k] = {"X": "x"}
        p.rise = p.fall = lambda pin, out: pin in self.inputs
        p.state("inputs low", **{a: 0 for a in self.inputs})
        p.state("A0 high", A0=1)
        p.text = {"rise": "A↑→X↑, worst A", "fall": "A↓→X↓, worst A",
                  "event": "one input rises and falls (mean over the inputs)", "idle": "8 ns, nothing moves"}
        return p

    def _domino(self, footed: bool) -> Plan:
        p = Plan(["CLK"] + self.inputs, self.outputs)
        low = {a: 0 for a in self.inputs}

        def cycle(a=None):
            k = p.step(CLK=0, **low)
            p.step(CLK=1)
            if a:
                p.step(**{a: 1})
                p.step(**{a: 0})
            else:
                p.quiet(2)
            return k
        p.step(CLK=0, **low)
        cycle(self.inputs[-1])                     # the first event recharges a discharge too
        for a in self.inputs:
            k = cycle(a)
            p.events.append((k, k + 4))
        cycle()
        k = cycle()
        p.idle.append((k, k + 4))
        if footed:
            # an input already high in precharge: CLK rise -> X rise, then precharge against
            # it (CLK fall -> X fall with the input still high; the foot's own case)
            p.step(CLK=0)
            p.step(A0=1)
            p.step(CLK=1)
            p.step(CLK=0)
            p.step(A0=0)
        p.step(CLK=0)
        x, model = "0", []
        for v in p.vectors:
            if v["CLK"] == "0":
                x = "0"
            elif any(v[a] == "1" for a in self.inputs):
                x = "1"
            model.append({"X": x})
        p.model = model
        p.clocks = ["CLK"]
        p.rise = lambda pin, out: pin in self.inputs
        p.fall = lambda pin, out: pin == "CLK"
        p.extra = {"clk_rise": lambda pin, out, rising: pin == "CLK" and rising}
        p.state("precharge (CLK low, inputs low)", CLK=0, **low)
        p.state("evaluate, inputs low", CLK=1)
        p.text = {"rise": "A↑→X↑ in evaluate, worst A",
                  "fall": "precharge CLK↓→X↓" + (", worst of inputs low and A0 high" if footed else ""),
                  "event": "8 ns clock cycle, one input rises and falls (mean over the inputs)",
                  "idle": "8 ns clock cycle, inputs low", "clock": "CLK"}
        return p


class Buf(Function):
    key, title, inputs, outputs = "buf", "buffer", ["A"], ["X"]

    def plan(self, clocked=False, footed=False) -> Plan:
        p = Plan(self.inputs, self.outputs)
        p.step(A=0)
        k = p.step(A=1)
        p.quiet()
        p.step(A=0)
        p.quiet()
        p.events.append((k, k + 4))
        k = p.quiet()
        p.quiet(3)
        p.idle.append((k, k + 4))
        p.model = [{"X": v["A"]} for v in p.vectors]
        p.state("A low", A=0)
        p.state("A high", A=1)
        p.text = {"rise": "A↑→X↑", "fall": "A↓→X↓", "event": "A rises and falls", "idle": "8 ns, nothing moves"}
        return p


class CellFunction(Function):
    """A function whose model is the Skerro cell's notes['reference']."""
    cell = ""

    def __init__(self):
        from ..cellspec import load
        spec = load(self.cell).CELL
        self.ref = spec.notes["reference"]
        self.inputs = [p.name for p in spec.signal_pins if p.direction == "INPUT"]
        self.outputs = [p.name for p in spec.signal_pins if p.direction == "OUTPUT"]


class CounterBit(CellFunction):
    key, title, cell = "cntbit", "counter bit (count, load, shift)", "skr_cntbit_x1"

    def plan(self, clocked=False, footed=False) -> Plan:
        p = Plan(self.inputs, self.outputs)
        p.step(T=0, RST=1, LD=0, SI=0, SCK=0)
        p.step(RST=0)
        p.step(SCK=1)                               # SO = SI = 0
        p.step(SCK=0)
        for _ in range(4):                          # Q: 0 -> 1 -> 0 -> 1 -> 0
            k = p.step(T=1)
            p.quiet()
            p.step(T=0)
            p.quiet()
            p.events.append((k, k + 4))
        for _ in range(2):
            k = p.step(SCK=1)
            p.quiet()
            p.step(SCK=0)
            p.quiet()
            p.idle.append((k, k + 4))
        for pin in ("SI", "LD", "RST"):             # every input switches once (input capacitance)
            p.step(**{pin: 1})
            p.step(**{pin: 0})
        p.clocks = ["T", "SCK"]
        p.rise = p.fall = lambda pin, out: pin == "T" and out == "Q"
        p.state("reset", measure=False, T=0, RST=1, LD=0, SI=0, SCK=0)
        p.state("Q = 0, T low", RST=0)
        p.state("T high", measure=False, T=1)
        p.state("Q = 1, T low", T=0)
        p.text = {"rise": "T↑→Q↑", "fall": "T↑→Q↓", "event": "one toggle: T rises and falls (mean of 0→1, 1→0)",
                  "idle": "one SCK cycle, SI = SO = 0, T still", "clock": "T (event), SCK (idle)"}
        return self._model(p, self.ref)


class MaskLatch(CellFunction):
    key, title, cell = "mask", "configuration latch", "skr_mask_x1"

    def plan(self, clocked=False, footed=False) -> Plan:
        p = Plan(self.inputs, self.outputs)
        p.step(D=0, EN=1)
        p.step(EN=0)
        for d in (1, 0, 1, 0):
            k = p.step(D=d)
            p.step(EN=1)
            p.step(EN=0)
            p.quiet()
            p.events.append((k, k + 4))
        k = p.quiet()
        p.quiet(3)
        p.idle.append((k, k + 4))
        p.rise = p.fall = lambda pin, out: pin == "EN" and out == "Q"
        p.state("load 0", measure=False, D=0, EN=1)
        p.state("Q = 0, closed", EN=0)
        p.state("load 1", measure=False, D=1, EN=1)
        p.state("Q = 1, closed", EN=0)
        p.text = {"rise": "EN↑→Q↑", "fall": "EN↑→Q↓", "event": "D changes, EN pulses (Q changes)",
                  "idle": "8 ns, nothing moves"}
        return self._model(p, self.ref)


class HitLatch(CellFunction):
    key, title, cell = "hitlat", "hit latch", "skr_hitlat_x1"

    def plan(self, clocked=False, footed=False) -> Plan:
        p = Plan(self.inputs, self.outputs)
        p.step(HIT=0, RD=1)
        p.step(RD=0)
        for _ in range(2):
            k = p.step(HIT=1)
            p.step(HIT=0)
            p.step(RD=1)
            p.step(RD=0)
            p.events.append((k, k + 4))
        k = p.quiet()
        p.quiet(3)
        p.idle.append((k, k + 4))
        p.rise = lambda pin, out: pin == "HIT"
        p.fall = lambda pin, out: pin == "RD"
        p.state("clear", measure=False, HIT=0, RD=1)
        p.state("Q = 0", RD=0)
        p.state("set", measure=False, HIT=1)
        p.state("Q = 1", HIT=0)
        p.text = {"rise": "HIT↑→Q↑", "fall": "RD↑→Q↓", "event": "HIT pulse, then RD pulse",
                  "idle": "8 ns, nothing moves"}
        return self._model(p, self.ref)


class TokenPass(CellFunction):
    key, title, cell = "tokpass", "token pass", "skr_tokpass_x1"

    def plan(self, clocked=False, footed=False) -> Plan:
        p = Plan(self.inputs, self.outputs)
        p.step(TI=0, REQ=0)
        for req in (0, 1):
            p.step(REQ=req)
            k = p.step(TI=1)
            p.quiet()
            p.step(TI=0)
            p.quiet()
            p.events.append((k, k + 4))
        p.step(REQ=0)
        k = p.quiet()
        p.quiet(3)
        p.idle.append((k, k + 4))
        p.rise = p.fall = lambda pin, out: pin == "TI"
        p.state("TI low, REQ low", TI=0, REQ=0)
        p.state("TI high, REQ low", TI=1)
        p.state("TI high, REQ high", REQ=1)
        p.text = {"rise": "TI↑→TO/GNT↑, worst", "fall": "TI↓→TO/GNT↓, worst",
                  "event": "a TI pulse (mean of REQ low and high)", "idle": "8 ns, nothing moves"}
        return self._model(p, self.ref)


class Stretcher(CellFunction):
    key, title, cell = "stretch", "pulse stretcher", "skr_stretch_x1"

    def plan(self, clocked=False, footed=False) -> Plan:
        p = Plan(self.inputs, self.outputs)
        p.step(A=0)
        p.quiet(3)
        for _ in range(2):
            k = p.step(A=1)
            p.step(A=0)
            p.quiet(4)
            p.events.append((k, k + 6))
        k = p.quiet()
        p.quiet(3)
        p.idle.append((k, k + 4))
        p.rise = p.fall = lambda pin, out: pin == "A"
        p.state("A low", A=0)
        p.state("A high", A=1)
        p.text = {"rise": "A↑→X↑", "fall": "A↓→X↓ (the stretch)", "event": "a 2 ns pulse on A and 10 ns after (12 ns)",
                  "idle": "8 ns, nothing moves"}
        return self._model(p, self.ref)


_FUNCS = {"or8": lambda: OrN(8), "or16": lambda: OrN(16), "buf": Buf, "cntbit": CounterBit,
          "mask": MaskLatch, "hitlat": HitLatch, "tokpass": TokenPass, "stretch": Stretcher}


def function(key: str) -> Function:
    if key not in _FUNCS:
        raise SkerroError(f"no comparison set up for function '{key}' (known: {', '.join(_FUNCS)})")
    return _FUNCS[key]()


def cell_function(spec) -> str | None:
    """The function key of a Skerro cell: its domino fan-in, else by its name."""
    notes = spec.notes or {}
    if "fanin" in notes and "style" in notes:
        return f"or{notes['fanin']}"
    for pat, key in ((r"^skr_pclkbuf_", "buf"), (r"^skr_cntbit_", "cntbit"), (r"^skr_mask_", "mask"),
                     (r"^skr_hitlat_", "hitlat"), (r"^skr_tokpass_", "tokpass"), (r"^skr_stretch_", "stretch")):
        if re.match(pat, spec.name):
            return key
    return None
