"""The routed blocks: ORFS on platform ihp-sg13g2, then the kit's own checks.

`skerro block NAME [--tracks platform|techlef]` takes `blocks/NAME/`
(Verilog, SDC, ORFS config.mk) through OpenROAD-flow-scripts (Yosys,
floorplan, placement, CTS, global and detailed routing, fill, GDS), then checks
the result:

* the detailed router leaves zero violations and reports no pin-access error
  (a Skerro pin the router cannot reach is a template defect, not a flow
  setting to tune);
* every instance of the Verilog is in the routed netlist, none of its Skerro
  instances FIXED (the placer places them all);
* the merged GDS (6_final.gds) is clean in the kit's `run_drc.py --no_density`
  (main and maximal decks);
* the kit's LVS (deep) matches it against a CDL written by OpenROAD's
  `write_cdl -include_fillers` from the kit's stdcell CDL and the Skerro CDLs;
* for the columns, the shuttle reports (skerro.flow.shuttle): antenna (kit deck
  and OpenROAD), density per layer, timing at typ and slow, power, a PNG.

Blocks: `column16`, the client's 16-pixel column from Skerro cells, and
`column16_kit`, the same column from kit cells only (skerro.flow.column;
CORE_UTILIZATION 65 %, the platform's margin and power grid); `allcells`,
every Skerro cell twice among kit cells (`generate_verilog()` below, from
`cell_names()`, so a new cell is in it once it exists), the every-cell check,
placed freely in a core sized from the synthesized area.  The generated
Verilog files are committed and a test checks they are current.

Views: the kit's own tech LEF, stdcell LEF, Liberty, GDS and CDL
($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell), not the platform's older copies,
so the blocks meet the same kit cells as the abutment and XOR checks.  Routing
tracks: the platform's make_tracks.tcl as installed (Metal1 0.48 / Metal2
0.42) or the kit tech LEF's (0.42 / 0.48); the Skerro pins are reached on both
(template.pin_access_bar, tests/test_pinaccess.py).  Skerro Liberty:
lib/skerro_<corner>.lib when present; until then a provisional one (pins,
function, area, placeholder delays) is written into build/.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD_DIR, CELLS_DIR, ROOT
from .. import template as T
from ..cellspec import CellSpec, cell_names, load
from ..errors import SkerroError
from ..fsutil import write_atomic as _write_atomic
from ..pool import run_tool
from ..sim.corners import CORNERS
from ..tech import kit_path

BLOCKS_DIR = ROOT / "blocks"
# name -> what it is (`skerro block` lists them)
BLOCKS = {
    "allcells": "every Skerro cell twice among kit cells, placed freely (the every-cell check)",
    "column16": "the client's 16-pixel column from Skerro cells, 65 % utilization",
    "column16_kit": "the same column from kit cells only (the comparison)",
}
# The routing tracks a block is routed on: the ORFS platform's make_tracks.tcl as
# installed (Metal1 0.48 / Metal2 0.42) or the kit tech LEF's (0.42 / 0.48).
TRACKS = ("platform", "techlef")
DEFAULT_TRACKS = {"allcells": "techlef", "column16": "platform", "column16_kit": "platform"}
COLUMN_UTILIZATION = 0.65      # the columns' core utilization (issue 13: at least 65 %)
COLUMN_PLACE_DENSITY = 0.72

HITS = 16          # pixels in the column
COPIES = 2         # each Skerro cell is placed this many times (two half-columns)
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
UTILIZATION = 0.35     # core utilization the allcells floorplan is sized for
# TopMetal1 power straps (pdn.tcl reads them): few, because every strap drops
# a via stack to each row whose Metal2-Metal5 pads block routing.  A VDD and a
# VSS strap in each pitch, the VSS one half a pitch on; the grid needs a core
# wider than offset + pitch/2 + width (PDN-0185 on a one-cell block).
STRAP_WIDTH = 2.2
STRAP_PITCH = 40.0
STRAP_OFFSET = 10.0
MIN_CORE_SITES = math.ceil((STRAP_OFFSET + STRAP_PITCH / 2 + STRAP_WIDTH) / T.SITE_WIDTH)
DIE_MARGIN_SITES = 10  # die edge to core, in sites (room for the IO pins)

# Kit cells the check needs by name: fill cells only (decaps break M1.b, kit-notes).
FILL_CELLS = ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8")


def kit_stdcell(*parts: str) -> Path:
    return kit_path("libs.ref", "sg13g2_stdcell", *parts)


# --------------------------------------------------------------------- Verilog
_WIDE_INPUT = re.compile(r"^A(\d+)$")
# Clock inputs of the sequential cells take the block clock (so CTS reaches them);
# a domino's CLK is its precharge clock instead.
CLOCK_INPUTS = ("CLK", "CK", "SCK")


def _is_wide_or(spec: CellSpec) -> bool:
    """A domino wide OR: indexed A inputs and a precharge CLK."""
    names = {p.name for p in spec.signal_pins}
    return "CLK" in names and sum(bool(_WIDE_INPUT.match(n)) for n in names) >= 2


def _is_clock_buffer(spec: CellSpec) -> bool:
    names = sorted(p.name for p in spec.signal_pins)
    return names == ["A", "X"] and spec.function.replace(" ", "") == "A"


@dataclass
class BlockNetlist:
    text: str
    instances: dict           # instance name -> cell
    config_bits: int
    captures: int


def generate_verilog(cells: list[str] | None = None, copies: int = COPIES) -> BlockNetlist:
    """The allcells Verilog for the given cells (default: every Skerro cell)."""
    cells = list(cells or cell_names())
    specs = [load(c).CELL for c in cells]
    buffers = [s for s in specs if _is_clock_buffer(s)]
    instances: dict[str, str] = {}
    wires: list[str] = []
    body: list[str] = []
    cfg_uses: list[str] = []      # net names driven by configuration bits
    captures: list[str] = []      # outputs captured in kit flops
    hitor_caps: list[int] = []    # capture indices of domino outputs
    for c in range(copies):
        # Precharge clock: pclk through every clock buffer of the library in turn.
        pnet = "PCLK"
        for s in buffers:
            inst = f"u{c}_{s.name}"
            out = f"{inst}_X"
            wires.append(out)
            instances[inst] = s.name
            body.append(f"    {s.name} {inst} (.A({pnet}), .X({out}));")
            pnet = out
        wide_k = 0
        pixel = 0
        for s in specs:
            if s in buffers:
                continue
            inst = f"u{c}_{s.name}"
            instances[inst] = s.name
            conns = []
            for p in s.signal_pins:
                if p.direction == "INPUT":
                    m = _WIDE_INPUT.match(p.name)
                    if _is_wide_or(s) and m:
                        net = f"hit_q[{(wide_k + int(m.group(1))) % HITS}]"
                    elif _is_wide_or(s) and p.name == "CLK":
                        net = pnet
                    elif p.name in CLOCK_INPUTS:
                        net = "CLK"
                    elif p.name.upper().startswith("HIT"):
                        net = f"hit_q[{pixel % HITS}]"
                        pixel += 1
                    else:
                        net = f"cfg[{len(cfg_uses)}]"
                        cfg_uses.append(net)
                else:
                    net = f"{inst}_{p.name}"
                    wires.append(net)
                    if _is_wide_or(s):
                        hitor_caps.append(len(captures))
                    captures.append(net)
                conns.append(f".{p.name}({net})")
            if _is_wide_or(s):
                wide_k += sum(bool(_WIDE_INPUT.match(p.name)) for p in s.signal_pins)
            body.append(f"    {s.name} {inst} ({', '.join(conns)});")
    if buffers:
        # The last buffer of each copy drives the domino CLKs; if a copy has no
        # domino its buffer output is captured like any other output.
        for c in range(copies):
            out = f"u{c}_{buffers[-1].name}_X"
            if not any(f"({out})" in line for line in body if "CLK(" in line):
                captures.append(out)
    ncfg = len(cfg_uses) + 1          # one more bit: the chain's output
    ncap = max(1, len(captures))
    lines = [
        "// allcells: the every-cell check block, each Skerro cell twice among kit cells.",
        "// Generated by skerro.flow.block.generate_verilog() from every cell in cells/;",
        "// do not edit: `skerro block allcells --verilog-only` regenerates it and a test checks it is current.",
        "// Hits are registered in kit flops and drive the wide domino ORs, whose CLK comes",
        "// from PCLK through the Skerro clock buffers; clock inputs of sequential cells take",
        "// CLK, HIT inputs the registered hits; every other Skerro input is a bit of",
        "// the configuration shift register; every Skerro output no Skerro cell uses is",
        "// captured in a kit flop.  Kit flops and gates come from Yosys.  Ports are upper",
        "// case, as the CDL reader of the LVS spells them.",
        f"// {len(instances)} Skerro instances ({copies} of each of {len(cells)} cells), "
        f"{ncfg} configuration bits, {len(captures)} captures.",
        "module allcells (CLK, RST_N, PCLK, HIT, CFG_IN, CFG_OUT, OBS, HITOR);",
        "    input CLK;",
        "    input RST_N;",
        "    input PCLK;",
        f"    input [{HITS - 1}:0] HIT;",
        "    input CFG_IN;",
        "    output CFG_OUT;",
        "    output OBS;",
        "    output HITOR;",
        "",
        f"    reg [{HITS - 1}:0] hit_q;",
        f"    reg [{ncfg - 1}:0] cfg;",
        f"    reg [{ncap - 1}:0] cap;",
    ]
    lines += [f"    wire {w};" for w in wires]
    cap_expr = "{" + ", ".join(reversed(captures)) + "}" if captures else "1'b0"
    hitor = " | ".join(f"cap[{k}]" for k in hitor_caps) or "1'b0"
    lines += [
        "",
        "    always @(posedge CLK or negedge RST_N)",
        "        if (!RST_N) begin",
        f"            hit_q <= {HITS}'b0;",
        f"            cfg <= {ncfg}'b0;",
        f"            cap <= {ncap}'b0;",
        "        end else begin",
        "            hit_q <= HIT;",
        ("            cfg <= {cfg[%d:0], CFG_IN};" % (ncfg - 2)) if ncfg > 1 else "            cfg <= CFG_IN;",
        f"            cap <= {cap_expr};",
        "        end",
        "",
        f"    assign CFG_OUT = cfg[{ncfg - 1}];",
        "    assign OBS = ^cap;",
        f"    assign HITOR = {hitor};",
        "",
    ]
    lines += body
    lines += ["endmodule", ""]
    return BlockNetlist("\n".join(lines), instances, ncfg, len(captures))


def verilog_path(block: str = "allcells") -> Path:
    return BLOCKS_DIR / block / f"{block}.v"


def block_verilog(block: str, style: str | None = None) -> BlockNetlist:
    """The Verilog of a block (its instances: the cells it names, Skerro or kit)."""
    from . import column
    if block == "allcells":
        return generate_verilog()
    if block == "column16":
        text, inst = column.column_verilog(style or column.DEFAULT_STYLE)
    elif block == "column16_kit":
        text, inst = column.column_kit_verilog()
    else:
        raise SkerroError(f"unknown block '{block}' (known: {', '.join(BLOCKS)})")
    return BlockNetlist(text, inst, 0, 0)


def write_verilog(block: str = "allcells") -> BlockNetlist:
    net = block_verilog(block)
    _write_atomic(verilog_path(block), net.text)
    return net


# --------------------------------------------------------------------- Liberty
def liberty_path(corner: str) -> Path:
    from ..char.library import liberty_path as char_liberty_path
    return char_liberty_path(CORNERS[corner])


def provisional_liberty(corner: str, cells: list[str], out_dir: Path) -> Path:
    """A stand-in Liberty for bring-up: pins, function, area, placeholder delays.

    Never committed; replaced by lib/skerro_<corner>.lib from `skerro char`.
    """
    from ..verilog import PLACEHOLDER_DELAY
    rise, fall = (float(v) for v in PLACEHOLDER_DELAY.strip("()").split(","))
    c = CORNERS[corner]
    name = f"skerro_provisional_{c.liberty}"
    volt, temp = c.vdd, c.temp
    out = [f"library ({name}) {{",
           "  comment : \"provisional: placeholder delays, for flow bring-up only\";",
           "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
           "  current_unit : \"1uA\";", "  leakage_power_unit : \"1pW\";",
           "  pulling_resistance_unit : \"1kohm\";", "  time_unit : \"1ns\";",
           "  voltage_unit : \"1V\";", "  default_max_transition : 2.5074;",
           "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
           "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
           "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
           "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
           f"  nom_process : 1;", f"  nom_temperature : {temp};", f"  nom_voltage : {volt};",
           f"  operating_conditions ({name}) {{ process : 1; temperature : {temp}; voltage : {volt}; }}",
           f"  default_operating_conditions : {name};"]
    for cell in cells:
        spec = load(cell).CELL
        w, h = lef_size(CELLS_DIR / cell / f"{cell}.lef", cell)
        out += [f"  cell ({cell}) {{", f"    area : {w * h:.4f};"]
        inputs = [p.name for p in spec.signal_pins if p.direction == "INPUT"]
        for p in spec.signal_pins:
            out.append(f"    pin ({p.name}) {{")
            if p.direction == "INPUT":
                out += ["      direction : input;", "      capacitance : 0.002;"]
            else:
                out += ["      direction : output;", "      max_capacitance : 0.3;"]
                if spec.function:
                    out.append(f"      function : \"{spec.function}\";")
                    for i in inputs:
                        out += ["      timing () {", f"        related_pin : \"{i}\";",
                                "        timing_sense : positive_unate;",
                                f"        cell_rise (scalar) {{ values (\"{rise}\"); }}",
                                f"        cell_fall (scalar) {{ values (\"{fall}\"); }}",
                                f"        rise_transition (scalar) {{ values (\"{rise}\"); }}",
                                f"        fall_transition (scalar) {{ values (\"{fall}\"); }}",
                                "      }"]
            out.append("    }")
        out.append("  }")
    out.append("}")
    path = out_dir / f"{name}.lib"
    _write_atomic(path, "\n".join(out) + "\n")
    return path


def liberty_files(cells: list[str], out_dir: Path) -> tuple[dict, bool]:
    """corner -> Liberty path; True when these are the committed lib/ files."""
    if all(liberty_path(c).is_file() for c in CORNERS):
        for corner in CORNERS:
            path = liberty_path(corner)
            have = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", path.read_text(), re.M))
            missing = [c for c in cells if c not in have]
            if missing:
                raise SkerroError(f"{path.relative_to(ROOT)} lacks {', '.join(missing)}: run 'skerro char'")
        return {c: liberty_path(c) for c in CORNERS}, True
    return {c: provisional_liberty(c, cells, out_dir) for c in CORNERS}, False


def lef_size(lef: Path, macro: str) -> tuple[float, float]:
    if not lef.is_file():
        raise SkerroError(f"no LEF {lef}: run 'skerro build {macro}' first")
    m = re.search(rf"MACRO {macro}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)
    if not m:
        raise SkerroError(f"{lef}: no SIZE for {macro}")
    return float(m.group(1)), float(m.group(2))


def lef_layer_pitch(tech_lef: Path, layer: str) -> float:
    m = re.search(rf"^LAYER {layer}\s*$.*?^\s*PITCH\s+([\d.]+)", tech_lef.read_text(), re.S | re.M)
    if not m:
        raise SkerroError(f"{tech_lef}: no PITCH for {layer}")
    return float(m.group(1))


# ------------------------------------------------------------------ the flow
@dataclass
class BlockResult:
    block: str
    stage_seconds: dict = field(default_factory=dict)
    route_violations: int | None = None
    pin_access_errors: list = field(default_factory=list)
    missing_instances: list = field(default_factory=list)
    extra_instances: list = field(default_factory=list)   # Skerro cells the flow added
    skerro_instances: int = 0
    orientations: dict = field(default_factory=dict)    # cell -> set of orientations
    std_cells: int = 0
    core_area: str = ""
    tracks: str = ""
    instances: dict = field(default_factory=dict)
    skerro_expected: int = 0
    placement: dict = field(default_factory=dict)   # FIRM/fixed Skerro instances, utilization
    antenna: dict | None = None                     # kit antenna deck: rule -> count
    antenna_openroad: int | None = None
    density: list = field(default_factory=list)
    timing: dict = field(default_factory=dict)      # corner -> shuttle.Timing
    png: Path | None = None
    drc: object = None
    lvs: object = None
    liberty_committed: bool = False
    work: Path | None = None

    @property
    def clean(self) -> bool:
        return (self.route_violations == 0 and not self.pin_access_errors
                and not self.missing_instances and not self.extra_instances and self.drc is not None and self.drc.clean
                and self.lvs is not None and self.lvs.match and not self.placement.get("fixed")
                and not self.antenna and not self.antenna_openroad)

    def report(self) -> str:
        util = self.placement.get("utilization")
        core = self.placement.get("core")
        core = f"{core[0]} x {core[1]}" if core else self.core_area
        lines = [f"block {self.block} ({self.tracks} tracks): {self.skerro_instances} instances of its Verilog, "
                 f"{self.std_cells} placed cells (fill included), core {core} um, die {self.placement.get('die')} um, "
                 f"design area {self.placement.get('design_area')} um2, utilization "
                 + (f"{util * 100:.0f} %" if util is not None else "?")
                 + f", Skerro instances fixed before placement: {len(self.placement.get('fixed', []))}",
                 f"Liberty: {'lib/ (committed)' if self.liberty_committed else 'provisional (build/)'}",
                 "stage times: " + ", ".join(f"{k} {v:.0f} s" for k, v in self.stage_seconds.items()),
                 f"routing violations: {self.route_violations}, pin-access errors: {len(self.pin_access_errors)}",
                 "orientations: " + ", ".join(f"{c} {'/'.join(sorted(o))}" for c, o in sorted(self.orientations.items()))]
        if self.drc is not None:
            lines.append(f"kit DRC --no_density: {self.drc.total} violations {self.drc.violations or ''}")
        if self.lvs is not None:
            lines.append(f"kit LVS deep: {'match' if self.lvs.match else 'MISMATCH'} "
                         f"({self.lvs.devices} devices, {self.lvs.nets} nets)")
        if self.antenna is not None:
            lines.append(f"antenna: kit deck {sum(self.antenna.values())} {self.antenna or ''}, "
                         f"OpenROAD {self.antenna_openroad}")
        for d in self.density:
            lim = (f"{d['min']:.0f}" if d['min'] is not None else "-") + ".." + \
                (f"{d['max']:.0f}" if d['max'] is not None else "-") + " %"
            lines.append(f"density {d['layer']:<9} {d['pct']:5.1f} % (kit {d['rules']} {lim}) "
                         f"{'ok' if d['ok'] else 'OUT'}")
        for c, tm in self.timing.items():
            f = lambda v, u="ns": "?" if v is None else f"{v:.3f} {u}"
            lines.append(f"timing {c}: setup WNS {f(tm.setup_wns)}, hold WNS {f(tm.hold_wns)}, "
                         f"hit latch to HITOR {f(tm.hitor_ns)}, HIT to HITOR {f(tm.hit_full_ns)} "
                         f"({tm.hitor_pixel}), token chain {f(tm.token_ns)}, "
                         f"power {f(tm.power_mw, 'mW')}")
        if self.png:
            lines.append(f"picture: {self.png}")
        return "\n".join(lines)

    def problems(self) -> list[str]:
        out = []
        if self.route_violations:
            out.append(f"{self.route_violations} routing violations")
        out += self.pin_access_errors[:5]
        if self.missing_instances:
            out.append(f"instances missing after the flow: {', '.join(self.missing_instances[:5])}")
        if self.extra_instances:
            out.append(f"Skerro cells added by the flow: {', '.join(self.extra_instances[:5])}")
        if self.drc is not None and not self.drc.clean:
            out.append(f"DRC: {self.drc.violations}")
        if self.placement.get("fixed"):
            out.append(f"Skerro instances fixed, not placed: {', '.join(self.placement['fixed'][:5])}")
        if self.antenna:
            out.append(f"antenna (kit deck): {self.antenna}")
        if self.antenna_openroad:
            out.append(f"antenna (OpenROAD): {self.antenna_openroad} nets")
        if self.lvs is not None and not self.lvs.match:
            out.append(f"LVS: {'; '.join(self.lvs.problems[:4])}")
        return out


def flow_home() -> Path:
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise SkerroError(f"OpenROAD-flow-scripts not found ($FLOW_HOME={home})")
    return home


def _tracks_tcl(path: Path):
    """Routing tracks from the kit tech LEF, after checking the template agrees."""
    tech = kit_stdcell("lef", "sg13g2_tech.lef")
    for layer, want in (("Metal1", T.TRACK_PITCH), ("Metal2", T.M2_PITCH)):
        got = lef_layer_pitch(tech, layer)
        if abs(got - want) > 1e-6:
            raise SkerroError(f"kit tech LEF {layer} pitch {got} differs from skerro.template {want}")
    layers = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    _write_atomic(path, "# Tracks at the kit tech LEF's pitches and offsets (written by skerro.flow.block)\n"
                  + "".join(f"make_tracks {l}\n" for l in layers))


def _floorplan(std_area: float) -> tuple[str, str]:
    """DIE_AREA and CORE_AREA on the Metal1/Metal2 track grid, rows whole."""
    core = std_area / UTILIZATION
    rows = max(4, math.ceil(math.sqrt(core) / T.HEIGHT))
    sites = max(MIN_CORE_SITES, math.ceil(core / (rows * T.HEIGHT) / T.SITE_WIDTH))
    # a y that is a whole number of rows is also a whole number of Metal1 tracks
    x0 = DIE_MARGIN_SITES * T.SITE_WIDTH
    y0 = math.ceil(x0 / T.HEIGHT) * T.HEIGHT
    x1, y1 = x0 + sites * T.SITE_WIDTH, y0 + rows * T.HEIGHT
    f = lambda v: f"{v:.3f}"
    die = " ".join(map(f, (0, 0, x1 + x0, y1 + y0)))
    return die, " ".join(map(f, (x0, y0, x1, y1)))


def _synth_area(work: Path, block: str) -> float:
    rpt = work / "reports" / "ihp-sg13g2" / block / "base" / "synth_stat.txt"
    if not rpt.is_file():
        raise SkerroError(f"synthesis wrote no area report ({rpt})")
    m = re.search(r"Chip area for (?:top )?module .*?:\s*([\d.]+)", rpt.read_text())
    if not m:
        raise SkerroError(f"no chip area in {rpt}")
    return float(m.group(1))


def run_block(block: str = "allcells", jobs: int | None = None, progress=print,
              work: Path | None = None, check: bool = True,
              lefs: dict | None = None, cells: list[str] | None = None,
              tracks: str | None = None, shuttle: bool = True) -> BlockResult:
    """Route the block and check it.  `lefs` replaces some cells' LEF (cell ->
    path), for the tests' damaged copies; `check=False` stops after the flow;
    `cells` routes a subset of allcells (its Verilog goes into the work
    directory, not into blocks/); `tracks` picks the routing tracks (TRACKS;
    default DEFAULT_TRACKS[block])."""
    if block not in BLOCKS:
        raise SkerroError(f"unknown block '{block}' (known: {', '.join(BLOCKS)})")
    tracks = tracks or DEFAULT_TRACKS[block]
    if tracks not in TRACKS:
        raise SkerroError(f"unknown track set-up '{tracks}' (known: {', '.join(TRACKS)})")
    from ..build import build_gds, gds_path
    from ..pool import parallel_map
    src = BLOCKS_DIR / block
    subset = cells is not None
    if subset and block != "allcells":
        raise SkerroError("a subset of cells routes only in the allcells block")
    res = BlockResult(block)
    res.tracks = tracks
    t0 = time.time()
    if subset:
        net = generate_verilog(cells)
    else:
        net = block_verilog(block)
        vpath = verilog_path(block)
        if work is None:
            _write_atomic(vpath, net.text)
        elif not vpath.is_file() or vpath.read_text() != net.text:
            # a test run reads the committed Verilog as it is; it must be current
            raise SkerroError(f"{vpath.relative_to(ROOT)} is not current: run 'skerro block {block} --verilog-only'")
    skerro_cells = sorted({c for c in net.instances.values() if c.startswith("skr_")})
    cells = skerro_cells
    # Views of every cell: GDS into build/, LEF and CDL are committed.
    for c in cells:
        for ext in ("lef", "cdl"):
            if not (CELLS_DIR / c / f"{c}.{ext}").is_file():
                raise SkerroError(f"{c}: no {ext.upper()} view: run 'skerro build {c}'")
    if cells:
        parallel_map(build_gds, cells, "gds", progress=progress)
    res.stage_seconds["views"] = time.time() - t0

    work = Path(work or BUILD_DIR / "block" / block).resolve()
    if work.exists():
        shutil.rmtree(work)
    (work / "skerro").mkdir(parents=True)
    if cells:
        libs, res.liberty_committed = liberty_files(cells, work / "skerro")
        if not res.liberty_committed:
            progress("block: lib/skerro_*.lib not there yet: using a provisional Liberty (build/ only)")
    else:
        libs, res.liberty_committed = {c: "" for c in CORNERS}, True
    track_file = ""
    if tracks == "techlef":
        track_file = work / "skerro" / "make_tracks.tcl"
        _tracks_tcl(track_file)
    res.work = work
    vfile = verilog_path(block)
    if subset:
        vfile = work / "skerro" / vfile.name
        _write_atomic(vfile, net.text)
    from ..pool import jobs as default_jobs
    jobs = jobs or default_jobs()
    column = block != "allcells"
    hold = [c for c in cells if _is_clock_buffer(load(c).CELL)]
    if block == "column16_kit":
        from .column import KIT_DELAY_CELL
        hold.append(KIT_DELAY_CELL)
    env = dict(os.environ)
    env.update({
        "PDK": "ihp-sg13g2",
        "TMPDIR": "/tmp",          # yosys-abc hangs with a long TMPDIR (chip notes)
        "TERM": env.get("TERM") if env.get("TERM") not in (None, "", "dumb") else "xterm",
        "FLOW_HOME": str(flow_home()),
        "WORK_HOME": str(work),
        "DESIGN_CONFIG": str(src / "config.mk"),
        "SKERRO_DESIGN": block,
        "SKERRO_BLOCK_DIR": str(src),
        "SKERRO_VERILOG": str(vfile),
        "SKERRO_KIT_STDCELL": str(kit_stdcell()),
        "SKERRO_LEFS": " ".join(str((lefs or {}).get(c, CELLS_DIR / c / f"{c}.lef")) for c in cells),
        "SKERRO_GDS": " ".join(str(gds_path(c).resolve()) for c in cells),
        "SKERRO_TYP_LIBS": str(libs["typ"]),
        "SKERRO_SLOW_LIBS": str(libs["slow"]),
        "SKERRO_FAST_LIBS": str(libs["fast"]),
        "SKERRO_MAKE_TRACKS": str(track_file),
        "SKERRO_FILL_CELLS": " ".join(FILL_CELLS),
        "SKERRO_STRAP": f"{STRAP_WIDTH} {STRAP_PITCH} {STRAP_OFFSET}",
        # followpins: the template's rail width, every two rows (rows alternate)
        "SKERRO_RAIL": f"{T.RAIL_WIDTH:.3f} {2 * T.HEIGHT:.3f}",
        # cells whose function is a plain buffer: the resizer would remove them
        "SKERRO_HOLD_CELLS": " ".join(hold),
        "SKERRO_UTILIZATION": f"{COLUMN_UTILIZATION * 100:.0f}",
        "SKERRO_PLACE_DENSITY": f"{COLUMN_PLACE_DENSITY:.2f}",
        "NUM_CORES": str(jobs),
    })
    res.instances = dict(net.instances)
    for stage in STAGES:
        if stage == "floorplan" and not column:
            env["SKERRO_DIE_AREA"], env["SKERRO_CORE_AREA"] = _floorplan(_synth_area(work, block))
            res.core_area = env["SKERRO_CORE_AREA"]
        t = time.time()
        progress(f"block {block}: {stage} ...")
        log = work / f"make_{stage}.log"
        with open(log, "w") as fh:
            try:
                p = run_tool(["make", "-f", str(flow_home() / "Makefile"), stage],
                             cwd=work, env=env, stdout=fh, stderr=subprocess.STDOUT,
                             timeout=3600)
            except subprocess.TimeoutExpired:
                raise SkerroError(f"block {block}: {stage} timed out (log {log})")
        res.stage_seconds[stage] = time.time() - t
        progress(f"block {block}: {stage} {res.stage_seconds[stage]:.0f} s")
        if p.returncode:
            unreachable = unreachable_pins(work / "logs" / "ihp-sg13g2" / block / "base")
            if unreachable:
                raise SkerroError(f"block {block}: the router cannot reach {len(unreachable)} Skerro pins "
                                  f"(DRT-0073, a template defect): {', '.join(unreachable)} (log {log})")
            tail = _error_line(log)
            raise SkerroError(f"block {block}: ORFS {stage} failed ({tail}; log {log})")
    results = work / "results" / "ihp-sg13g2" / block / "base"
    logs = work / "logs" / "ihp-sg13g2" / block / "base"
    res.route_violations = route_violations(logs)
    res.pin_access_errors = pin_access_errors(logs)
    if lefs is None and not subset:
        # the block as committed: its route is a promised figure on each track set-up
        from ..targets import record
        record(f"route_violations:{block}:{tracks}", res.route_violations + len(res.pin_access_errors),
               f"skerro block {block} --tracks {tracks}")
    found = placed_instances(results / "6_final.def")
    res.skerro_instances = sum(1 for i in net.instances if i in found)
    res.missing_instances = sorted(i for i in net.instances if i not in found)
    res.extra_instances = sorted(i for i, (m, _) in found.items()
                                 if m.startswith("skr_") and i not in net.instances)
    res.skerro_expected = sum(1 for c in net.instances.values() if c.startswith("skr_"))
    res.placement = placement_report(work, block)
    for inst, cell in net.instances.items():
        if inst in found:
            res.orientations.setdefault(cell, set()).add(found[inst][1])
    res.std_cells = len(found)
    if not check:
        return res
    from .drc import drc
    from .lvs import lvs
    t = time.time()
    progress(f"block {block}: kit DRC ...")
    res.drc = drc(results / "6_final.gds", block, work / "drc")
    res.stage_seconds["drc"] = time.time() - t
    t = time.time()
    progress(f"block {block}: kit LVS ...")
    cdl = write_block_cdl(results / "6_final.odb", cells, work / "lvs_ref" / f"{block}.cdl", env)
    res.lvs = lvs(results / "6_final.gds", cdl, block, work / "lvs")
    res.stage_seconds["lvs"] = time.time() - t
    if shuttle and column:
        shuttle_reports(res, results, logs, env, progress)
    return res


def shuttle_reports(res: BlockResult, results: Path, logs: Path, env: dict, progress=print):
    """Antenna (kit deck and OpenROAD), density, timing at typ and slow, power, PNG."""
    from . import shuttle as S
    block = res.block
    t = time.time()
    progress(f"block {block}: antenna, density, timing ...")
    res.antenna = S.antenna_drc(results / "6_final.gds", block, res.work / "antenna")
    res.antenna_openroad = S.openroad_antenna(logs)
    res.density = S.density(results / "6_final.gds", block)
    kit_lib = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
    for corner, lib in kit_lib.items():
        libs = [kit_stdcell("lib", lib)]
        own = env.get(f"SKERRO_{corner.upper()}_LIBS", "")
        if own:
            libs.append(Path(own))
        res.timing[corner] = S.timing(res.work, block, corner, libs, env)
    res.png = S.png(results / "6_final.gds", block, res.work / f"{block}.png")
    res.stage_seconds["shuttle"] = time.time() - t


def _error_line(log: Path) -> str:
    lines = log.read_text(errors="replace").splitlines()
    for line in lines:
        if re.search(r"\[ERROR|Error:|error:", line):
            return line.strip()[:200]
    return (lines[-1].strip()[:200] if lines else "no output")


def route_violations(logs: Path) -> int:
    """Violations the detailed router left, from its log's last count."""
    log = logs / "5_2_route.log"
    if not log.is_file():
        raise SkerroError(f"no detailed-route log {log}")
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log.read_text(errors="replace"))
    if not counts:
        raise SkerroError(f"no violation count in {log}")
    return int(counts[-1])


# Pin-access failures the router reports: a pin without an access point
# (DRT-0073), a pin or net it could not connect (DRT-0068/0071/0074).
PIN_ACCESS = re.compile(r"\[(?:ERROR|WARNING) DRT-00(?:68|71|73|74)\]|No access point", re.I)


def pin_access_errors(logs: Path) -> list[str]:
    out = []
    for log in sorted(logs.glob("5_*.log")):
        for line in log.read_text(errors="replace").splitlines():
            if PIN_ACCESS.search(line):
                out.append(line.strip())
    return out


def unreachable_pins(logs: Path) -> list[str]:
    """cell/pin for every pin the router found no access point for."""
    out = set()
    for line in pin_access_errors(logs):
        m = re.search(r"No access point for \S+/(\S+) \((\S+)\)", line)
        if m:
            out.add(f"{m.group(2)}/{m.group(1)}")
    return sorted(out)


def placement_report(work: Path, block: str) -> dict:
    """How the placer left the Skerro instances and the core: the placement
    status of each Skerro instance in the placed DEF (none may be FIXED: the
    placer places them), and the utilization OpenROAD reports at the end."""
    logs = work / "logs" / "ihp-sg13g2" / block / "base"
    out = {"fixed": [], "utilization": None, "design_area": None}
    d = work / "results" / "ihp-sg13g2" / block / "base" / "6_final.def"
    if d.is_file():
        text = d.read_text(errors="replace")
        m = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
        for comp in re.finditer(r"-\s+(\S+)\s+(skr_\S+)(.*?);", m.group(1) if m else "", re.S):
            if re.search(r"\+\s+(FIXED|COVER)", comp.group(3)):
                out["fixed"].append(comp.group(1))
        units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
        u = float(units.group(1)) if units else 1000.0
        rows = re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+)", text, re.M)
        if rows:
            x0 = min(int(r[0]) for r in rows) / u
            x1 = max(int(r[0]) + int(r[2]) * int(r[3]) for r in rows) / u
            y0 = min(int(r[1]) for r in rows) / u
            y1 = y0 + len(rows) * T.HEIGHT
            out["core"] = (round(x1 - x0, 2), round(y1 - y0, 2))
        die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text, re.M)
        if die:
            out["die"] = (round((int(die.group(3)) - int(die.group(1))) / u, 2),
                          round((int(die.group(4)) - int(die.group(2))) / u, 2))
    for name in ("6_report.log", "5_3_fillcell.log", "3_4_place_resized.log"):
        log = logs / name
        if log.is_file():
            m = re.findall(r"Design area ([\d.]+) \S+ ([\d.]+)% utilization", log.read_text(errors="replace"))
            if m:
                out["design_area"], out["utilization"] = float(m[-1][0]), float(m[-1][1]) / 100
                break
    return out


def placed_instances(def_file: Path) -> dict:
    """instance -> (master, orientation) from a DEF's COMPONENTS."""
    if not def_file.is_file():
        raise SkerroError(f"no routed DEF {def_file}")
    text = def_file.read_text(errors="replace")
    m = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    out = {}
    for comp in re.finditer(r"-\s+(\S+)\s+(\S+)(.*?);", m.group(1) if m else "", re.S):
        o = re.search(r"\(\s*-?\d+\s+-?\d+\s*\)\s+(\w+)", comp.group(3))
        out[comp.group(1).replace("\\", "")] = (comp.group(2), o.group(1) if o else "")
    return out


def write_block_cdl(odb: Path, cells: list[str], out: Path, env: dict) -> Path:
    """The block's CDL for LVS: OpenROAD write_cdl, fillers included."""
    masters = [kit_stdcell("cdl", "sg13g2_stdcell.cdl")] + [CELLS_DIR / c / f"{c}.cdl" for c in cells]
    out.parent.mkdir(parents=True, exist_ok=True)
    script = out.parent / "write_cdl.tcl"
    tmp = out.parent / f".{out.name}.tmp"
    script.write_text(f"read_db {{{odb}}}\n"
                      f"write_cdl -include_fillers -masters {{{' '.join(map(str, masters))}}} {{{tmp}}}\n"
                      "exit\n")
    log = out.parent / "write_cdl.log"
    with open(log, "w") as fh:
        p = run_tool(["openroad", "-no_init", "-exit", str(script)], stdout=fh,
                     stderr=subprocess.STDOUT, env=env, timeout=600)
    if p.returncode or not tmp.is_file():
        raise SkerroError(f"openroad write_cdl failed (log {log})")
    # write_cdl refers to the masters without their bodies: the LVS reference is
    # the masters' subcircuits followed by the block's.
    text = "".join(Path(m).read_text() + "\n" for m in masters) + tmp.read_text()
    tmp.unlink()
    _write_atomic(out, text)
    return out
