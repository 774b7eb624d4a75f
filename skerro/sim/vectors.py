"""The vectors a cell is simulated with, and what each one must show.

One list feeds both simulators: `sim_vectors(spec)` starts from
`skerro.verilog.standard_vectors(spec)` (a cell kind that needs its own walk,
such as a latch or a counter, adds it there, and the SPICE check follows) and
appends a few vectors that only the electrical measurements need; then
`expect(spec, vectors)` runs the whole list through the cell's Verilog model
in Icarus.  The model's output is what SPICE must show.

Appended vectors (their expected value is left to the model):

* combinational cells: the first vector again, so every output edge is
  measured and the walk is a closed cycle for the energy figure;
* domino cells: two idle clock cycles (precharge, then evaluate with every
  input low for three vectors) so a steady idle cycle can be measured;
  footed dominoes also precharge with A0 high and evaluate with it still
  high, which gives the CLK->X rise arc and the precharge against a high
  input.

A vector's `hold` flag says its output must stay at its logic level over the
whole vector period, not only at the strobe: set for a domino whenever its
output keeps the previous vector's value (evaluate with every input low must
leave X at 0 from the clock edge on; a discharged domino must hold X at 1
after its input falls), or for any cell whose notes say
`notes['hold'] = 'steady'`.  Combinational cells are read at the strobe only:
a static gate may glitch legitimately when several inputs change at once.

Reduced swing: `notes['swing'] = {'N1': (lo, hi)}` states that node N1 (an
inner net by its schematic name, or an output pin) swings between lo*VDD and
hi*VDD; the check requires that its settled levels (sampled at the
strobes) reach both ends, and go no further, within SWING_TOL of VDD, and an output with a stated swing is read as logic
at 10 % / 90 % of its own swing.

A cell with no output pin gets the DC test instead (see skerro.sim.run).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import verilog
from ..cellspec import CellSpec
from ..errors import SkerroError

SWING_TOL = 0.05        # fraction of VDD allowed around a stated swing end


@dataclass
class SimVector:
    index: int
    inputs: dict[str, str]
    expected: dict[str, str] | None = None    # from standard_vectors; None when appended
    model: dict[str, str] = field(default_factory=dict)   # the Verilog model's output (Icarus)
    hold: bool = False
    appended: bool = False

    def changed(self, prev: "SimVector | None") -> list[str]:
        if prev is None:
            return []
        return [n for n, v in self.inputs.items() if prev.inputs.get(n) != v]


def _domino(spec: CellSpec) -> str | None:
    try:
        return verilog.domino_style(spec)
    except SkerroError:
        return None


def outputs(spec: CellSpec) -> list[str]:
    return [p.name for p in spec.signal_pins if p.direction.upper() == "OUTPUT"]


def swing(spec: CellSpec) -> dict[str, tuple[float, float]]:
    """Stated reduced swings: node -> (lo, hi) as fractions of VDD."""
    raw = (spec.notes or {}).get("swing") or {}
    out = {}
    for node, val in raw.items():
        try:
            lo, hi = (float(v) for v in val)
        except (TypeError, ValueError):
            raise SkerroError(f"{spec.name}: notes['swing'][{node!r}] must be (lo, hi) fractions of VDD")
        if not 0.0 <= lo < hi <= 1.0:
            raise SkerroError(f"{spec.name}: notes['swing'][{node!r}] = {val}: need 0 <= lo < hi <= 1")
        out[node] = (lo, hi)
    return out


def sim_vectors(spec: CellSpec) -> list[SimVector]:
    """The cell's standard vectors plus the appended measurement vectors (no model values yet)."""
    std = verilog.standard_vectors(spec)
    seq = [SimVector(i, dict(v), dict(e) if e else None) for i, (v, e) in enumerate(std)]
    if not seq:
        return seq
    extra: list[dict[str, str]] = []
    style = _domino(spec)
    if style:
        d = verilog.data_inputs(spec)

        def v(clk, high=()):
            return {**{n: ("1" if n in high else "0") for n in d}, "CLK": clk}

        for _ in range(2):
            extra += [v("0"), v("1"), v("1"), v("1")]          # idle clock cycles
        if style == "ftd":
            extra += [v("0", d[:1]), v("1", d[:1]), v("0", d[:1]), v("0")]
    elif seq[0].inputs != seq[-1].inputs:
        extra.append(dict(seq[0].inputs))
    for k, vec in enumerate(extra):
        seq.append(SimVector(len(seq), vec, None, appended=True))
    return seq


def expect(spec: CellSpec, vectors: list[SimVector], source: str | None = None) -> list[SimVector]:
    """Fill each vector's `model` from the Verilog model and set the hold flags.

    Raises SkerroError when the model disagrees with an expectation given by
    standard_vectors (the model and the vector list must tell the same story).
    """
    res = verilog.run_vectors(spec, [(v.inputs, v.expected) for v in vectors], source=source)
    bad = []
    for vec, (_, exp, got) in zip(vectors, res):
        vec.model = dict(got)
        if exp is not None and exp != got:
            bad.append(f"vector {vec.index}: expected {exp}, model gives {got}")
    if bad:
        raise SkerroError(f"{spec.name}: Verilog model disagrees with its vectors: {bad[0]}")
    steady = _domino(spec) is not None or (spec.notes or {}).get("hold") == "steady"
    for prev, vec in zip([None] + vectors[:-1], vectors):
        vec.hold = bool(steady and prev is not None and all(
            vec.model[o] in "01" and prev.model.get(o) == vec.model[o] for o in vec.model))
    return vectors
