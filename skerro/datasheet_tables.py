"""Truth and state tables for the datasheets, derived from the cell's model.

Nothing here is typed by hand: combinational cells get the whole truth table
from the CellSpec function, domino cells a function table whose rows are the
model's answers (each "any input high" row is checked for every data input
alone), and sequential cells a state table folded from their own vector walk
(skerro.verilog.standard_vectors, the sequence the Verilog model is checked
against).  Only pin names appear: the previous state of an output is written
with the output's own name, never the Liberty's internal variables (IQ, IS).
"""
from __future__ import annotations

from . import verilog as V
from .cellspec import load
from .errors import SkerroError

RISE, FALL = "↑", "↓"
MAX_ROWS = 16          # a longer state table lists only the steps that change an output


def _table(head: list[str], rows: list[list[str]]) -> list[str]:
    return (["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
            + ["| " + " | ".join(r) + " |" for r in rows])


def _domino(spec) -> tuple[list[str], list[list[str]], list[str]]:
    d = V.data_inputs(spec)
    out = V.output(spec)
    grp = f"{d[0]}..{d[-1]}" if len(d) > 1 else d[0]

    def vec(clk, high=()):
        return {**{n: ("1" if n in high else "0") for n in d}, "CLK": clk}

    def after(state, v):
        return V.reference(spec, [v], state=state)[0][out]

    def same_for_each(state, clk):
        got = {after(state, vec(clk, [n])) for n in d}
        if len(got) != 1:
            raise SkerroError(f"{spec.name}: data inputs disagree with CLK={clk}, {out}={state}: {got}")
        return got.pop()

    rows = []
    for state in ("0", "1"):
        rows.append(["0", "all 0", state, after(state, vec("0"))])
    rows.append(["0", "any 1", "-", same_for_each("x", "0")])
    for state in ("0", "1"):
        rows.append(["1", "all 0", state, after(state, vec("1"))])
        rows.append(["1", "any 1", state, same_for_each(state, "1")])
    # merge the two rows of a pair whose answer does not depend on the output before
    merged = []
    for r in rows:
        twin = next((m for m in merged if m[:2] == r[:2] and m[3] == r[3]), None)
        if twin:
            twin[2] = "-"
        else:
            merged.append(list(r))
    notes = [f"`{out}` before: the output when the row starts; `any 1`: at least one of {grp} high "
             "(the model gives the same answer for each alone); `x`: not defined (the datasheet's "
             "input rule is broken)."]
    return ["CLK", grp, f"{out} before", out], merged, notes


def _marks(prev: dict | None, cur: dict) -> dict:
    if prev is None:
        return dict(cur)
    return {k: (RISE if prev[k] == "0" and v == "1" else FALL if prev[k] == "1" and v == "0" else v)
            for k, v in cur.items()}


def _fold(rows: list[tuple]) -> list[tuple]:
    """Merge rows that differ in one column only where that column takes both levels 0 and 1."""
    rows = list(dict.fromkeys(rows))
    changed = True
    while changed:
        changed = False
        for i, a in enumerate(rows):
            for b in rows[i + 1:]:
                diff = [k for k in range(len(a) - 1) if a[k] != b[k]]
                if len(diff) == 1 and a[-1] == b[-1] and {a[diff[0]], b[diff[0]]} == {"0", "1"}:
                    k = diff[0]
                    m = a[:k] + ("-",) + a[k + 1:]
                    rows = [r for r in rows if r not in (a, b)]
                    if m not in rows:
                        rows.append(m)
                    changed = True
                    break
            if changed:
                break
    return rows


def _sequential(spec) -> tuple[list[str], list[list[str]], list[str]]:
    ins, outs = V.inputs(spec), V.outputs(spec)
    raw = []
    prev = None
    for vin, exp in V.standard_vectors(spec):
        if prev is not None:
            m = _marks(prev[0], vin)
            raw.append(tuple(m[n] for n in ins) + tuple(prev[1][o] for o in outs) + (tuple(exp[o] for o in outs),))
        prev = (vin, exp)
    rows = [r for r in raw if any(v != "x" for v in r[len(ins):-1])]   # a known state before
    folded = _fold(rows)
    held = ""
    if len(folded) > MAX_ROWS:
        # too long to read: keep the steps that change an output; the rest hold by construction
        rows = [r for r in rows if tuple(r[len(ins):-1]) != r[-1]]
        folded = _fold(rows)
        held = " Only the steps that change an output are listed; in every other step of the walk the outputs hold."
    order = {r: i for i, r in enumerate(dict.fromkeys(rows))}
    folded.sort(key=lambda r: min((order[x] for x in order if all(c in ("-", d) for c, d in zip(r[:-1], x[:-1]))),
                                  default=0))
    head = ins + [f"{o} before" for o in outs] + outs
    body = [list(r[:-1]) + list(r[-1]) for r in folded]
    notes = [f"Folded from the model's own check walk ({len(raw)} steps): {RISE}/{FALL} an input's edge "
             "in that step, `-` either level, `before` the output's value when the step starts; "
             "`x`: not defined by the model." + held]
    return head, body, notes


def _combinational_walk(spec) -> dict | None:
    """inputs -> outputs when a cell's own walk shows no state (same inputs, same outputs, all covered)."""
    ins, outs = V.inputs(spec), V.outputs(spec)
    seen: dict = {}
    for vin, exp in V.standard_vectors(spec):
        k = tuple(vin[n] for n in ins)
        v = tuple(exp[o] for o in outs)
        if seen.setdefault(k, v) != v:
            return None
    return dict(sorted(seen.items())) if len(seen) == 2 ** len(ins) else None


def truth_lines(name: str) -> list[str]:
    """The datasheet section: '## Truth table' or '## State table'."""
    spec = load(name).CELL
    if V.domino_style(spec) is not None:
        head, rows, notes = _domino(spec)
        title = "## Function table"
    elif (spec.notes or {}).get("vectors") is not None and _combinational_walk(spec) is not None:
        tab = _combinational_walk(spec)
        head, notes, title = V.inputs(spec) + V.outputs(spec), [], "## Truth table"
        rows = [list(k) + list(v) for k, v in tab.items()]
    elif (spec.notes or {}).get("vectors") is not None:
        head, rows, notes = _sequential(spec)
        title = "## State table"
    else:
        out = V.output(spec)
        ins = V.inputs(spec)
        rows = [[v[n] for n in ins] + [e[out]] for v, e in V.standard_vectors(spec)]
        head, notes, title = ins + [out], [], "## Truth table"
    return [title, ""] + _table(head, rows) + [""] + notes + ([""] if notes else [])
