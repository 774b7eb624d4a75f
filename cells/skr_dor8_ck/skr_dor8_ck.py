"""skr_dor8_ck: domino OR8 with a conditional keeper (footless: A inputs low while CLK is low).

CLK low precharges D high (X = 0); CLK high evaluates: X = A0 | ... | A7.
KS, a minimum feedback keeper (gate X), is on whenever X is low.  KL2 (gate X)
in series with KL1 (gate CB) is a larger keeper that only turns on once CB,
the clock inverted and delayed in the cell by a slow inverter (DN long
channel, DP), has fallen: inputs that rise within that window after CLK see
only KS; later, while D has not fallen, the larger keeper holds D.
"""
from skerro.cellspec import Device
from skerro.domino import inputs, spec
from skerro.layout.domino import domino_layout

FANIN = 8

CELL = spec(
    "skr_dor8_ck", "ck", FANIN,
    summary="Domino OR8, conditional keeper: every A input must be low while CLK is low",
    devices=[
        Device("PRE", "p", d="D", g="CLK", s="VDD", w=0.88, nf=1),
        Device("KS", "p", d="D", g="X", s="VDD", w=0.15),
        Device("KL2", "p", d="D", g="X", s="KN", w=0.30),
        Device("KL1", "p", d="KN", g="CB", s="VDD", w=0.30),
        Device("DP", "p", d="CB", g="CLK", s="VDD", w=0.30),
        Device("DN", "n", d="CB", g="CLK", s="VSS", w=0.15, l=1.0),
        Device("INVP", "p", d="X", g="D", s="VDD", w=0.88, nf=2),
        Device("INVN", "n", d="X", g="D", s="VSS", w=0.58),
    ] + inputs(FANIN, 0.96, "D", "VSS"),
    k_paths={"evaluation window (KS)": [["KS"]], "after the delay (KS + KL1-KL2)": [["KS"], ["KL1", "KL2"]]},
    evaluate=["IN0"],
)


def layout(cl):
    domino_layout(cl)
