"""Our characterisation flow on kit cells, against the kit's own Liberty.

`python -m skerro.char.kitcompare [--corner typ] [--cell sg13g2_or4_1]` runs
the same jobs `skerro char` runs, on the kit's own netlist of the cell
(libs.ref/sg13g2_stdcell/spice), and prints our table divided by the kit's,
point by point, for the delay and transition tables (and the constraint
tables of a flip-flop).  docs/char.md quotes the result for sg13g2_or4_1 A->X.
"""
from __future__ import annotations

import argparse
import sys

from ..cellspec import SUPPLY_PINS, CellSpec, Pin
from ..errors import SkerroError
from . import liberty as lib
from .arcs import CellArcs, ConstraintArc, ConstraintStim, DelayArc, Sequence, combinational_arcs

KIT_AREA = {"sg13g2_or4_1": 14.5152, "sg13g2_dfrbp_1": 52.6176, "sg13g2_dlhq_1": 30.8448}


def kit_or4_1() -> tuple[CellSpec, CellArcs]:
    spec = CellSpec("sg13g2_or4_1", "kit OR4", [Pin(p, "INPUT") for p in "ABCD"] + [Pin("X", "OUTPUT")]
                    + SUPPLY_PINS, [], function="A | B | C | D")
    return spec, combinational_arcs(spec)


def kit_dfrbp_1() -> tuple[CellSpec, CellArcs]:
    """Flip-flop with active-low reset: clock-to-Q, setup/hold of D, recovery/removal of RESET_B."""
    spec = CellSpec("sg13g2_dfrbp_1", "kit DFF with reset",
                    [Pin("CLK", "INPUT"), Pin("D", "INPUT"), Pin("RESET_B", "INPUT"), Pin("Q", "OUTPUT"),
                     Pin("Q_N", "OUTPUT")] + SUPPLY_PINS, [])
    r0 = "CLK=0 D=0 RESET_B=0"
    q0 = (r0, "RESET_B=1")                                   # Q = 0, D = 0, CLK = 0
    q1 = ("CLK=0 D=1 RESET_B=0", "RESET_B=1", "CLK=1", "CLK=0")   # Q = 1, D = 1, CLK = 0
    arcs = CellArcs(
        delays=[DelayArc("Q", "CLK", {"rise": Sequence(q0 + ("D=1", "CLK=1")),
                                      "fall": Sequence(q1 + ("D=0", "CLK=1"))},
                         timing_type="rising_edge", sense="non_unate")],
        constraints=[
            ConstraintArc("D", "CLK", "setup_rising", {
                "rise": ConstraintStim(q0, "rise", "Q", "1", "before"),
                "fall": ConstraintStim(q1, "rise", "Q", "0", "before")}),
            ConstraintArc("D", "CLK", "hold_rising", {
                "rise": ConstraintStim(q1 + ("D=0",), "rise", "Q", "0", "after"),
                "fall": ConstraintStim(q0 + ("D=1",), "rise", "Q", "1", "after")}),
            ConstraintArc("RESET_B", "CLK", "recovery_rising", {
                "rise": ConstraintStim(("CLK=0 D=1 RESET_B=0",), "rise", "Q", "1", "before")}),
            ConstraintArc("RESET_B", "CLK", "removal_rising", {
                "rise": ConstraintStim(("CLK=0 D=1 RESET_B=0",), "rise", "Q", "0", "after")}),
        ],
        clocks=("CLK",))
    return spec, arcs


def kit_dlhq_1() -> tuple[CellSpec, CellArcs]:
    """Latch transparent while GATE is high, built by arcs.latch_arcs as a Skerro latch would be."""
    from .arcs import latch_arcs
    spec = CellSpec("sg13g2_dlhq_1", "kit latch", [Pin("D", "INPUT"), Pin("GATE", "INPUT"), Pin("Q", "OUTPUT")]
                    + SUPPLY_PINS, [])
    return spec, latch_arcs(spec, d="D", en="GATE", q="Q")


KIT_CELLS = {"sg13g2_or4_1": kit_or4_1, "sg13g2_dfrbp_1": kit_dfrbp_1, "sg13g2_dlhq_1": kit_dlhq_1}


def compare(cell: str, corner_name: str, workers: int | None = None, log=None) -> dict:
    """{'delay': {(arc, table): [[ratio]]}, 'constraint': {...}, 'result': CellResult}."""
    from ..sim.corners import corner
    from .characterize import Subject, characterize, kit_library
    from .netlist import kit_netlist
    if cell not in KIT_CELLS:
        raise SkerroError(f"no kit comparison set up for '{cell}' (known: {', '.join(KIT_CELLS)})")
    spec, arcs = KIT_CELLS[cell]()
    c = corner(corner_name)
    s = Subject(cell, spec, arcs, kit_netlist(cell), KIT_AREA[cell])
    r = characterize([s], [c], log=log or (lambda m: None), workers=workers)[(cell, c.name)]
    kcell = kit_library(c).one("cell", cell)
    out = {"delay": {}, "constraint": {}, "result": r}
    for ai, a in enumerate(arcs.delays):
        karc = lib.arc(kcell, a.pin, a.related, a.timing_type)
        for e in a.edges:
            t = r.tables[(ai, e)]
            for name, ours in ((f"cell_{e}", t.delay), (f"{e}_transition", t.transition)):
                kit = lib.table(karc.one(name))
                out["delay"][(f"{a.related}->{a.pin}", name)] = [
                    [o / k for o, k in zip(ro, rk)] for ro, rk in zip(ours, kit)]
    for ci, ca in enumerate(arcs.constraints):
        karc = lib.arc(kcell, ca.pin, ca.related, ca.timing_type)
        for e in ca.edges:
            kit = lib.table(karc.one(f"{e}_constraint"))
            out["constraint"][(f"{ca.timing_type} {ca.pin}", e)] = (r.constraints[(ci, e)], kit)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m skerro.char.kitcompare")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--cell", default="sg13g2_or4_1")
    a = ap.parse_args(argv)
    try:
        res = compare(a.cell, a.corner, log=lambda m: print(m, file=sys.stderr, flush=True))
    except SkerroError as e:
        print(f"kitcompare: {e}", file=sys.stderr)
        return 1
    r = res["result"]
    print(f"{a.cell} at {a.corner}: ours / kit per table point (rows: input slew "
          f"{', '.join(f'{x:g}' for x in r.idx.slews)} ns; columns: load "
          f"{', '.join(f'{x:g}' for x in r.idx.loads)} pF)")
    for (arc, name), rows in res["delay"].items():
        flat = [x for row in rows for x in row]
        print(f"\n{arc} {name}: min {min(flat):.3f} max {max(flat):.3f}")
        for row in rows:
            print("  " + " ".join(f"{x:.3f}" for x in row))
    for (arc, e), (ours, kit) in res["constraint"].items():
        diff = [o - k for ro, rk in zip(ours, kit) for o, k in zip(ro, rk)]
        print(f"\n{arc} {e}: ours - kit (ps), min {min(diff) * 1e3:.1f} max {max(diff) * 1e3:.1f}")
        for ro, rk in zip(ours, kit):
            print("  " + " ".join(f"{(o - k) * 1e3:6.1f}" for o, k in zip(ro, rk)))
    print(f"\nseconds: {sum(r.seconds.values()):.1f} ({', '.join(f'{k} {v:.1f}' for k, v in r.seconds.items())})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
