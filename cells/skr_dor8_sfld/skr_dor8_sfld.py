"""skr_dor8_sfld: domino OR8, footless: every A input must be low while CLK is low.

CLK low precharges the dynamic node D high (X = 0); CLK high evaluates:
X = A0 | ... | A7.  A minimum feedback keeper (gate X) holds D against the
inputs' leakage (10 us at 110 C, tt and ff).  Layout: skerro.layout.domino.
"""
from skerro.cellspec import Device
from skerro.domino import inputs, spec
from skerro.layout.domino import domino_layout

FANIN = 8

CELL = spec(
    "skr_dor8_sfld", "sfld", FANIN,
    summary="Domino OR8, footless: every A input must be low while CLK is low",
    devices=[
        Device("PRE", "p", d="D", g="CLK", s="VDD", w=0.88, nf=1),
        Device("KEEP", "p", d="D", g="X", s="VDD", w=0.15),
        Device("INVP", "p", d="X", g="D", s="VDD", w=0.88, nf=3),
        Device("INVN", "n", d="X", g="D", s="VSS", w=0.58),
    ] + inputs(FANIN, 0.96, "D", "VSS"),
    k_paths={"keeper": [["KEEP"]]}, evaluate=["IN0"],
)


def layout(cl):
    domino_layout(cl)
