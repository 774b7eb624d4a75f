"""skr_dor8_lck: OLDA domino OR8 (long-channel keeper + open-loop difference amplifier).

The first paper's section III on SG13G2 1.2 V devices; every choice made
where the text leaves the circuit open is in notes['choices']
(skerro.domino.LCK_CHOICES).  CLK low precharges (N4 high, N2 low, X = 0);
CLK high evaluates: an input high connects N2 to N1, M4 pulls N4 down
against its diode load and X = A0 | ... | A7.  The clocked tail M5 is a
foot: inputs may be high during precharge.
"""
from skerro.cellspec import Device
from skerro.domino import LCK_CHOICES, inputs, spec
from skerro.layout.domino import domino_layout

FANIN = 8

CELL = spec(
    "skr_dor8_lck", "lck", FANIN,
    summary="Domino OR8, long-channel keeper + open-loop difference amplifier (OLDA): inputs may be high during precharge",
    devices=[
        Device("T1", "p", d="N1", g="X", s="VDD", w=0.50),
        Device("T2", "n", d="N2", g="N4", s="VSS", w=0.15, l=1.0),
        Device("M1", "p", d="N3", g="N3", s="VDD", w=0.15, l=1.0),
        Device("M2", "p", d="N4", g="N4", s="VDD", w=0.15, l=0.5),
        Device("M3", "n", d="NS", g="N1", s="TAIL", w=0.15, l=0.5),
        Device("M3B", "n", d="N3", g="N2", s="NS", w=0.15),
        Device("M4", "n", d="N4", g="N2", s="TAIL", w=0.70, nf=3),
        Device("M5", "n", d="TAIL", g="CLK", s="VSS", w=0.70),
        Device("M6", "p", d="N5", g="CLK", s="VDD", w=0.60, l=0.30),
        Device("M7", "p", d="N4", g="CLK", s="N5", w=0.60),
        Device("ML", "n", d="N4", g="X", s="TAIL", w=0.30),
        Device("INVP", "p", d="X", g="N4", s="VDD", w=0.70, nf=3),
        Device("INVN", "n", d="X", g="N4", s="VSS", w=0.40),
    ] + inputs(FANIN, 0.96, "N1", "N2"),
    k_paths={"M6-M7 (N4)": [["M6", "M7"]]}, evaluate=["IN0"],
    notes={"choices": LCK_CHOICES, "swing": {"N2": (0.0, 0.66), "N1": (0.745, 1.0)}},
)


def layout(cl):
    domino_layout(cl)
