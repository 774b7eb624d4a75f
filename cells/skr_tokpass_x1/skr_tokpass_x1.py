"""skr_tokpass_x1: read-out priority token pass.

TO = TI & !REQ (the token goes on when this pixel has no request),
GNT = TI & REQ (this pixel holds the token).  Each output is a NAND2 and an
inverter; TI's NMOS sits next to the NAND output (TI is the late input in a
chain), and the GNT side is small so that TI carries little load.  The chain
TI -> TO is two gates per pixel.
"""
from skerro.cellspec import CellSpec, Device, Pin, SUPPLY_PINS
from skerro.layout.static import Diff, Gate, static_layout
from skerro.verilog import evaluate, parse_function

# The key figure: a 16-pixel chain with no requests, TI0 -> TO15 (the later of
# rise and fall, 50 %), each link loaded with 5 fF of wire and each GNT with
# 2 fF, on the extracted netlist (klayout-pex RC).  Measured 1.95 / 3.13 /
# 1.27 ns (typ / slow / fast); without the wire 1.49 / 2.36 / 0.97 ns.
CHAIN16_NS = {"typ": 2.0, "slow": 3.2, "fast": 1.3}

# Liberty functions (also the characterisation default arcs: TI->TO/GNT positive, REQ->TO negative)
FUNCTION_TEXT = {"TO": "TI & !REQ", "GNT": "TI & REQ"}
FUNCTIONS = {o: parse_function(f) for o, f in FUNCTION_TEXT.items()}


def reference(seq):
    return [{o: evaluate(f, v) for o, f in FUNCTIONS.items()} for v in seq]


def vectors():
    """The truth table, and every single-input change between its rows."""
    walk = ["00", "10", "11", "01", "00", "01", "11", "10", "00"]
    return [{"TI": w[0], "REQ": w[1]} for w in walk]


VERILOG = {
    "body": """
// The token goes on when this pixel has no request; it is granted here when it has.
assign TO = TI & ~REQ;
assign GNT = TI & REQ;
""",
    "specify": """
(TI => TO) = (0.05, 0.05);
(REQ => TO) = (0.05, 0.05);
(TI => GNT) = (0.05, 0.05);
(REQ => GNT) = (0.05, 0.05);
""",
    "arcs": [("TI", "TO"), ("REQ", "TO"), ("TI", "GNT"), ("REQ", "GNT")],
}

CELL = CellSpec(
    name="skr_tokpass_x1",
    summary="Token pass: TO = TI & !REQ, GNT = TI & REQ",
    pins=[Pin("TO", "OUTPUT"), Pin("GNT", "OUTPUT"), Pin("TI", "INPUT"), Pin("REQ", "INPUT")] + SUPPLY_PINS,
    function="",
    devices=[
        Device("RBP", "p", d="RB", g="REQ", s="VDD", w=0.42),
        Device("RBN", "n", d="RB", g="REQ", s="VSS", w=0.30),
        # TA = !(TI & RB); TO = !TA
        Device("AP1", "p", d="TA", g="TI", s="VDD", w=0.60),
        Device("AP2", "p", d="TA", g="RB", s="VDD", w=0.60),
        Device("AN1", "n", d="TA", g="TI", s="AX", w=0.54),
        Device("AN2", "n", d="AX", g="RB", s="VSS", w=0.54),
        Device("OP", "p", d="TO", g="TA", s="VDD", w=1.20),
        Device("ON", "n", d="TO", g="TA", s="VSS", w=0.54),
        # GA = !(TI & REQ); GNT = !GA
        Device("BP1", "p", d="GA", g="TI", s="VDD", w=0.30),
        Device("BP2", "p", d="GA", g="REQ", s="VDD", w=0.30),
        Device("BN1", "n", d="GA", g="TI", s="BX", w=0.30),
        Device("BN2", "n", d="BX", g="REQ", s="VSS", w=0.30),
        Device("GP", "p", d="GNT", g="GA", s="VDD", w=0.60),
        Device("GN", "n", d="GNT", g="GA", s="VSS", w=0.30),
    ],
    notes={"verilog": VERILOG, "vectors": vectors, "reference": reference, "chain16_ns": CHAIN16_NS,
           "functions": FUNCTION_TEXT},
)


# Three islands (the NMOS row needs them: six odd-degree nets); TI's two gates
# sit side by side in the middle.
COLUMNS = [
    # TO = !TA, TA = !(RB & TI): TI's NMOS next to TA
    Diff(n="TO", p="TO"), Gate(n="ON", p="OP"), Diff(n="VSS", p="VDD"),
    Gate(n="AN2", p="AP2"), Diff(n="AX", p="TA", nc=False), Gate(n="AN1", p="AP1"), Diff(n="TA", p="VDD"),
    # GA = !(TI & REQ), GNT = !GA
    Diff(n="GA", p="VDD"), Gate(n="BN1", p="BP1"), Diff(n="BX", p="GA", nc=False),
    Gate(n="BN2", p="BP2"), Diff(n="VSS", p="VDD"), Gate(n="GN", p="GP"), Diff(n="GNT", p="GNT"),
    # RB = !REQ
    Diff(n="RB", p="RB"), Gate(n="RBN", p="RBP"), Diff(n="VSS", p="VDD"),
]


def layout(cl):
    static_layout(cl, COLUMNS)
