"""skr_pclkbuf_x2: non-inverting precharge clock buffer, drive x2.

Polarity: X follows A (X = A).  CLK low is precharge on every Skerro domino, so
the buffer keeps the column's precharge phase where the clock source puts it.
Sized for about 60 fF: the CLK pins of eight OR8 dominoes and a short column wire; stage 2 has 2 fingers.
"""
from skerro.cellspec import CellSpec, Device, Pin, SUPPLY_PINS
from skerro.layout.buffer import buffer_layout

CELL = CellSpec(
    name="skr_pclkbuf_x2",
    summary="Precharge clock buffer, non-inverting, x2",
    pins=[Pin("X", "OUTPUT"), Pin("A", "INPUT")] + SUPPLY_PINS,
    function="A",
    devices=[
        Device("N1", "n", d="Y1", g="A", s="VSS", w=0.42),
        Device("P1", "p", d="Y1", g="A", s="VDD", w=0.84),
        Device("N2", "n", d="X", g="Y1", s="VSS", w=0.58, nf=2),
        Device("P2", "p", d="X", g="Y1", s="VDD", w=1.20, nf=2),
    ],
    notes={"load": "about 60 fF: the CLK pins of eight OR8 dominoes and a short column wire"},
)


def layout(cl):
    buffer_layout(cl, nf=2)
