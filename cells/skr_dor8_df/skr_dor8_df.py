"""skr_dor8_df: diode-footed domino OR8 (no clocked foot: A inputs low while CLK is low).

CLK low precharges D high (X = 0); CLK high evaluates: X = A0 | ... | A7.
The inputs' sources join at F, held one diode drop up by DIO (gate = drain
= F): an input that is off sees a negative gate-source voltage, so the
inputs leak less and need a larger noise to turn on.  MIR (gate F) mirrors
the evaluation current into D to make up for the slower pull-down; FB
(gate X) shorts F once X has risen, which turns the mirror off and lets the
input finish pulling D to 0.  A long-channel feedback keeper (gate X)
holds D, weak enough for the mirrored current to win.
"""
from skerro.cellspec import Device
from skerro.domino import inputs, spec
from skerro.layout.domino import domino_layout

FANIN = 8

CELL = spec(
    "skr_dor8_df", "df", FANIN,
    summary="Domino OR8, diode-footed with current mirror: every A input must be low while CLK is low",
    devices=[
        Device("PRE", "p", d="D", g="CLK", s="VDD", w=0.88, nf=1),
        Device("KEEP", "p", d="D", g="X", s="VDD", w=0.15, l=1.0),
        Device("INVP", "p", d="X", g="D", s="VDD", w=0.88, nf=3),
        Device("INVN", "n", d="X", g="D", s="VSS", w=0.58),
        Device("DIO", "n", d="F", g="F", s="VSS", w=0.30),
        Device("MIR", "n", d="D", g="F", s="VSS", w=0.58, nf=2),
        Device("FB", "n", d="F", g="X", s="VSS", w=0.58),
    ] + inputs(FANIN, 0.96, "D", "F"),
    k_paths={"keeper": [["KEEP"]]}, evaluate=["IN0", "DIO"],
)


def layout(cl):
    domino_layout(cl)
