"""Two-stage non-inverting buffer (precharge clock buffers): A -> Y1 -> X.

Columns, left to right:
  Y1 | A | rail | Y1-finger | X | Y1-finger | rail | ... (stage-2 fingers)
Stage 1's output strip Y1 straps through the channel and runs on the node
level to the stage-2 gate contact; the stage-2 fingers are joined by a poly
bar on that level.  The X strips are joined on the pad level.
"""
from __future__ import annotations

from .. import template as T
from ..tech import rule
from .cell import CellLayout, Gate, Strip

WIDE = T.GATE_TO_STRIP_WIDE


def buffer_layout(cl: CellLayout, nf: int):
    cols = [Strip(n="Y1", p="Y1"), Gate(n="N1", p="P1", gap=WIDE), Strip(n="VSS", p="VDD")]
    for k in range(nf):
        x_strip = (k % 2 == 0)
        cols.append(Gate(n="N2", p="P2"))
        cols.append(Strip(n="X", p="X", gap=WIDE) if x_strip else Strip(n="VSS", p="VDD"))
    if nf % 2:
        raise ValueError("stage 2 needs an even number of fingers")
    cl.place(cols)
    cl.finish_width()
    cl.rows()
    gates2 = [i for i, c in enumerate(cols) if isinstance(c, Gate) and c.n == "N2"]
    xstrips = [i for i, c in enumerate(cols) if isinstance(c, Strip) and c.n == "X"]
    rails = [i for i, c in enumerate(cols) if isinstance(c, Strip) and c.n == "VSS"]
    # supplies: NMOS sources only from low contacts so the node level stays free
    for i in rails:
        cl.strip(i, "n", "low", to="rail")
        cl.strip(i, "p", "all", to="rail")
    # Y1: stage-1 drains joined through the channel, then to the stage-2 gate
    cl.strip(0, "n", "all", to=T.PMOS_Y0 + 0.1)
    cl.strip(0, "p", "all", to=T.NMOS_Y0 + 0.1)
    cl.poly_bar(gates2[0], gates2[-1], T.NODE_CONT_Y)
    cl.poly_contact(gates2[0], T.NODE_CONT_Y, pad=False)
    cl.hline(cols[0].x, cols[gates2[0]].x, T.NODE_LEVEL)
    # A: pad on the pad level, stretched right up to the first X strap
    cl.poly_contact(1, T.PAD_CONT_Y, pad=False)
    space = rule("M1_b")
    w = rule("M1_a") / 2
    x_right = cols[xstrips[0]].x - w - space
    cl.pin("A", cols[1].x - w, T.PAD_LEVEL[0], x_right, T.PAD_LEVEL[1])
    # X: every X strip strapped through the channel, joined on the pad level
    spans = []
    for i in xstrips:
        lo, _ = cl.strip(i, "n", "all", to=T.PMOS_Y0 + 0.1)
        _, hi = cl.strip(i, "p", "all", to=T.NMOS_Y0 + 0.1)
        spans.append((lo, hi))
    x0 = cols[xstrips[0]].x
    # stretch the join to the next Metal2 track right of the last X strip
    last = cols[xstrips[-1]].x
    k = int(last / T.M2_PITCH) + 1
    x1 = max(last, k * T.M2_PITCH + 0.05)
    x1 = min(x1, cl.width - 0.2)
    cl.pin("X", x0 - w, T.PAD_LEVEL[0], x1 + w, T.PAD_LEVEL[1])
    for i, (lo, hi) in zip(xstrips, spans):
        cl.pin("X", cols[i].x - w, lo, cols[i].x + w, hi)
    cl.frame()
