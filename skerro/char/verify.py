"""Trust checks on the Liberty files (run by tests/test_char.py).

* `sta_check`: OpenSTA (`sta`) reads the kit's Liberty and ours, links a small
  netlist that uses every Skerro cell (driven by kit buffers, loading kit
  buffers), times it, and reports every Skerro arc it found a path through.
  The LEF side: `lef_agreement` compares each cell's pins and area in the
  Liberty with its LEF.
* `resimulate`: one table point of one arc, simulated again by a deck written
  here from scratch (explicit PWL times, 1 ps steps) -- not by the
  characterisation's own deck writer -- and compared with the Liberty value.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..errors import SkerroError
from ..sim.corners import Corner, model_lines, prepare_run_dir, run_ngspice
from . import liberty as lib

RESIM_TOLERANCE = 0.10
RESIM_TMAX = 1e-12


# ---------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------

@dataclass
class StaResult:
    ok: bool
    problems: list
    arcs_timed: dict          # "inst/related->pin" -> worst arrival (ns)
    log: str


def _lib_cells(libtext: str) -> dict:
    L = lib.parse(libtext)
    return {c.args[0]: c for c in L.sub("cell")}


def sta_netlist(cells: dict) -> tuple[str, list, list]:
    """Verilog using every cell once: inputs through sg13g2_buf_1, outputs into sg13g2_buf_1.

    The pins come from each cell's CellSpec (the source of the LEF and
    Verilog views), not from the Liberty under test, so a Liberty pin that
    does not match fails to link.  Returns (text, clock ports, (instance,
    output pin, cell) triples).
    """
    from ..cellspec import load
    ports, body, clocks, outs = [], [], [], []
    for k, (name, cell) in enumerate(sorted(cells.items())):
        inst = f"u{k}"
        conns = []
        spec = load(name).CELL
        for sp in spec.signal_pins:
            pin = sp.name
            d = sp.direction.lower()
            g = cell.sub("pin", pin)
            if d == "input":
                port = f"{inst}_{pin}"
                ports.append(f"input {port}")
                if g and g[0].attr("clock") == "true":
                    clocks.append(port)
                    conns.append(f".{pin}({port})")
                else:
                    body.append(f"  sg13g2_buf_1 {inst}_drv_{pin} (.A({port}), .X({inst}_n_{pin}));")
                    body.append(f"  wire {inst}_n_{pin};")
                    conns.append(f".{pin}({inst}_n_{pin})")
            elif d == "output":
                port = f"{inst}_{pin}_o"
                ports.append(f"output {port}")
                body.append(f"  wire {inst}_w_{pin};")
                body.append(f"  sg13g2_buf_1 {inst}_ld_{pin} (.A({inst}_w_{pin}), .X({port}));")
                conns.append(f".{pin}({inst}_w_{pin})")
                outs.append((inst, pin, name))
        body.append(f"  {name} {inst} ({', '.join(conns)});")
    names = [p.split()[1] for p in ports]
    text = ("module skerro_sta_check (" + ", ".join(names) + ");\n"
            + "".join(f"  {p};\n" for p in ports) + "\n".join(body) + "\nendmodule\n")
    return text, clocks, outs


def sta_check(liberty: Path, kit_liberty: Path, work: Path) -> StaResult:
    exe = shutil.which("sta")
    if not exe:
        raise SkerroError("OpenSTA (sta) not found on PATH")
    text = Path(liberty).read_text()
    cells = _lib_cells(text)
    if not cells:
        raise SkerroError(f"{liberty}: no cells")
    work.mkdir(parents=True, exist_ok=True)
    v, clocks, outs = sta_netlist(cells)
    (work / "check.v").write_text(v)
    tcl = [f"read_liberty {kit_liberty}", f"read_liberty {Path(liberty).resolve()}",
           "read_verilog check.v", "link_design skerro_sta_check",
           # the hit latch is set and cleared only (preset/clear arcs): OpenSTA times
           # through such arcs only with this variable set (docs/char.md)
           "set sta_preset_clear_arcs_enabled 1"]
    if clocks:
        for k, c in enumerate(clocks):
            tcl.append(f"create_clock -name ck{k} -period 10 [get_ports {c}]")
    else:
        tcl.append("create_clock -name vclk -period 10")
    ref = "ck0" if clocks else "vclk"
    tcl += [f"set_input_delay 0 -clock {ref} [all_inputs -no_clocks]",
            f"set_output_delay 0 -clock {ref} [all_outputs]",
            "set_input_transition 0.1 [all_inputs]",
            "set_load 0.01 [all_outputs]"]
    for inst, pin, _ in outs:
        tcl.append(f'puts "SKERRO_ARC {inst}/{pin}"')
        tcl.append(f"report_checks -through [get_pins {inst}/{pin}] -path_delay max -format end "
                   f"-group_path_count 1")
    tcl.append("exit")
    (work / "check.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run([exe, "-no_init", "-no_splash", "-exit", "check.tcl"], cwd=work,
                       capture_output=True, text=True, timeout=300)
    log = p.stdout + p.stderr
    (work / "sta.log").write_text(log)
    problems = []
    for ln in log.splitlines():
        if re.match(r"^(Error|Warning)", ln) and "default" not in ln:
            problems.append(ln.strip())
    if p.returncode != 0:
        problems.append(f"sta exited {p.returncode}")
    # every instance output must appear as a path endpoint through it
    timed = {}
    blocks = re.split(r"^SKERRO_ARC ", log, flags=re.M)[1:]
    for b in blocks:
        first = b.splitlines()[0].split()[0]
        m = re.search(r"^\S+ \([^)]*\)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)", b, re.M)
        if "No paths found" in b or not m:
            problems.append(f"no timed path through {first}")
        else:
            timed[first] = float(m.group(2))
    if len(timed) != len(outs) and not problems:
        problems.append(f"{len(outs) - len(timed)} outputs not timed")
    return StaResult(not problems, problems, timed, log)


def lef_agreement(liberty_text: str) -> list[str]:
    """Pins (names, directions) and area of each Liberty cell against its LEF."""
    from ..lef import lef_path, parse_lef
    problems = []
    for name, cell in _lib_cells(liberty_text).items():
        p = lef_path(name)
        if not p.is_file():
            problems.append(f"{name}: no LEF")
            continue
        m = parse_lef(p.read_text()).get(name)
        lib_pins = {g.args[0]: g.attr("direction") for g in cell.sub("pin")}
        lib_pins.update({g.args[0]: "inout" for g in cell.sub("pg_pin")})
        lef_pins = {n: pp.direction.lower() for n, pp in m.pins.items()}
        if set(lib_pins) != set(lef_pins):
            problems.append(f"{name}: Liberty pins {sorted(lib_pins)} != LEF pins {sorted(lef_pins)}")
        for n, d in lib_pins.items():
            if n in lef_pins and d != lef_pins[n]:
                problems.append(f"{name}: pin {n} is {d} in Liberty, {lef_pins[n]} in LEF")
        area = float(cell.attr("area"))
        if abs(area - m.size[0] * m.size[1]) > 1e-3:
            problems.append(f"{name}: area {area} != LEF {m.size[0]} x {m.size[1]}")
    return problems


# ---------------------------------------------------------------------------
# Independent re-simulation of one table point
# ---------------------------------------------------------------------------

@dataclass
class Resim:
    cell: str
    arc: str
    slew: float
    load: float
    delay: float              # ns, simulated now
    transition: float         # ns
    table_delay: float        # ns, from the Liberty
    table_transition: float

    @property
    def errors(self) -> tuple[float, float]:
        return (self.delay / self.table_delay - 1, self.transition / self.table_transition - 1)

    @property
    def ok(self) -> bool:
        return all(abs(e) <= RESIM_TOLERANCE for e in self.errors)


def resimulate(subject, c: Corner, liberty_text: str, run_dir: Path, i: int = 3, j: int = 3,
               arc_index: int = 0) -> Resim:
    """Simulate arc `arc_index` (first edge) of a cell at table point (i, j) and read the Liberty's value.

    The stimulus: the arc's own vectors, each held 3 ns (fast 30 ps edges), the
    last one ramped linearly over slew / 0.6.  1 ps time steps.
    """
    spec, arcs = subject.spec, subject.arcs
    a = arcs.delays[arc_index]
    edge = "rise" if "rise" in a.edges else "fall"
    seq = a.edges[edge]
    cell = lib.parse(liberty_text).one("cell", subject.name)
    t = lib.arc(cell, a.pin, a.related, a.timing_type)
    dtab = t.one(f"cell_{edge}")
    slews, loads = lib.indices(dtab)
    slew, load = slews[i], loads[j]
    table_delay = lib.table(dtab)[i][j]
    table_tr = lib.table(t.one(f"{edge}_transition"))[i][j]
    vdd = c.vdd
    hold, fast = 3e-9, 30e-12
    ramp = slew * 1e-9 / 0.6
    steps = seq.steps()
    ins = [p.name for p in spec.signal_pins if p.direction == "INPUT"]
    outs = [p.name for p in spec.signal_pins if p.direction == "OUTPUT"]
    level = dict(steps[0])
    pts = {p: [(0.0, level[p])] for p in ins}
    tnow = hold
    for k, st in enumerate(steps[1:], 1):
        r = ramp if k == len(steps) - 1 else fast
        for p, v in st.items():
            if level[p] != v:
                pts[p] += [(tnow, level[p]), (tnow + r, v)]
                level[p] = v
        t_last = tnow
        tnow += r + hold + 20e-9 * load     # a heavy load settles longer (load in pF)
    rd = prepare_run_dir(run_dir)
    L = [f"* skerro resim {subject.name} {a.related}->{a.pin} {edge}", *model_lines(c),
         f".include {subject.netlist.path}", f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    for p in ins:
        L.append(f"V{p} {p} 0 pwl(" + " ".join(f"{tt:.12g} {vdd if v == '1' else 0}" for tt, v in pts[p]) + ")")
    L.append(f"X1 {' '.join(subject.netlist.ports)} {subject.netlist.subckt}")
    for o in outs:
        L.append(f"C{o} {o} 0 {load * 1e-12 if o == a.pin else loads[0] * 1e-12:.6g}")
    rel_dir = "rise" if steps[-1][a.related] == "1" else "fall"
    h = vdd / 2
    lo, hi = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    L += [f".tran {RESIM_TMAX} {tnow:.12g} 0 {RESIM_TMAX}",
          f".meas tran d trig v({a.related}) val={h} {rel_dir}=1 td={t_last:.12g} "
          f"targ v({a.pin}) val={h} {edge}=1 td={t_last:.12g}",
          f".meas tran s trig v({a.pin}) val={lo} {edge}=1 td={t_last:.12g} "
          f"targ v({a.pin}) val={hi} {edge}=1 td={t_last:.12g}", ".end", ""]
    deck = rd / "resim.cir"
    deck.write_text("\n".join(L))
    log = run_ngspice(deck)
    vals = dict(re.findall(r"^(d|s)\s*=\s*([-+0-9.eE]+)", log.read_text(), re.M))
    if "d" not in vals or "s" not in vals:
        raise SkerroError(f"{subject.name}: re-simulation measured nothing (log {log})")
    return Resim(subject.name, f"{a.related}->{a.pin} {edge}", slew, load, float(vals["d"]) * 1e9,
                 float(vals["s"]) * 1e9, table_delay, table_tr)
