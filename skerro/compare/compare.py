"""`skerro compare A B [C ...]`: resolve, extract, measure in parallel, record targets."""
from __future__ import annotations

import time

from ..errors import SkerroError
from .measure import Figures, measure
from .operands import Operand, resolve

DOMINO_TARGETS = ("a_x_ps", "precharge_ps")


def parse_load(text: str) -> float:
    from ..flow.pex import spice_number
    try:
        v = spice_number(text)
    except SkerroError:
        raise SkerroError(f"load '{text}': expected a capacitance such as 10f")
    if not 0 < v < 1e-9:
        raise SkerroError(f"load '{text}': expected a capacitance between 0 and 1 nF, such as 10f")
    return v


def run(names: list[str], corner_names: str = "typ", load: float = 10e-15, progress=None,
        record_by: str = "skerro compare") -> tuple[str, list[Operand], dict[tuple[str, str], Figures]]:
    """(function, operands, {(impl, corner): Figures}); every operand at every corner."""
    from ..sim.corners import corners
    cs = corners(corner_names)
    func, ops = resolve(names)
    out = measure_all(ops, cs, load, progress)
    record_targets(ops, out, load, by=record_by)
    return func, ops, out


def measure_all(ops: list[Operand], cs, load: float, progress=None) -> dict[tuple[str, str], Figures]:
    """Extract every implementation once, then measure every (operand, corner), on jobs() workers."""
    from ..pool import pool
    t0 = time.time()
    say = (lambda m: progress(f"{m} ({time.time() - t0:.0f} s)")) if progress else None
    uniq = list({o.impl: o for o in ops}.values())
    with pool() as ex:
        for o, r in zip(uniq, ex.map(lambda o: o.extract(), uniq)):
            if say:
                say(f"extracted {o.label}" + ("" if r.extracted else " (up to date)"))
        futs = {(o.impl, c.name): ex.submit(measure, o, c, load, say) for o in uniq for c in cs}
        try:
            return {k: f.result() for k, f in futs.items()}
        except BaseException:
            for f in futs.values():
                f.cancel()
            raise


def record_targets(ops: list[Operand], figs: dict, load: float, by: str) -> list[str]:
    """Library targets measured here (typ, 10 fF, inputs through sg13g2_buf_1): every
    domino's A->X and precharge delay, the counter bit's T->Q and toggle energy."""
    from ..targets import record
    if abs(load - 10e-15) > 1e-18:
        return []
    done = []
    for o in ops:
        f = figs.get((o.impl, "typ"))
        if f is None or o.kind != "skerro":
            continue
        note = "typ, extracted netlist, inputs through sg13g2_buf_1, 10 fF (skerro.compare)"
        if o.clocked and o.function.startswith("or"):
            vals = {f"{o.impl}_a_x_ps": f.rise, f"{o.impl}_precharge_ps": f.fall}
            vals = {k: v * 1e12 for k, v in vals.items() if v is not None}
        elif o.function == "cntbit":
            vals = {f"{o.impl}_t_q_rise_ps": f.rise * 1e12, f"{o.impl}_t_q_fall_ps": f.fall * 1e12,
                    f"{o.impl}_energy_toggle_fj": f.e_event * 1e15}
            note += "; energy from the cell's supply per toggle cycle (T rises and falls), the T pin's charge apart"
        else:
            continue
        for k, v in vals.items():
            record(k, round(v, 3), by=by, note=note)
            done.append(k)
    return done
