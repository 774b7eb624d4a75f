"""Pin access on any track grid: OpenROAD's own pin access over every site offset.

A block router reaches a Metal1 pin with a Via1 whose Metal2 lies on a
vertical Metal2 track.  The ORFS platform ihp-sg13g2 as installed makes its
tracks at Metal1 0.48 / Metal2 0.42 pitch (its make_tracks.tcl), the kit tech
LEF at 0.42 / 0.48; a cell sits on a 0.48 site, so over the 0.42 Metal2 grid it
meets seven different track offsets (k * 0.48 mod 0.42 = 0, 0.06 ... 0.36).  A
pin whose Metal1 and Metal2 room lets a via land on some offsets only is a
template defect (DRT-0073 in a user's block).

`pin_access_problems(cells)` places every cell once at each site offset
k * 0.48 that falls differently on the grid's Metal2 pitch (k = 0 .. 6 on the
platform's 0.42, k = 0 alone on the tech LEF's 0.48) and in both row orientations (one instance a row, rows
alternating as in a block, so the Metal1 track offset in y varies too), gives
every signal pin a net, makes the tracks of a grid (GRIDS) and runs OpenROAD's
`pin_access` (the detailed router's pin access, the one ORFS runs before global
routing).  Every instance, pin and grid OpenROAD finds no access point for
(DRT-0073) is a problem line.  That an on-track access exists at every offset
is checked on the LEF itself (`skerro.lef.track_access_problems`): OpenROAD
stores only the access point it prefers, chosen by its own costs.  The placement keeps instances 3.36 um (the common multiple of
0.42 and 0.48) plus their own width apart, so no neighbour affects another's
access.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from pathlib import Path

from .. import CELLS_DIR
from .. import template as T
from ..errors import SkerroError
from ..pool import run_tool
from ..tech import kit_path

DBU = 1000
# name -> the make_tracks lines of that grid.  "platform" is the ORFS platform's
# make_tracks.tcl as installed (read from $FLOW_HOME, so a changed platform is
# what is checked); "techlef" the kit tech LEF's pitches and offsets.
TECHLEF_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
OFFSETS = 7                     # site offsets k * 0.48 over the 0.42 grid repeat after 7
SPAN = 3.36                     # common multiple of 0.42 and 0.48 (um)
ORIENTS = ("R0", "MX")          # the two row orientations of a block


def platform_tracks() -> Path:
    from .block import flow_home
    p = flow_home() / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"
    if not p.is_file():
        raise SkerroError(f"the ORFS platform has no make_tracks.tcl ({p})")
    return p


def grid_tcl(grid: str) -> str:
    if grid == "platform":
        return platform_tracks().read_text()
    if grid == "techlef":
        return "".join(f"make_tracks {l}\n" for l in TECHLEF_LAYERS)
    raise SkerroError(f"unknown track grid '{grid}' (known: platform, techlef)")


GRIDS = ("platform", "techlef")


def metal2_pitch_offset(tracks_tcl: str) -> tuple[float, float] | None:
    """(x pitch, x offset) of the vertical Metal2 tracks a make_tracks script
    makes; None when it takes them from the tech LEF."""
    m = re.search(r"make_tracks\s+Metal2\b([^\n]*)", tracks_tcl)
    if not m:
        raise SkerroError("track script makes no Metal2 tracks")
    args = m.group(1)
    p = re.search(r"-x_pitch\s+([\d.]+)", args)
    o = re.search(r"-x_offset\s+([\d.]+)", args)
    if not p:
        return None
    return float(p.group(1)), float(o.group(1)) if o else 0.0


def _lef_size(lef: Path, cell: str) -> tuple[float, float]:
    m = re.search(rf"MACRO {cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)
    if not m:
        raise SkerroError(f"{lef}: no SIZE for {cell}")
    return float(m.group(1)), float(m.group(2))


def distinct_offsets(pitch: float) -> int:
    """Site offsets k * 0.48 (k = 0 .. OFFSETS-1) that fall differently on a
    vertical track grid of this pitch: 7 on the platform's 0.42, 1 on the tech
    LEF's 0.48 (the others would repeat the same placement)."""
    return len({round((k * T.SITE_WIDTH) % pitch, 3) for k in range(OFFSETS)})


def _script(cells: list[str], lefs: dict, tracks: str, out: Path, offsets=range(OFFSETS),
            orients: tuple = ORIENTS) -> str:
    kit = kit_path("libs.ref", "sg13g2_stdcell", "lef")
    width = max(_lef_size(lefs[c] or kit / "sg13g2_stdcell.lef", c)[0] for c in cells)
    step = (int(width // SPAN) + 1) * SPAN          # instance pitch, a multiple of SPAN
    die_w = round((step + max(offsets, default=0) * T.SITE_WIDTH + 2 * SPAN) * DBU)
    margin = round(SPAN * DBU)
    site_n = (die_w - 2 * margin) // round(T.SITE_WIDTH * DBU)
    L = [f"read_lef {{{kit / 'sg13g2_tech.lef'}}}", f"read_lef {{{kit / 'sg13g2_stdcell.lef'}}}"]
    L += [f"read_lef {{{lefs[c]}}}" for c in sorted(set(cells)) if lefs[c] is not None]
    L += ["set db [ord::get_db]",
          "set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] pa]",
          "$block setDefUnits 1000",
          "SKERRO_DIE_AREA",
          f"set site [[$db findMaster {cells[0]}] getSite]",
          ]
    r = 0
    for c in cells:
        for k in offsets:
            for orient in orients:
                # rows alternate R0 / MX as in a block; an MX row's cells stand on its top edge
                row_orient = "R0" if r % 2 == 0 else "MX"
                if row_orient != orient:
                    r += 1
                y = round(r * T.HEIGHT * DBU)
                L.append(f"odb::dbRow_create $block row{r} $site {margin} {y} {row_orient} HORIZONTAL {site_n} "
                         f"{round(T.SITE_WIDTH * DBU)}")
                x = margin + round(k * T.SITE_WIDTH * DBU)
                iy = y + (round(T.HEIGHT * DBU) if orient == "MX" else 0)
                inst = f"{c}__{orient}__{k}"
                L += [f"set i [odb::dbInst_create $block [$db findMaster {c}] {inst}]",
                      f"$i setOrient {orient}", f"$i setLocation {x} {iy}", "$i setPlacementStatus PLACED",
                      "foreach it [$i getITerms] {",
                      "  set mt [$it getMTerm]",
                      "  if {[$mt getSigType] ne \"SIGNAL\"} continue",
                      "  $it connect [odb::dbNet_create $block \"n_[$i getName]_[$mt getName]\"]",
                      "}"]
                r += 1
    # the die holds the rows made above
    L[L.index("SKERRO_DIE_AREA")] = f"$block setDieArea [odb::new_Rect 0 0 {die_w} {round((r + 1) * T.HEIGHT * DBU)}]"
    L += [tracks,
          "set_routing_layers -signal Metal2-Metal5",
          "if {[catch {pin_access -verbose 0} err]} { puts \"SKERRO_PA_FAILED $err\" }",
          f"set fh [open {{{out}}} w]",
          "foreach i [$block getInsts] {",
          "  lassign [$i getLocation] ix iy",
          "  foreach it [$i getITerms] {",
          "    if {[[$it getMTerm] getSigType] ne \"SIGNAL\"} continue",
          "    set pts {}",
          "    foreach ap [$it getPrefAccessPoints] { lappend pts [$ap getPoint] }",
          "    puts $fh \"[$i getName] [[$it getMTerm] getName] $ix $iy [join $pts ,]\"",
          "  }",
          "}",
          "close $fh"]
    return "\n".join(L) + "\n"


def _run(cells: list[str], lefs: dict, grid: str, tracks: str, po: tuple, work: Path | None,
         off_grid: list | None = None, offsets=None, orients: tuple = ORIENTS) -> list[str]:
    """pin_access for the cells in one OpenROAD run (when it fails, OpenROAD
    stores no access points: the DRT-0073 lines name the pins it found none for)."""
    from ..pool import jobs
    with tempfile.TemporaryDirectory(prefix="skerro_pa_", dir=str(work) if work else None) as tmp:
        tmp = Path(tmp)
        out = tmp / "access.txt"
        script = tmp / "pa.tcl"
        every = range(distinct_offsets(po[0]))
        script.write_text(_script(cells, lefs, tracks, out, every if offsets is None else
                                  [k for k in offsets if k in every], orients))
        env = dict(os.environ, PDK="ihp-sg13g2")
        try:
            p = run_tool(["openroad", "-no_init", "-no_splash", "-threads", str(jobs()), "-exit", str(script)],
                         cwd=tmp, env=env, capture_output=True, timeout=900)
        except FileNotFoundError:
            raise SkerroError("openroad not found on PATH")
        except subprocess.TimeoutExpired:
            raise SkerroError(f"openroad pin_access on the {grid} grid timed out")
        log = (p.stdout or b"").decode(errors="replace") + (p.stderr or b"").decode(errors="replace")
        if not out.is_file():
            tail = [l for l in log.splitlines() if "ERROR" in l or "Error" in l][:3]
            raise SkerroError(f"openroad pin_access on the {grid} grid wrote no access points "
                              f"({'; '.join(tail) or 'no error line'})")
        rows = out.read_text().splitlines()
    failed = "SKERRO_PA_FAILED" in log
    no_ap = set(re.findall(r"DRT-0073\] No access point for (\S+)/(\S+) ", log))
    pitch, off = round(po[0] * DBU), round(po[1] * DBU)
    problems = []
    for line in rows:
        parts = line.split(maxsplit=4)
        inst, pin, ix = parts[0], parts[1], int(parts[2])
        pts = []
        if len(parts) > 4 and parts[4].strip():
            pts = [tuple(int(v) for v in pt.split()) for pt in parts[4].split(",")]
        cname, orient, k = inst.split("__")
        where = (f"{cname}/{pin} {grid} grid, {orient}, site offset {k} "
                 f"(x mod {po[0]} = {((ix - off) % pitch) / DBU:.2f})")
        if (inst, pin) in no_ap:
            problems.append(f"{where}: no access point (DRT-0073)")
        elif failed:
            continue        # OpenROAD stored no access points: only the DRT-0073 pins are known
        elif off_grid is not None and not any((ix + x - off) % pitch == 0 for x, _ in pts):
            # access points are in the master's frame; R0 and MX keep x
            off_grid.append(f"{where}: preferred access point off the Metal2 tracks "
                            f"(x {', '.join(f'{x / DBU:.3f}' for x, _ in pts) or '-'} in the cell)")
    if failed and not no_ap:
        # no access pattern for a whole instance (DRT-0085 .. 0087: every pin has
        # points, but no combination of them is free of conflicts)
        patterns = sorted({l.strip() for l in log.splitlines() if re.search(r"DRT-008[5-7]", l)})
        problems.append(f"{grid} grid: pin_access failed without a DRT-0073 line"
                        + (f" ({'; '.join(patterns[:4])})" if patterns else ""))
    return problems


def pin_access_problems(cells: list[str], grid: str, lefs: dict | None = None,
                        work: Path | None = None, progress=None, off_grid: list | None = None,
                        offsets=None, orients: tuple = ORIENTS) -> list[str]:
    """One line per cell, orientation, site offset and pin OpenROAD finds no
    access point for (DRT-0073) on the given grid (GRIDS); [] when every pin
    has one.  `off_grid`, when given, receives a line for each pin whose
    preferred access point (the one the router will use) is off the Metal2
    tracks: a note, as OpenROAD picks among valid points by its own costs
    (kit cells too have such pins on the platform grid).  Kit cells (sg13g2_*)
    are taken from the kit's LEF, for comparison."""
    if not cells:
        raise SkerroError("pin access: no cells given")
    paths = {}
    for c in cells:
        if c.startswith("sg13g2_"):
            paths[c] = None
            continue
        p = Path((lefs or {}).get(c, CELLS_DIR / c / f"{c}.lef")).resolve()
        if not p.is_file():
            raise SkerroError(f"{c}: no LEF {p}: run 'skerro build {c}'")
        paths[c] = p
    tracks = grid_tcl(grid)
    po = metal2_pitch_offset(tracks) or (T.M2_PITCH, 0.0)
    if progress:
        progress(f"pin access on the {grid} grid: {len(cells)} cells ...")
    return _run(cells, paths, grid, tracks, po, work, off_grid, offsets, orients)


def main(argv=None):    # python -m skerro.flow.pinaccess [cells...]
    import sys
    from ..cellspec import cell_names, select
    args = sys.argv[1:] if argv is None else argv
    kit = [a for a in args if a.startswith("sg13g2_")]
    rest = [a for a in args if not a.startswith("sg13g2_")]
    names = (select(rest) if rest else ([] if kit else cell_names())) + kit
    bad = 0
    for g in GRIDS:
        notes: list[str] = []
        probs = pin_access_problems(names, g, progress=print, off_grid=notes)
        bad += len(probs)
        print(f"{g}: {len(probs)} pins without an access point, {len(notes)} preferred off the tracks")
        for p in probs + notes:
            print("  " + p)
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except SkerroError as e:
        raise SystemExit(f"error: {e}")
