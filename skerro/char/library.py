"""Write a corner's Liberty file from characterisation results.

Conventions follow the kit's sg13g2_stdcell Liberty (units ns, pF, pJ, pW, V;
50 % delay thresholds, 20-80 % slew thresholds; TIMING_DELAY_7x7ds1,
POWER_7x7ds1, passive_POWER_7x1ds1 and CONSTRAINT_4x4 templates with the
kit's indices), plus what the kit's files lack: `voltage_map` and `pg_pin`.
Numbers are rounded by liberty.fmt (precision stated in liberty.PRECISION).
"""
from __future__ import annotations

import re
import statistics
from pathlib import Path

from .. import ROOT
from ..errors import SkerroError
from ..fsutil import write_atomic  # noqa: F401  (callers use library.write_atomic)
from ..sim.corners import Corner
from .arcs import inputs, outputs
from .characterize import CellResult, Indices
from .liberty import PRECISION, Writer, fmt

LIB_DIR = ROOT / "lib"
LIB_PREFIX = "skerro"


def library_name(c: Corner) -> str:
    return f"{LIB_PREFIX}_{c.liberty}"


def liberty_path(c: Corner) -> Path:
    return LIB_DIR / f"{library_name(c)}.lib"


def _header(w: Writer, c: Corner, idx: Indices, netlist_source: str):
    name = library_name(c)
    w.open(f"library ({name})")
    w.attr("comment", f"Skerro cells for IHP SG13G2, characterised by 'skerro char' with ngspice on "
                      f"{netlist_source} netlists, kit models {c.lib}; method in docs/char.md. "
                      f"Rounding: time {PRECISION['time']} decimals (ns), capacitance {PRECISION['cap']} (pF), "
                      f"energy {PRECISION['energy']} (pJ), leakage {PRECISION['leakage']} (pW)", quote=True)
    w.attr("revision", package_version(), quote=True)
    w.attr("delay_model", "table_lookup")
    w.cattr("capacitive_load_unit", "1", "pf")
    w.attr("current_unit", "1uA", quote=True)
    w.attr("leakage_power_unit", "1pW", quote=True)
    w.attr("pulling_resistance_unit", "1kohm", quote=True)
    w.attr("time_unit", "1ns", quote=True)
    w.attr("voltage_unit", "1V", quote=True)
    w.attr("default_cell_leakage_power", "0")
    w.attr("default_fanout_load", "1")
    w.attr("default_inout_pin_cap", "0.006")
    w.attr("default_input_pin_cap", "0.006")
    w.attr("default_output_pin_cap", "0")
    w.attr("default_leakage_power_density", "0")
    w.attr("default_max_transition", fmt(idx.slews[-1], "index"))
    w.attr("default_max_capacitance", fmt(idx.loads[-1], "index"))
    for d in ("fall", "rise"):
        w.attr(f"input_threshold_pct_{d}", "50")
    w.attr("nom_process", "1")
    w.attr("nom_temperature", fmt(c.temp, "temp"))
    w.attr("nom_voltage", fmt(c.vdd, "volt"))
    for d in ("fall", "rise"):
        w.attr(f"output_threshold_pct_{d}", "50")
    w.attr("slew_derate_from_library", "1")
    for d in ("fall", "rise"):
        w.attr(f"slew_lower_threshold_pct_{d}", "20")
    for d in ("fall", "rise"):
        w.attr(f"slew_upper_threshold_pct_{d}", "80")
    w.cattr("voltage_map", "VDD", fmt(c.vdd, "volt"))
    w.cattr("voltage_map", "VSS", fmt(0.0, "volt"))
    w.open(f"operating_conditions ({name})")
    w.attr("process", "1")
    w.attr("temperature", fmt(c.temp, "temp"))
    w.attr("voltage", fmt(c.vdd, "volt"))
    w.close()
    w.attr("default_operating_conditions", name)
    slews, loads = list(idx.slews), list(idx.loads)
    for head, variables, indices in (
            ("lu_table_template (TIMING_DELAY_7x7ds1)",
             ("input_net_transition", "total_output_net_capacitance"), (slews, loads)),
            ("power_lut_template (POWER_7x7ds1)",
             ("input_transition_time", "total_output_net_capacitance"), (slews, loads)),
            ("power_lut_template (passive_POWER_7x1ds1)", ("input_transition_time",), (slews,)),
            ("lu_table_template (CONSTRAINT_4x4)",
             ("constrained_pin_transition", "related_pin_transition"), (list(idx.cslews),) * 2)):
        w.open(head)
        for k, v in enumerate(variables, 1):
            w.attr(f"variable_{k}", v)
        for k, ix in enumerate(indices, 1):
            w.cattr(f"index_{k}", '"' + ", ".join(fmt(x, "index") for x in ix) + '"')
        w.close()


_CONSTRAINT_TABLE = {"rise": "rise_constraint", "fall": "fall_constraint"}

# Cells a flow must never pick on its own even with DONT_USE_CELLS forgotten:
# skr_stretch_x1's function is a buffer, so OpenROAD groups it with the clock
# buffers (report_equiv_cells) and the resizer lists it as a buffer.
DONT_USE = ("skr_stretch_x1",)


def package_version() -> str:
    """The library's `revision`: the package version (no date: the file stays reproducible)."""
    from importlib.metadata import PackageNotFoundError, version
    try:
        return version("skerro")
    except PackageNotFoundError:
        raise SkerroError("the skerro package is not installed (run make)") from None


def footprint(cell: str) -> str:
    """One footprint per cell: no two Skerro cells are interchangeable (not even x2/x4)."""
    return cell.removeprefix("skr_")


def max_capacitance(r: CellResult, out: str) -> float:
    """The load at which the output's slowest transition (any arc, edge and
    input slew) reaches default_max_transition (the largest slew index): linear
    between table columns, extrapolated from the last two beyond the table."""
    idx, limit = r.idx, r.idx.slews[-1]
    cols = [max(t.transition[i][j] for (ai, _), t in r.tables.items() if r.subject.arcs.delays[ai].pin == out
                for i in range(len(idx.slews))) for j in range(len(idx.loads))]
    loads = list(idx.loads)
    if cols[0] >= limit:
        raise SkerroError(f"{r.subject.name}: {out} exceeds the max transition {limit} ns already at the "
                          f"lightest load")
    for j in range(1, len(loads)):
        if cols[j] >= limit or j == len(loads) - 1:
            slope = (cols[j] - cols[j - 1]) / (loads[j] - loads[j - 1])
            if slope <= 0:
                raise SkerroError(f"{r.subject.name}: {out} transition does not grow with load")
            return loads[j - 1] + (limit - cols[j - 1]) / slope
    raise AssertionError("unreachable")


def bias_comment(cell: str) -> str:
    """A comment for a cell that draws a static bias current in evaluate (the
    lck comparator), from the one run that measures it (`skerro noise`,
    docs/noise.json): Liberty has no attribute for it, and the leakage_power of
    the states with CLK high includes it, so it is stated beside them."""
    import json
    from .. import ROOT
    path = ROOT / "docs" / "noise.json"
    if not path.is_file():
        return ""
    cur = json.loads(path.read_text()).get("cells", {}).get(cell, {}).get("current_ua", {})
    typ = cur.get("typ 1.2 V 25 C", {}).get("bias")
    if typ is None or typ < BIAS_REPORT_UA:
        return ""
    return (f"/* bias current in evaluate: {typ:.2f} uA at typ 1.2 V 25 C (skerro noise, docs/noise.json); "
            f"not leakage, but included in the leakage_power of the states with CLK high */")


# A static evaluate current above this is a bias current worth stating (leakage is nA).
BIAS_REPORT_UA = 0.1


def _cell(w: Writer, r: CellResult):
    s = r.subject
    spec, arcs = s.spec, s.arcs
    idx = r.idx
    w.open(f"cell ({s.name})")
    bias = bias_comment(s.name)
    if bias:
        w.lines.append("  " * w.depth + bias)
    w.attr("area", fmt(s.area, "area"))
    w.attr("cell_footprint", footprint(s.name), quote=True)
    if s.name in DONT_USE:
        w.attr("dont_use", "true")
    if r.leakage:
        w.attr("cell_leakage_power", fmt(statistics.fmean(r.leakage.values()), "leakage"))
        for st in arcs.leakage:
            w.open("leakage_power ()")
            w.attr("value", fmt(r.leakage[st.when], "leakage"))
            w.attr("when", st.when, quote=True)
            w.attr("related_pg_pin", "VDD")
            w.close()
    for p in spec.pins:
        if p.use in ("POWER", "GROUND"):
            w.open(f"pg_pin ({p.name})")
            w.attr("pg_type", "primary_power" if p.use == "POWER" else "primary_ground")
            w.attr("voltage_name", p.name)
            w.close()
    for g in arcs.liberty_groups:       # e.g. ff (IQ,IQN) { ... }, written as the cell gives it
        for line in g.strip().splitlines():
            w.lines.append("  " * w.depth + line.rstrip())
    for o in outputs(spec):
        w.open(f"pin ({o})")
        w.attr("direction", "output", quote=True)
        if o in arcs.functions and arcs.functions[o]:
            w.attr("function", arcs.functions[o], quote=True)
        w.attr("related_power_pin", "VDD", quote=True)
        w.attr("related_ground_pin", "VSS", quote=True)
        w.attr("min_capacitance", fmt(idx.loads[0], "index"))
        mc = r.max_caps.get(o)
        w.attr("max_capacitance", fmt(mc if mc is not None else max_capacitance(r, o), "cap"))
        for ai, a in enumerate(arcs.delays):
            if a.pin != o:
                continue
            w.open("timing ()")
            w.attr("related_pin", a.related, quote=True)
            if a.timing_type != "combinational":
                w.attr("sdf_edges", "start_edge")
            w.attr("timing_sense", a.sense)
            w.attr("timing_type", a.timing_type)
            if a.when:
                w.attr("when", a.when, quote=True)
            for e in ("rise", "fall"):
                t = r.tables.get((ai, e))
                if t is None:
                    continue
                w.table(f"cell_{e} (TIMING_DELAY_7x7ds1)", idx.slews, idx.loads, t.delay, "time")
                w.table(f"{e}_transition (TIMING_DELAY_7x7ds1)", idx.slews, idx.loads, t.transition, "time")
            w.close()
        for ai, a in enumerate(arcs.delays):
            if a.pin != o:
                continue
            w.open("internal_power ()")
            w.attr("related_pin", a.related, quote=True)
            w.attr("related_pg_pin", "VDD")
            for e in ("rise", "fall"):
                t = r.tables.get((ai, e))
                if t is not None:
                    w.table(f"{e}_power (POWER_7x7ds1)", idx.slews, idx.loads, t.energy, "energy")
            w.close()
        w.close()
    for p in inputs(spec):
        w.open(f"pin ({p})")
        if p in arcs.clocks:
            w.attr("clock", "true")
        w.attr("direction", "input", quote=True)
        w.attr("related_power_pin", "VDD", quote=True)
        w.attr("related_ground_pin", "VSS", quote=True)
        w.attr("max_transition", fmt(idx.slews[-1], "index"))
        caps = r.caps.get(p)
        if not caps:
            raise SkerroError(f"{s.name}: input {p} is never switched by an arc, so its capacitance is unknown")
        w.attr("capacitance", fmt(statistics.fmean(caps.values()), "cap"))
        for e in ("rise", "fall"):
            if e not in caps:
                raise SkerroError(f"{s.name}: input {p} never makes a {e} edge in an arc, so its "
                                  f"{e}_capacitance is unknown (add a hidden-power sequence)")
            w.attr(f"{e}_capacitance", fmt(caps[e], "cap"))
        for lv in ("high", "low"):
            if (p, lv) in r.pulses:
                w.attr(f"min_pulse_width_{lv}", fmt(r.pulses[(p, lv)], "time"))
        for d, clk in arcs.windows:
            if d != p:
                continue
            # every edge of the input inside CLK's high phase: after CLK rises, before it falls
            for tt in ("hold_rising", "setup_falling"):
                w.open("timing ()")
                w.attr("related_pin", clk, quote=True)
                w.attr("sdf_edges", "both_edges")
                w.attr("timing_type", tt)
                for e in ("rise", "fall"):
                    w.table(f"{_CONSTRAINT_TABLE[e]} (CONSTRAINT_4x4)", idx.cslews, idx.cslews,
                            [[0.0] * len(idx.cslews) for _ in idx.cslews], "time")
                w.close()
        for ci, ca in enumerate(arcs.constraints):
            if ca.pin != p:
                continue
            w.open("timing ()")
            w.attr("related_pin", ca.related, quote=True)
            w.attr("sdf_edges", "both_edges")
            w.attr("timing_type", ca.timing_type)
            for e in ("rise", "fall"):
                t = r.constraints.get((ci, e))
                if t is not None:
                    w.table(f"{_CONSTRAINT_TABLE[e]} (CONSTRAINT_4x4)", idx.cslews, idx.cslews, t, "time")
            w.close()
        for hi, h in enumerate(arcs.hidden):
            if h.pin != p:
                continue
            w.open("internal_power ()")
            if h.when:
                w.attr("when", h.when, quote=True)
            w.attr("related_pg_pin", "VDD")
            for e in ("rise", "fall"):
                v = r.hidden.get((hi, e))
                if v is not None:
                    w.table(f"{e}_power (passive_POWER_7x1ds1)", idx.slews, None, [v], "energy")
            w.close()
        w.close()
    w.close()


SOURCE_TEXT = {"pex": "extracted (klayout-pex 2.5D RC)", "cdl": "schematic (CDL)", "kit": "kit"}


def cell_text(r: CellResult) -> str:
    """One cell group, indented as inside the library group."""
    w = Writer()
    w.depth = 1
    _cell(w, r)
    return w.text()


def header_text(c: Corner, idx: Indices, source: str) -> str:
    w = Writer()
    w.lines.append("/* Skerro standard cells, generated by 'skerro char'; do not edit. */")
    _header(w, c, idx, SOURCE_TEXT.get(source, source))
    return w.text()


_CELL_RE = re.compile(r"^  cell \((\S+)\) \{\n.*?^  \}\n", re.M | re.S)


def cell_blocks(text: str) -> dict[str, str]:
    """name -> cell group text of a Liberty file this writer wrote."""
    return {m.group(1): m.group(0) for m in _CELL_RE.finditer(text)}


def liberty_text(c: Corner, idx: Indices, source: str, cells: dict[str, str]) -> str:
    """The whole file: header, cell groups sorted by name, closing brace."""
    if not cells:
        raise SkerroError("no cells to write")
    return header_text(c, idx, source) + "".join(cells[n] for n in sorted(cells)) + "}\n"


def merged_text(c: Corner, results: list[CellResult], keep: list[str], existing: str | None) -> str:
    """The corner's file with the cells in `results` (re)written and the other
    cells named in `keep` taken from the existing file."""
    if not results:
        raise SkerroError("no cells to write")
    sources = {r.subject.netlist.source for r in results}
    if len(sources) != 1:
        raise SkerroError(f"cells from different netlist kinds {sorted(sources)} in one Liberty file")
    cells = cell_blocks(existing) if existing else {}
    cells = {n: t for n, t in cells.items() if n in keep}
    for r in results:
        cells[r.subject.name] = cell_text(r)
    return liberty_text(c, results[0].idx, sources.pop(), cells)
