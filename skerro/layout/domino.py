"""Wide-fan-in domino OR: one generator for every fan-in and style.

Columns, left to right:

  X | INV | rail | KEEP | D (VSS if footed) | PRE (+FOOT) | VDD/R | A0 | D | A1 | R | ...

  - X: output strip, strapped through the channel; X also runs on the pad
    level to the keeper gate.
  - INV: output inverter; its gate contact sits on the node level, where the
    dynamic node D runs from the inverter to every D strip of the pull-down.
  - KEEP: feedback keeper (PMOS only, gate X).
  - PRE: precharge PMOS (gate CLK); in the footed style the same poly is the
    foot NMOS gate.
  - Pull-down: inputs alternate between D strips (strapped up to the node
    level) and R strips (VSS in the footless style, strapped down to the rail;
    the foot node F in the footed style, strapped down to the foot bus).

The input pins are vertical strips from the pad level up, one over each input
gate, each placed so that it holds a Metal2 track.
"""
from __future__ import annotations

from .. import template as T
from ..tech import rule
from .cell import CellLayout, Gate, Strip, pin_span

WIDE = T.GATE_TO_STRIP_WIDE


def domino_layout(cl: CellLayout, fanin: int, footed: bool):
    r_net = "F" if footed else "VSS"
    cols = [
        Strip(n="X", p="X"),
        Gate(n="INVN", p="INVP", gap=WIDE),
        Strip(n="VSS", p="VDD"),
        Gate(p="KEEP"),
        Strip(n="VSS" if footed else None, p="D", gap=WIDE),
        Gate(n="FOOT" if footed else None, p="PRE", gap=WIDE),
        Strip(n=r_net, p="VDD", gap=WIDE),
    ]
    first_in = len(cols)
    for k in range(fanin):
        cols.append(Gate(n=f"IN{k}"))
        cols.append(Strip(n="D" if k % 2 == 0 else r_net))
    cl.place(cols)
    _place_inputs(cl, first_in, fanin)
    cl.finish_width()
    cl.rows()
    w = rule("M1_a") / 2
    space = rule("M1_b")
    c = cols
    # supplies
    cl.strip(2, "n", "low", to="rail")
    cl.strip(2, "p", "all", to="rail")
    cl.strip(6, "p", "all", to="rail")
    if footed:
        cl.strip(4, "n", "low", to="rail")
    # output X: both drains through the channel, then on the pad level to KEEP
    xlo, _ = cl.strip(0, "n", "all", to=T.PMOS_Y0 + 0.1)
    _, xhi = cl.strip(0, "p", "all", to=T.NMOS_Y0 + 0.1)
    cl.pin("X", c[0].x - w, xlo, c[0].x + w, xhi)
    cl.poly_contact(3, T.PAD_CONT_Y)
    cl.hline(c[0].x, c[3].x, T.PAD_LEVEL)
    # dynamic node D on the node level: inverter gate, precharge drain, D strips
    cl.poly_contact(1, T.NODE_CONT_Y, pad=False)
    cl.strip(4, "p", "all", to=T.NODE_LEVEL)
    d_strips = [i for i in range(first_in, len(cols)) if isinstance(cols[i], Strip) and cols[i].n == "D"]
    r_strips = [i for i in range(first_in - 1, len(cols)) if isinstance(cols[i], Strip) and cols[i].n == r_net]
    for i in d_strips:
        cl.strip(i, "n", "high", to=T.NODE_LEVEL)
    cl.hline(c[1].x, c[d_strips[-1]].x, T.NODE_LEVEL)
    # pull-down returns: to the rail, or to the foot bus and the foot drain
    for i in r_strips:
        cl.strip(i, "n", "low", to="rail" if not footed else T.FOOT_BUS)
    if footed:
        cl.hline(c[r_strips[0]].x, c[r_strips[-1]].x, T.FOOT_BUS)
    # CLK: pad on the pad level over PRE, stretched right toward the first input pin
    cl.poly_contact(5, T.PAD_CONT_Y, pad=False)
    a0_left = pin_span(c[first_in].x)[0]
    cl.pin("CLK", c[5].x - w, T.PAD_LEVEL[0], a0_left - space, T.PAD_LEVEL[1])
    # inputs: pin strips; the first one stops under the VDD strap beside it
    for k in range(fanin):
        i = first_in + 2 * k
        cl.poly_contact(i, T.PAD_CONT_Y, pad=False)
        x0, x1 = pin_span(c[i].x)
        top = T.PIN_Y_MAX
        if x0 - (c[6].x + w) < space:
            top = T.PAD_LEVEL[1]
        cl.pin(f"A{k}", x0, T.PAD_LEVEL[0], x1, top)
    cl.frame()


def _place_inputs(cl: CellLayout, first: int, fanin: int):
    """Move input gates right where needed so each pin strip holds a Metal2
    track, keeps M1 space to the previous strip and leaves the CLK pad its
    minimum area; the strip after each gate follows it."""
    cols = cl.cols
    space = rule("M1_b")
    w = rule("M1_a") / 2
    pad_h = T.PAD_LEVEL[1] - T.PAD_LEVEL[0]
    prev_x1 = None
    for k in range(fanin):
        i = first + 2 * k
        x = cols[i - 1].x + T.GATE_TO_STRIP
        while True:
            try:
                x0, x1 = pin_span(x)
            except Exception:
                x = round(x + 0.005, 3)
                continue
            ok = prev_x1 is None or x0 - prev_x1 >= space - 1e-9
            if k == 0:
                clk_w = (x0 - space) - (cols[first - 2].x - w)
                ok = ok and clk_w * pad_h >= rule("M1_d")
            if ok:
                break
            x = round(x + 0.005, 3)
        shift = round(x - cols[i].x, 3)
        for j in range(i, len(cols)):
            cols[j].x = round(cols[j].x + shift, 3)
        prev_x1 = x1
