"""skr_dor8_ftd: domino OR8, footed (clocked foot NMOS): inputs may be high during precharge.

CLK low precharges the dynamic node D high (X = 0) with the foot off; CLK
high evaluates: X = A0 | ... | A7.  A minimum feedback keeper (gate X) holds
D against leakage.  The foot's gate line continues up as the precharge gate.
"""
from skerro.cellspec import Device
from skerro.domino import inputs, spec
from skerro.layout.domino import domino_layout

FANIN = 8

CELL = spec(
    "skr_dor8_ftd", "ftd", FANIN,
    summary="Domino OR8, footed (clocked foot NMOS): inputs may be high during precharge",
    devices=[
        Device("PRE", "p", d="D", g="CLK", s="VDD", w=0.88, nf=4),
        Device("KEEP", "p", d="D", g="X", s="VDD", w=0.15),
        Device("INVP", "p", d="X", g="D", s="VDD", w=0.88, nf=3),
        Device("INVN", "n", d="X", g="D", s="VSS", w=0.58),
        Device("FOOT", "n", d="F", g="CLK", s="VSS", w=0.96, nf=2),
    ] + inputs(FANIN, 0.96, "D", "F"),
    k_paths={"keeper": [["KEEP"]]}, evaluate=["IN0", "FOOT"],
)


def layout(cl):
    domino_layout(cl)
