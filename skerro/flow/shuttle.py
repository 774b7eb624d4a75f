"""What a shuttle submission asks of a routed block, measured on the ORFS results.

* antenna: the kit's `run_drc.py --antenna_only` on the merged GDS, and the
  count OpenROAD's antenna checker left in the route logs;
* density: each layer's share of the block area (drawn shapes, kit filler
  layers included when present) against the kit's global density rules (the
  values from the kit rule table, skerro.tech); the window rules need a chip
  (800 x 800 um windows), which a block is not;
* timing at typ and slow: OpenSTA (OpenROAD's) on 6_final.odb with the
  OpenRCX parasitics ORFS wrote (6_final.spef), the kit Liberty and the Skerro
  Liberty of that corner: worst setup and hold slack, the hit-OR path (a
  pixel's HIT to HITOR, the slowest pixel) and the token chain end to end
  (the token register's output to TOK_OUT);
* power at typ (OpenSTA report_power, every input toggling at 0.1 a cycle);
* a small PNG of the routed block (KLayout).
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..errors import SkerroError
from ..fsutil import write_atomic
from ..pool import run_tool
from ..tech import LAYERS, rule
from .kit import drc_script, eda_python, run

# layer -> (GDS drawing layer, filler datatype, min rule, max rule) from the kit's density deck
DENSITY = {
    "Activ": ((1, 0), (1, 22), "AFil_g", "AFil_g1"),
    "GatPoly": ((5, 0), (5, 22), "GFil_g", None),
    "Metal1": ((8, 0), (8, 22), "M1_j", "M1_k"),
    "Metal2": ((10, 0), (10, 22), "Mn_j", "Mn_k"),
    "Metal3": ((30, 0), (30, 22), "Mn_j", "Mn_k"),
    "Metal4": ((50, 0), (50, 22), "Mn_j", "Mn_k"),
    "Metal5": ((67, 0), (67, 22), "Mn_j", "Mn_k"),
    "TopMetal1": ((126, 0), (126, 22), "TM1_c", "TM1_d"),
    "TopMetal2": ((134, 0), (134, 22), "TM2_c", "TM2_d"),
}


def _rule_pct(name):
    if name is None:
        return None
    v = rule(name)
    return v * 100 if v <= 1 else v


def density(gds: Path, top: str) -> list[dict]:
    """Per layer: density in % of the block's bounding box, and the kit's global limits."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise SkerroError(f"{gds}: no cell {top}")
    box = cell.dbbox()
    area = box.width() * box.height()
    out = []
    for name, (drw, fil, lo, hi) in DENSITY.items():
        reg = db.Region()
        for ld in (drw, fil):
            li = ly.find_layer(*ld)
            if li is not None:
                reg += db.Region(cell.begin_shapes_rec(li))
        a = reg.merged().area() * ly.dbu * ly.dbu
        pct = 100 * a / area if area else 0.0
        lo_p, hi_p = _rule_pct(lo), _rule_pct(hi)
        ok = (lo_p is None or pct >= lo_p) and (hi_p is None or pct <= hi_p)
        out.append({"layer": name, "pct": pct, "min": lo_p, "max": hi_p, "ok": ok,
                    "rules": "/".join(r.replace("_", ".") for r in (lo, hi) if r)})
    return out


def antenna_drc(gds: Path, top: str, run_dir: Path) -> dict:
    """The kit's antenna deck on the merged GDS: rule -> count."""
    from .drc import count_lyrdb
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / "antenna.log"
    rc = run([eda_python(), str(drc_script()), f"--path={Path(gds).resolve()}", f"--topcell={top}",
              f"--run_dir={run_dir.resolve()}", "--antenna_only"], log)
    if not list(run_dir.glob("*.lyrdb")):
        raise SkerroError(f"kit antenna check produced no report for {top} (exit {rc}, log {log})")
    return count_lyrdb(run_dir)


def openroad_antenna(logs: Path) -> int | None:
    """Net violations OpenROAD's antenna checker reported last (route/final logs)."""
    found = None
    for log in sorted(logs.glob("5_*.log")) + sorted(logs.glob("6_*.log")):
        for m in re.finditer(r"Found (\d+) net violations", log.read_text(errors="replace")):
            found = int(m.group(1))
    return found


@dataclass
class Timing:
    corner: str
    setup_wns: float | None = None      # ns
    hold_wns: float | None = None
    hitor_ns: float | None = None       # hit latch output -> HITOR (mask gate and OR), slowest pixel
    hit_full_ns: float | None = None    # HIT[k] -> HITOR where OpenSTA times it through the latch
    hitor_pixel: str = ""
    token_ns: float | None = None       # token register output -> TOK_OUT
    power_mw: float | None = None
    raw: str = ""


def _sta_script(odb: Path, spef: Path, sdc: Path, libs: list[Path], corner: str) -> str:
    L = [f"read_liberty {{{l}}}" for l in libs]
    L += [f"read_db {{{odb}}}", f"read_sdc {{{sdc}}}"]
    if spef.is_file():
        L.append(f"read_spef {{{spef}}}")
    L += ["set sta_preset_clear_arcs_enabled 1",
          "puts \"SKERRO_SETUP [sta::worst_slack_cmd max]\"",
          "puts \"SKERRO_HOLD [sta::worst_slack_cmd min]\"",
          "set_power_activity -input -activity 0.1",
          "report_power",
          # the hit-OR path: from a hit latch (it breaks the path from HIT: a
          # latch to OpenSTA) through the mask gate and the OR to HITOR
          "set lat [get_pins -quiet {px*_hitlat/Q}]",
          "puts \"SKERRO_HITOR_BEGIN\"",
          "if {[llength $lat]} {",
          "  report_checks -through $lat -to [get_ports HITOR] -path_delay max -unconstrained -format full -digits 4",
          "} else {",
          "  report_checks -from [get_cells -quiet -hierarchical {*hl_r*}] -to [get_ports HITOR] "
          "-path_delay max -unconstrained -format full -digits 4",
          "}",
          "puts \"SKERRO_HITOR_END\"",
          # the token chain: from the token register through every pixel to TOK_OUT
          "puts \"SKERRO_TOKEN_BEGIN\"",
          "report_checks -from [get_cells -quiet -hierarchical {*tok_q*}] -to [get_ports TOK_OUT] "
          "-path_delay max -unconstrained -format full -digits 4",
          "puts \"SKERRO_TOKEN_END\"",
          ]
    return "\n".join(L) + "\nexit\n"


def timing(work: Path, block: str, corner: str, libs: list[Path], env: dict) -> Timing:
    res = work / "results" / "ihp-sg13g2" / block / "base"
    odb, spef, sdc = res / "6_final.odb", res / "6_final.spef", res / "6_final.sdc"
    if not odb.is_file():
        raise SkerroError(f"no routed database {odb}")
    out_dir = work / "skerro" / "sta"
    out_dir.mkdir(parents=True, exist_ok=True)
    script = out_dir / f"sta_{corner}.tcl"
    script.write_text(_sta_script(odb, spef, sdc, libs, corner))
    try:
        p = run_tool(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=out_dir, env=env,
                     capture_output=True, timeout=1200)
    except subprocess.TimeoutExpired:
        raise SkerroError(f"OpenSTA at {corner} timed out")
    text = (p.stdout or b"").decode(errors="replace") + (p.stderr or b"").decode(errors="replace")
    (out_dir / f"sta_{corner}.log").write_text(text)
    t = Timing(corner, raw=text)
    m = re.search(r"SKERRO_SETUP (\S+)", text)
    t.setup_wns = float(m.group(1)) * 1e9 if m else None
    m = re.search(r"SKERRO_HOLD (\S+)", text)
    t.hold_wns = float(m.group(1)) * 1e9 if m else None
    hit = _section(text, "HITOR")
    t.hitor_ns = _path_delay(hit, "HITOR", r"(hitlat|hl_r\S*)/Q$")
    t.hit_full_ns = _path_delay(hit, "HITOR", r"^HIT\[\d+\]$")
    m = re.search(r"Startpoint: (\S+)", hit)
    t.hitor_pixel = m.group(1) if m else ""
    t.token_ns = _path_delay(_section(text, "TOKEN"), "TOK_OUT", r"tok_q\S*/Q$")
    m = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M)
    t.power_mw = float(m.group(1)) * 1e3 if m else None
    return t


def _section(text: str, name: str) -> str:
    a, b = text.find(f"SKERRO_{name}_BEGIN"), text.find(f"SKERRO_{name}_END")
    return text[a:b] if a >= 0 and b > a else ""


def _path_delay(rep: str, end_pin: str, start_pin: str) -> float | None:
    """Arrival at end_pin minus arrival at the first pin matching start_pin,
    from a full path report."""
    start = end = None
    for line in rep.splitlines():
        m = re.match(r"\s*(-?[\d.]+)\s+(-?[\d.]+)\s+[v^]\s+(\S+)", line)
        if not m:
            continue
        arr, pin = float(m.group(2)), m.group(3)
        if start is None and re.search(start_pin, pin):
            start = arr
        if pin == end_pin:
            end = arr
            break
    if start is None or end is None:
        return None
    return end - start


def png(gds: Path, top: str, out: Path, size: int = 400) -> Path:
    """A small picture of the routed block (KLayout, the kit's layer colours)."""
    import klayout.lay as lay
    from .kit import kit_path
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    lyp = kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp")
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), size, size)
    from PIL import Image      # a small file: 64 colours are plenty for a block picture
    Image.open(out).convert("RGB").quantize(colors=64).save(out, optimize=True)
    return out
