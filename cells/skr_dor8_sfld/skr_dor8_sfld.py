"""skr_dor8_sfld: domino OR8, footless (no clock foot): every A input must be low while CLK is low.

CLK low precharges the dynamic node D high (X = 0); CLK high evaluates:
X = A0 | ... | A7.  A small feedback keeper (gate X) holds D against leakage.
"""
from skerro.cellspec import CellSpec, Device, Pin, SUPPLY_PINS
from skerro.layout.domino import domino_layout

FANIN = 8
FOOTED = False

CELL = CellSpec(
    name="skr_dor8_sfld",
    summary="Domino OR8, footless (no clock foot): every A input must be low while CLK is low",
    pins=[Pin(f"A{k}", "INPUT") for k in range(FANIN)] + [Pin("CLK", "INPUT"), Pin("X", "OUTPUT")] + SUPPLY_PINS,
    function="CLK & (" + " | ".join(f"A{k}" for k in range(FANIN)) + ")",
    devices=[
        Device("PRE", "p", d="D", g="CLK", s="VDD", w=0.60),
        Device("KEEP", "p", d="D", g="X", s="VDD", w=0.30),
        Device("INVP", "p", d="X", g="D", s="VDD", w=0.90),
        Device("INVN", "n", d="X", g="D", s="VSS", w=0.42),
    ] + [Device(f"IN{k}", "n", d="D", g=f"A{k}", s="VSS", w=0.58) for k in range(FANIN)],
    notes={"style": "sfld", "fanin": FANIN, "footed": FOOTED},
)


def layout(cl):
    domino_layout(cl, fanin=FANIN, footed=FOOTED)
