"""skr_pclkbuf_x4: non-inverting precharge clock buffer, drive x4.

Polarity: X follows A (X = A).  CLK low is precharge on every Skerro domino, so
the buffer keeps the column's precharge phase where the clock source puts it.
Sized for about 120 fF: sixteen OR8 or eight OR16 CLK pins and a column wire; stage 2 has 4 fingers.
"""
from skerro.cellspec import CellSpec, Device, Pin, SUPPLY_PINS
from skerro.layout.buffer import buffer_layout

CELL = CellSpec(
    name="skr_pclkbuf_x4",
    summary="Precharge clock buffer, non-inverting, x4",
    pins=[Pin("X", "OUTPUT"), Pin("A", "INPUT")] + SUPPLY_PINS,
    function="A",
    devices=[
        Device("N1", "n", d="Y1", g="A", s="VSS", w=0.58),
        Device("P1", "p", d="Y1", g="A", s="VDD", w=1.20),
        Device("N2", "n", d="X", g="Y1", s="VSS", w=0.58, nf=4),
        Device("P2", "p", d="X", g="Y1", s="VDD", w=1.20, nf=4),
    ],
    notes={"load": "about 120 fF: sixteen OR8 or eight OR16 CLK pins and a column wire"},
)


def layout(cl):
    buffer_layout(cl, nf=4)
