"""Specify blocks of the Verilog models, read from the characterized Liberty.

The delays and limits written into `cells/<cell>/<cell>.v` are the typ
Liberty's (lib/skerro_typ_1p20V_25C.lib) table values at one stated point, so
a simulation without SDF already runs with characterized typ numbers and an
SDF written by a timer from the same Liberty only refines them for the real
slew and load:

* delay tables (cell_rise / cell_fall, 7x7): the middle point of each index,
  index_1[3] = input slew 0.3294 ns and index_2[3] = load 0.0648 pF for the
  current templates (`table_point` picks len // 2 of each index, so a new
  template keeps the rule);
* constraint tables (setup / hold / recovery / removal, 4x4): the same rule,
  index [2] of each axis (1.263 ns data and clock slew for CONSTRAINT_4x4).

Everything is read generically from the timing groups, so a regenerated
Liberty only needs `skerro build all`:

* combinational arcs give `(A => X)` (no polarity operator: Yosys warns on
  it); rising_edge / falling_edge arcs give edge-qualified paths
  `(posedge CK => (Q : CK))`; clear / preset arcs `(posedge R => (Q : 1'b0))`
  (negedge for an active-low pin, whose arc is positive_unate);
* setup+hold pairs give `$setuphold`, recovery+removal pairs `$recrem`, a lone
  one `$setup` / `$hold` / `$recovery` / `$removal`; each data edge that has a
  constraint (rise_constraint: posedge data, fall_constraint: negedge) gets
  its own line;
* min_pulse_width (a `min_pulse_width` timing group, or the pin attributes
  min_pulse_width_high / _low) gives `$width`;
* every check reports to the model's `notifier` reg.

Timing types a Verilog specify block has no check for (non_seq_*, nochange_*,
skew_*) are listed in a comment instead.  A cell that is not in the Liberty
yet keeps placeholder delays (PLACEHOLDER in the text).
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

from .errors import SkerroError

NOTIFIER = "notifier"
PLACEHOLDER_NOTE = "placeholders until characterization"


def liberty_path(corner: str = "typ") -> Path:
    from .char.library import liberty_path as _lp
    from .sim.corners import corner as _corner
    return _lp(_corner(corner))


@lru_cache(maxsize=None)
def _library(path: str, mtime: float):
    from .char import liberty as L
    return L.parse(Path(path).read_text())


def library(corner: str = "typ"):
    """The parsed Liberty of a corner (None when the file does not exist)."""
    p = liberty_path(corner)
    if not p.is_file():
        return None
    return _library(str(p), p.stat().st_mtime)


def liberty_cell(name: str, corner: str = "typ"):
    lib = library(corner)
    if lib is None:
        return None
    hits = lib.sub("cell", name)
    return hits[0] if hits else None


def table_point(g) -> float:
    """The table value at the stated point: index len // 2 of each axis."""
    from .char import liberty as L
    rows = L.table(g)
    i1, i2 = L.indices(g)
    if not rows or not rows[0]:
        raise SkerroError(f"Liberty: empty table {g.kind}")
    if len(rows) == 1:                       # one index only: values("...")
        row = rows[0]
        return row[len(row) // 2]
    r = rows[len(i1) // 2 if i1 else len(rows) // 2]
    return r[len(i2) // 2 if i2 else len(r) // 2]


def stated_point() -> list[str]:
    """The point in words, then one line per template with its numbers."""
    lib = library("typ")
    words = "middle point of every lookup (index len//2 of each axis)"
    if lib is None:
        return [words]
    from .char import liberty as L
    parts = []
    for t in lib.sub("lu_table_template"):
        i1, i2 = L.indices(t)
        if i1 and i2:
            parts.append(f"{t.args[0]} {t.attr('variable_1', 'index_1')} {i1[len(i1) // 2]:g}, "
                         f"{t.attr('variable_2', 'index_2')} {i2[len(i2) // 2]:g}")
    return [words] + parts


def _ns(v: float) -> str:
    return f"{v:.4f}"


def arc_delay(cell_name: str, out: str, related: str, kind: str = "cell_fall",
              corner: str = "typ") -> float:
    """One arc's delay table value at the stated point (ns)."""
    cell = liberty_cell(cell_name, corner)
    if cell is None:
        raise SkerroError(f"{cell_name}: not in {liberty_path(corner)}")
    for t in cell.one("pin", out).sub("timing"):
        if t.attr("related_pin") == related and t.sub(kind):
            return table_point(t.one(kind))
    raise SkerroError(f"{cell_name}: no {kind} arc {related} -> {out} in {liberty_path(corner)}")


_EDGE = {"rising": "posedge", "falling": "negedge"}


def _path_line(t, pin: str, edge_only: dict) -> str | None:
    rel = t.attr("related_pin")
    ttype = t.attr("timing_type", "combinational")
    sense = t.attr("timing_sense", "non_unate")
    vals = {k: table_point(t.one(k)) for k in ("cell_rise", "cell_fall") if t.sub(k)}
    if not vals:
        return None
    rise = vals.get("cell_rise", vals.get("cell_fall"))
    fall = vals.get("cell_fall", vals.get("cell_rise"))
    delay = f"({_ns(rise)}, {_ns(fall)})"
    forced = edge_only.get((rel, pin))
    if ttype in ("combinational", "combinational_rise", "combinational_fall"):
        if forced:
            # a state-dependent path: only while the input is at the level its edge
            # leaves, so an output change the body times later gets no path delay
            # (an edge-sensitive path would hold it until that edge + the delay)
            return f"if ({'' if forced == 'posedge' else '!'}{rel}) ({rel} => {pin}) = {delay};"
        # no polarity operator (+=> / -=>): Yosys's read_verilog warns on it without -sv,
        # and the simulators take the delay by output edge either way
        return f"({rel} => {pin}) = {delay};"
    if ttype in ("rising_edge", "falling_edge"):
        return f"({_EDGE[ttype.split('_')[0]]} {rel} => ({pin} : {rel})) = {delay};"
    if ttype in ("clear", "preset"):
        edge = "negedge" if sense == "positive_unate" else "posedge"   # active-low pin: negedge
        value = "1'b0" if ttype == "clear" else "1'b1"
        return f"({edge} {rel} => ({pin} : {value})) = {delay};"
    return None


_CHECK_PAIRS = {"setup": ("hold", "$setuphold"), "recovery": ("removal", "$recrem")}
_SINGLE = {"setup": "$setup", "hold": "$hold", "recovery": "$recovery", "removal": "$removal"}


def _checks(cell) -> tuple[list[str], list[str]]:
    """(check lines, comments for constraints a specify block cannot express)."""
    lines, notes = [], []
    for p in cell.sub("pin"):
        pin = p.args[0]
        found: dict[tuple, dict] = {}        # (related, clock edge, data edge) -> {kind: value}
        for t in p.sub("timing"):
            ttype = t.attr("timing_type", "")
            rel = t.attr("related_pin")
            head, _, tail = ttype.partition("_")
            if ttype == "min_pulse_width":
                for k, e in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    if t.sub(k):
                        lines.append(f"$width({e} {pin}, {_ns(table_point(t.one(k)))}, 0, {NOTIFIER});")
                continue
            if head in _SINGLE and tail in _EDGE:
                for k, e in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    if t.sub(k):
                        found.setdefault((rel, _EDGE[tail], e), {})[head] = table_point(t.one(k))
            elif ttype and ttype not in ("combinational", "rising_edge", "falling_edge", "clear",
                                         "preset", "three_state_enable", "three_state_disable"):
                notes.append(f"// {pin} {ttype} against {rel}: in the Liberty (a timer checks it), "
                             "no Verilog check")
        for (rel, cedge, dedge), v in found.items():
            clk, dat = f"{cedge} {rel}", f"{dedge} {pin}"
            done = set()
            for a, (b, task) in _CHECK_PAIRS.items():
                if a in v and b in v:
                    # $setuphold(clock, data, ...); $recrem(control release, clock, ...)
                    ref, other = (clk, dat) if a == "setup" else (dat, clk)
                    lines.append(f"{task}({ref}, {other}, {_ns(v[a])}, {_ns(v[b])}, {NOTIFIER});")
                    done |= {a, b}
            for k in sorted(set(v) - done):
                # $setup(data, clock), $hold(clock, data); $recovery / $removal(control, clock)
                args = {"setup": (dat, clk), "hold": (clk, dat)}.get(k, (dat, clk))
                lines.append(f"{_SINGLE[k]}({args[0]}, {args[1]}, {_ns(v[k])}, {NOTIFIER});")
        for attr, e in (("min_pulse_width_high", "posedge"), ("min_pulse_width_low", "negedge")):
            val = p.attr(attr)
            if val is not None:
                lines.append(f"$width({e} {pin}, {_ns(float(val))}, 0, {NOTIFIER});")
    return lines, notes


def specify_from_liberty(name: str, outputs: list[str], edge_only: dict | None = None):
    """(path lines, check lines, comment lines) for a cell, or None when the
    typ Liberty does not have it.  `edge_only` maps (input, output) to
    'posedge'/'negedge' for a combinational arc whose other edge the model
    times itself (the pulse stretcher's fall): its path is `if (A) (A => X)`."""
    cell = liberty_cell(name)
    if cell is None:
        return None
    paths = []
    for out in outputs:
        pins = cell.sub("pin", out)
        if not pins:
            raise SkerroError(f"{name}: output {out} not in {liberty_path('typ')}")
        for t in pins[0].sub("timing"):
            ln = _path_line(t, out, edge_only or {})
            if ln:
                paths.append(ln)
    checks, notes = _checks(cell)
    return paths, checks, notes
