"""The words of a static cell's column list and the numbers of its vertical
frame.

`Diff` and `Gate` are what a cell file writes (cells/*/*.py import them from
skerro.layout.static, which re-exports them); the poly-contact levels and the
rows' y limits are read by the placer (skerro.layout.static), the router
(skerro.layout.static_route) and the clean-up (skerro.layout.static_emit).
They live apart from all three so that each can import them without importing
the others.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import template as T
from ..tech import rule

SUPPLIES = ("VDD", "VSS")


def nm(v: float) -> int:
    return int(round(v * 1000))


def R(name: str) -> int:
    return nm(rule(name))


# ------------------------------------------------------------------ columns
@dataclass
class Diff:
    """A diffusion column: the net in each row (None: no diffusion there);
    nc/pc False: uncontacted shared diffusion of a series stack."""
    n: str | None = None
    p: str | None = None
    nc: bool = True
    pc: bool = True
    gap: float = 0.0        # extra distance (um) from the previous column
    x: int = 0              # nm, set by the placer


@dataclass
class Gate:
    """A gate column: a device name (from the device table) in each row."""
    n: str | None = None
    p: str | None = None
    gap: float = 0.0
    x: int = 0


# ------------------------------------------------------------------ frame numbers
# The poly contact levels in the channel.  The upper one is the template's pad
# level; the lower one sits a Gat.b poly space below it so that a cut gate
# (transmission gate, clocked inverter) can carry both; the NMOS row then ends
# Cnt.e below the lower contact.
def _levels():
    cw, pe = R("Cnt_a"), R("Cnt_d")
    up_cont = nm(T.PAD_CONT_Y)
    low_cont = up_cont - R("Gat_b") - 2 * pe - cw
    n_top_max = low_cont - R("Cnt_e")
    return low_cont, up_cont, n_top_max


LOW_CONT, UP_CONT, N_TOP_MAX = _levels()
N_Y0, P_Y0 = nm(T.NMOS_Y0), nm(T.PMOS_Y0)
P_TOP_MAX = nm(T.PMOS_Y1)
