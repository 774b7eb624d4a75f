"""Liberty constraints the tools enforce (issue 15.1): what a written file must hold.

`problems(text)` lists what a Liberty file written by `skerro char` lacks:
the package version as `revision`; one `cell_footprint` per cell; `dont_use`
on library.DONT_USE; both pin capacitances on every input; a `max_capacitance`
on every output; every pulse a cell declares (arcs.pulses) as
`min_pulse_width_high/_low`; `clock : true` on its clocks; the footless
dominoes' input window (hold_rising and setup_falling against CLK); the hit
latch's set/reset form.  `window_slack` runs OpenSTA on a footless domino
whose input arrives `delay` ns after CLK rises (CLK high 0-5 ns of 10).
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from ..cellspec import load
from ..errors import SkerroError
from . import liberty as lib
from .arcs import cell_arcs
from .library import DONT_USE, package_version


def problems(text: str) -> list[str]:
    L = lib.parse(text)
    bad = []
    if L.attr("revision") != package_version():
        bad.append(f"revision {L.attr('revision')!r}, package {package_version()!r}")
    prints = {}
    for cell in L.sub("cell"):
        name = cell.args[0]
        fp = cell.attr("cell_footprint")
        if not fp:
            bad.append(f"{name}: no cell_footprint")
        elif fp in prints:
            bad.append(f"{name}: cell_footprint {fp} also on {prints[fp]}")
        prints[fp] = name
        if (cell.attr("dont_use") == "true") != (name in DONT_USE):
            bad.append(f"{name}: dont_use {cell.attr('dont_use')}")
        mod = load(name)
        arcs = cell_arcs(mod.CELL, mod)
        for p in mod.CELL.signal_pins:
            g = cell.one("pin", p.name)
            if p.direction.upper() == "INPUT":
                for e in ("rise", "fall"):
                    if g.attr(f"{e}_capacitance") is None:
                        bad.append(f"{name}/{p.name}: no {e}_capacitance")
                if (g.attr("clock") == "true") != (p.name in arcs.clocks):
                    bad.append(f"{name}/{p.name}: clock {g.attr('clock')}")
            elif g.attr("max_capacitance") is None:
                bad.append(f"{name}/{p.name}: no max_capacitance")
        for ps in arcs.pulses:
            v = cell.one("pin", ps.pin).attr(f"min_pulse_width_{ps.level}")
            if v is None or float(v) <= 0:
                bad.append(f"{name}/{ps.pin}: no min_pulse_width_{ps.level}")
        for d, clk in arcs.windows:
            kinds = {t.attr("timing_type") for t in cell.one("pin", d).sub("timing") if t.attr("related_pin") == clk}
            if not {"hold_rising", "setup_falling"} <= kinds:
                bad.append(f"{name}/{d}: no input window against {clk} (hold_rising + setup_falling)")
    hit = [c for c in L.sub("cell") if c.args[0] == "skr_hitlat_x1"]
    if hit:
        g = hit[0].sub("latch")
        if not g or g[0].attr("preset") != "HIT" or g[0].attr("clear") != "RD" \
                or g[0].attr("clear_preset_var1") != "H":
            bad.append("skr_hitlat_x1: not a set/reset latch (preset HIT, clear RD, clear_preset_var1 H)")
    return bad


def window_slack(liberty: Path, kit_liberty: Path, work: Path, delay: float,
                 cell: str = "skr_dor8_sfld") -> float:
    """Worst slack OpenSTA reports for the input window of a footless domino
    whose A0 changes `delay` ns after CLK rises (CLK: period 10, high 0-5)."""
    exe = shutil.which("sta")
    if not exe:
        raise SkerroError("OpenSTA (sta) not found on PATH")
    work.mkdir(parents=True, exist_ok=True)
    spec = load(cell).CELL
    data = [p.name for p in spec.signal_pins if p.direction.upper() == "INPUT" and p.name != "CLK"]
    conns = ", ".join([".CLK(clk)", ".A0(a)"] + [f".{n}(zero)" for n in data[1:]] + [".X(x)"])
    (work / "w.v").write_text("module w (clk, a, zero, x);\n  input clk, a, zero;\n  output x;\n"
                              f"  {cell} u0 ({conns});\nendmodule\n")
    tcl = [f"read_liberty {kit_liberty}", f"read_liberty {Path(liberty).resolve()}", "read_verilog w.v",
           "link_design w", "create_clock -name ck -period 10 -waveform {0 5} [get_ports clk]",
           f"set_input_delay {delay} -clock ck [get_ports a]", "set_input_delay 0 -clock ck [get_ports zero]",
           "set_input_transition 0.05 [all_inputs]",
           "report_checks -to [get_pins u0/A0] -path_delay min_max -format end", "exit"]
    (work / "w.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run([exe, "-no_init", "-no_splash", "-exit", "w.tcl"], cwd=work,
                       capture_output=True, text=True, timeout=120)
    log = p.stdout + p.stderr
    (work / "w.log").write_text(log)
    slacks = [float(m.group(1)) for m in re.finditer(r"^u0/A0 \([^)]*\)\s+[-0-9.]+\s+[-0-9.]+\s+([-0-9.]+)",
                                                      log, re.M)]
    if p.returncode != 0 or not slacks:
        raise SkerroError(f"OpenSTA found no check at u0/A0 (log {work / 'w.log'})")
    return min(slacks)
