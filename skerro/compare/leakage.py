"""Static supply current of an implementation in stated states (leakage, and any bias current).

One ngspice transient per implementation and corner: ideal sources put the
inputs through the plan's static states one after the other (each state
reached with 50 ps edges, so a sequential cell is steered into it as in
use), each held HOLD; the supply current is averaged over the last
SETTLE_FRACTION of each hold.  A transient and not an operating point: the
operating point of a latch or a keeper-held domino node may land on either
side (or the middle) of a bistable pair, and the current after a switching
event takes microseconds to settle (kit-notes: a 1 us window has not
settled for sg13g2_dfrbp_1).  Measured here on sg13g2_dfrbp_1 (typ): with
ngspice's default reltol 1e-3 the per-state current wandered by 10 % with
the hold and the time step; with reltol 1e-5 a 20 us and a 100 us hold agree
within 1.5 %.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..errors import SkerroError
from ..sim.corners import Corner, model_lines, prepare_run_dir, run_ngspice
from ..sim.raw import read_raw

HOLD = 20e-6             # s each state is held
SETTLE_FRACTION = 0.2    # the last fifth of each hold is averaged
EDGE = 50e-12


def static_currents(spec, netlist: Path, corner: Corner, states: list[dict[str, str]],
                    measure: list[bool], run_dir: Path) -> list[float]:
    """Supply current (A, drawn from VDD) in each state whose measure flag is set."""
    ins = [p.name for p in spec.signal_pins if p.direction == "INPUT"]
    for s in states:
        bad = [n for n in ins if s.get(n) not in ("0", "1")]
        if bad:
            raise SkerroError(f"{spec.name}: static state {s} gives {bad} no 0/1 value")
    run_dir = prepare_run_dir(run_dir)
    vdd = corner.vdd
    L = [f"* skerro compare: static current of {spec.name} at {corner.name}",
         f".include {Path(netlist).resolve()}", *model_lines(corner),
         f"Vcell vdd_cell 0 {vdd:g}"]
    for n in ins:
        pts, prev = [], None
        for k, s in enumerate(states):
            v = vdd if s[n] == "1" else 0.0
            t = k * HOLD
            if prev is None:
                pts.append((0.0, v))
            elif v != prev:
                pts += [(t, prev), (t + EDGE, v)]
            prev = v
        L.append(f"Vin_{n} {n} 0 PWL({' '.join(f'{t:.6g} {v:.4g}' for t, v in pts)})")
    pins = ["vdd_cell" if p.use == "POWER" else "0" if p.use == "GROUND" else p.name for p in spec.pins]
    L += ["xdut " + " ".join(pins) + f" {spec.name}",
          ".option reltol=1e-5", f".tran {HOLD / 200:.6g} {len(states) * HOLD:.6g}",
          ".control", "set filetype=binary", "run", "write static.raw i(vcell)", ".endc", ".end", ""]
    deck = run_dir / "static.cir"
    deck.write_text("\n".join(L))
    run_ngspice(deck)
    w = read_raw(run_dir / "static.raw")
    t, i = w["time"], -w["i(vcell)"]
    out = []
    for k, m in enumerate(measure):
        if not m:
            continue
        a, b = (k + 1 - SETTLE_FRACTION) * HOLD, (k + 1) * HOLD
        sel = (t >= a) & (t <= b)
        if sel.sum() < 2:
            raise SkerroError(f"{spec.name}: static run has no points in state {k} ({deck})")
        out.append(float(np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0])))
    return out
