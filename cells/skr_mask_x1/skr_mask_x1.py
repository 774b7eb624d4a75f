"""skr_mask_x1: pixel configuration (mask) latch, transparent while EN is high.

D enters through a tristate inverter enabled by EN (so D only sees gates),
M = !D; Q = !M; QN = !Q.  While EN is low a transmission gate closes the loop
from QN back to M, so the value holds through any number of hits and reads
(nothing else in the pixel reaches M).  QN is the stage the loop needs anyway,
so the pixel gets the inverted mask without an inverter of its own.
"""
from skerro.cellspec import CellSpec, Device, Pin, SUPPLY_PINS
from skerro.layout.static import Diff, Gate, static_layout


def reference(seq):
    """Python model of the latch (3-valued), as the Verilog model computes it."""
    q, out = "x", []
    for v in seq:
        d, en = v["D"], v["EN"]
        if en == "1":
            q = d if d in "01" else "x"
        elif en != "0" and q != d:
            q = "x"
        out.append({"Q": q, "QN": {"0": "1", "1": "0"}.get(q, "x")})
    return out


def vectors():
    """Load 0 and 1, hold each through D toggling with EN low, reload."""
    walk = ["01", "11", "10", "00", "10", "00", "01", "00", "10", "00", "11", "01", "11", "10", "00"]
    return [{"D": w[0], "EN": w[1]} for w in walk]


VERILOG = {
    "body": """
// Q = D while EN is high; Q holds while EN is low; QN = !Q.
reg q;
always @(D or EN)
    q = (EN === 1'b1) ? D : (EN === 1'b0 || q === D) ? q : 1'bx;
// EN held high from time 0: take D once every time-0 assignment is done.
initial #0 if (EN === 1'b1) q = D;
assign Q = q;
assign QN = ~q;
""",
    "specify": """
(D => Q) = (0.05, 0.05);
(EN => Q) = (0.05, 0.05);
(D => QN) = (0.05, 0.05);
(EN => QN) = (0.05, 0.05);
$setup(D, negedge EN, 0.0);
$hold(negedge EN, D, 0.0);
$width(posedge EN, 0.0);
""",
    "arcs": [("D", "Q"), ("EN", "Q"), ("D", "QN"), ("EN", "QN")],
}

CELL = CellSpec(
    name="skr_mask_x1",
    summary="Mask latch: Q = D while EN is high, holds while EN is low; QN = !Q",
    pins=[Pin("Q", "OUTPUT"), Pin("QN", "OUTPUT"), Pin("D", "INPUT"), Pin("EN", "INPUT")] + SUPPLY_PINS,
    function="",
    devices=[
        Device("EBP", "p", d="ENB", g="EN", s="VDD", w=0.42),
        Device("EBN", "n", d="ENB", g="EN", s="VSS", w=0.30),
        # M = !D while EN is high
        Device("DP1", "p", d="DX", g="D", s="VDD", w=0.42),
        Device("DP2", "p", d="M", g="ENB", s="DX", w=0.42),
        Device("DN2", "n", d="M", g="EN", s="DY", w=0.30),
        Device("DN1", "n", d="DY", g="D", s="VSS", w=0.30),
        # Q = !M, QN = !Q
        Device("QP", "p", d="Q", g="M", s="VDD", w=0.60),
        Device("QN", "n", d="Q", g="M", s="VSS", w=0.30),
        Device("NP", "p", d="QN", g="Q", s="VDD", w=0.60),
        Device("NN", "n", d="QN", g="Q", s="VSS", w=0.30),
        # hold: QN -> M while EN is low
        Device("FN", "n", d="M", g="ENB", s="QN", w=0.30),
        Device("FP", "p", d="M", g="EN", s="QN", w=0.42),
    ],
    notes={"verilog": VERILOG, "vectors": vectors, "reference": reference},
)


# One island: EN inverter, input tristate, hold gate, QN and Q inverters.
COLUMNS = [
    Diff(n="ENB", p="ENB"), Gate(n="EBN", p="EBP"), Diff(n="VSS", p="VDD"),
    Gate(n="DN1", p="DP1"), Diff(n="DY", p="DX", nc=False, pc=False), Gate(n="DN2", p="DP2"),
    Diff(n="M", p="M"), Gate(n="FN", p="FP"), Diff(n="QN", p="QN"),
    Gate(n="NN", p="NP"), Diff(n="VSS", p="VDD"), Gate(n="QN", p="QP"), Diff(n="Q", p="Q"),
]


def layout(cl):
    static_layout(cl, COLUMNS)


def arcs(spec):
    """Liberty arcs: D->Q/QN through the open latch, EN->Q/QN on EN's rise, and
    D's setup and hold against EN's fall (the closing edge)."""
    from skerro.char.arcs import latch_arcs
    arcs = latch_arcs(spec, d="D", en="EN", q="Q", qn="QN")
    arcs.model = reference          # marks the set-up steps that move no output (shorter settle)
    # the shortest EN pulse that loads a new D (Q 0 -> 1)
    from skerro.char.arcs import HiddenPower, PulseStim, Sequence
    # EN falling (the latch closing) moves no output: its energy and EN's fall capacitance
    arcs.hidden = [HiddenPower("EN", {"fall": Sequence(("EN=1 D=0", "EN=0"))})]
    arcs.pulses = [PulseStim("EN", "high", ("EN=1 D=0", "EN=0", "D=1"), "Q", "1")]
    return arcs
