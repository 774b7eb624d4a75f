"""Two Liberty files of one corner side by side: the largest difference per kind of number.

    python -m skerro.char.libdiff OLD.lib NEW.lib [--by-cell]

Kinds: delay (cell_rise/cell_fall), slew (*_transition), constraint
(rise/fall_constraint tables and min_pulse_width_*; absolute, in ps: a
constraint may be 0 or negative), energy (internal power tables; relative to
the table's largest magnitude, since hidden energies cross zero), leakage,
capacitance.  Used to state how far a change of method moved the library
(docs/char.md, "Speed").
"""
from __future__ import annotations

import re
import sys
from collections import defaultdict

from . import liberty as lib

RELATIVE = ("delay", "slew", "leakage", "capacitance")


def _kind(table_kind: str) -> str | None:
    if table_kind.startswith("cell_"):
        return "delay"
    if table_kind.endswith("_transition"):
        return "slew"
    if table_kind.endswith("_constraint"):
        return "constraint"
    if table_kind.endswith("_power"):
        return "energy"
    return None


def _walk(g: lib.Group, path: tuple, out: dict):
    for n, v in g.attrs:
        if n.startswith("min_pulse_width_"):
            out[path + (n,)] = ("constraint", [[float(v)]])
        elif n in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            out[path + (n,)] = ("capacitance", [[float(v)]])
        elif n in ("value", "cell_leakage_power") and ("leakage_power" in path[-1] or n == "cell_leakage_power"):
            out[path + (n,)] = ("leakage", [[float(v)]])
    for k, sg in enumerate(g.groups):
        key = path + (f"{sg.kind}({','.join(sg.args)})#{k}",)
        kind = _kind(sg.kind)
        if kind and sg.cattr("values") is not None:
            out[key] = (kind, lib.table(sg))
        else:
            _walk(sg, key, out)


# A fresh characterisation reproduces the committed file to these limits, number by
# number, with every other character equal.  klayout-pex does not give one netlist
# for one layout: now and then it splits a coupling capacitance otherwise between
# nets (skr_dor8_lck), which moved one power value of the fast corner's 14,000 in
# its sixth decimal (0.046127 -> 0.046128) in a clean-clone CI run.  A stale file
# (a cell or a bench changed) moves values by per cent, not by 1e-4.
REPRO_REL = 1e-4
REPRO_ABS = 3e-6
_NUMBER = re.compile(r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?")


def first_difference(old_text: str, new_text: str) -> str | None:
    """None when new reproduces old (text equal, numbers within REPRO_REL or
    REPRO_ABS), else where they first part: line, old line, new line."""
    if old_text == new_text:
        return None
    a, b = old_text.splitlines(), new_text.splitlines()
    for k, (x, y) in enumerate(zip(a, b)):
        if x == y:
            continue
        xs, ys = _NUMBER.split(x), _NUMBER.split(y)
        xn, yn = _NUMBER.findall(x), _NUMBER.findall(y)
        same = xs == ys and len(xn) == len(yn) and all(
            abs(float(p) - float(q)) <= max(REPRO_ABS, REPRO_REL * max(abs(float(p)), abs(float(q))))
            for p, q in zip(xn, yn))
        if not same:
            return f"line {k + 1}: {x.strip()!r} vs {y.strip()!r}"
    if len(a) != len(b):
        k = min(len(a), len(b))
        return f"line {k + 1}: {a[k] if k < len(a) else 'EOF'!r} vs {b[k] if k < len(b) else 'EOF'!r}"
    return None


def numbers(text: str) -> dict:
    out: dict = {}
    for cell in lib.parse(text).sub("cell"):
        _walk(cell, (cell.args[0],), out)
    return out


def compare(old_text: str, new_text: str) -> dict:
    """kind -> (largest difference, where); relative for RELATIVE kinds, ps for
    constraints, fraction of the table's largest magnitude for energy."""
    a, b = numbers(old_text), numbers(new_text)
    if set(a) != set(b):
        missing = sorted(set(a) ^ set(b))[:3]
        raise SystemExit(f"the files differ in form: {missing}")
    worst: dict = defaultdict(lambda: (0.0, ""))
    for key, (kind, ta) in a.items():
        tb = b[key][1]
        scale = max(abs(x) for row in ta for x in row) or 1.0
        for i, (ra, rb) in enumerate(zip(ta, tb)):
            for j, (x, y) in enumerate(zip(ra, rb)):
                if kind in RELATIVE:
                    d = abs(y - x) / abs(x) if x else (0.0 if y == x else float("inf"))
                elif kind == "constraint":
                    d = abs(y - x) * 1e3
                else:
                    d = abs(y - x) / scale
                if d > worst[kind][0]:
                    worst[kind] = (d, f"{'/'.join(key)} [{i}][{j}] {x} -> {y}")
    return dict(worst)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m skerro.char.libdiff OLD.lib NEW.lib", file=sys.stderr)
        return 2
    old, new = (open(p).read() for p in argv)
    res = compare(old, new)
    for kind in ("delay", "slew", "constraint", "energy", "leakage", "capacitance"):
        d, where = res.get(kind, (0.0, ""))
        unit = " ps" if kind == "constraint" else " %"
        val = d if kind == "constraint" else d * 100
        print(f"{kind:<12} {val:8.3f}{unit}  {where}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
