"""One-page datasheets: cells/<cell>/<cell>.md with a schematic and a layout picture.

Everything on the page is read from the library's own sources: the CellSpec
(summary, pins, notes such as the domino keeper ratio K), the LEF (size), the
committed Liberty files lib/skerro_<corner>.lib (capacitances, delays,
energies, leakage, constraints) and the drawings: the xschem schematic
exported to SVG by xschem and rendered to PNG by CairoSVG, and the generated
layout drawn by KLayout's LayoutView with the kit's layer properties
(sg13g2.lyp).  `skerro datasheet` (and `make`) regenerates them; a test
checks that the committed pages are current.
"""
from __future__ import annotations

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import CELLS_DIR
from .cellspec import load
from .errors import SkerroError
from .fsutil import write_atomic as _write_atomic
from .pool import run_tool

# The table point the datasheet quotes: second input slew and second load of the
# kit's 7x7 index (0.0966 ns, 0.0234 pF), second slews of the 4x4 constraint index.
SLEW_I, LOAD_J, CSLEW_I = 1, 1, 1
CORNER_ORDER = ("typ", "slow", "fast")
SCH_WIDTH, LAYOUT_WIDTH, LAYOUT_HEIGHT = 800, 640, 360
PNG_LIMIT = 60_000          # bytes: pictures stay small in git


def md_path(name: str) -> Path:
    return CELLS_DIR / name / f"{name}.md"


def sch_png_path(name: str) -> Path:
    return CELLS_DIR / name / f"{name}_sch.png"


def layout_png_path(name: str) -> Path:
    return CELLS_DIR / name / f"{name}_layout.png"


# ---------------------------------------------------------------------------
# Pictures
# ---------------------------------------------------------------------------

def _small_png(data: bytes) -> bytes:
    """A 64-colour palette PNG of the picture (line drawings lose nothing visible; a third the bytes)."""
    import io
    from PIL import Image
    im = Image.open(io.BytesIO(data)).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    out = io.BytesIO()
    im.save(out, format="PNG", optimize=True)
    return out.getvalue()


def schematic_png(name: str) -> bytes:
    """The cell's xschem schematic, exported to SVG by xschem, rendered by CairoSVG."""
    from .schematic import rcfile, xschem_env
    sch = CELLS_DIR / name / f"{name}.sch"
    if not sch.is_file():
        raise SkerroError(f"{name}: no schematic {sch}")
    if not shutil.which("xschem"):
        raise SkerroError("xschem not found: it comes with the machine image")
    with tempfile.TemporaryDirectory(prefix="skerro_ds_") as tmp:
        t = Path(tmp)
        for ext in ("sch", "sym"):
            src = CELLS_DIR / name / f"{name}.{ext}"
            if src.is_file():
                shutil.copy(src, t / src.name)
        svg = t / f"{name}.svg"
        env = xschem_env()
        try:
            run_tool(["xschem", "-q", "-x", "-r", "--rcfile", str(rcfile()),
                      "--tcl", "set dark_colorscheme 0",
                      "--command", f"xschem zoom_full; xschem print svg {svg}; exit", sch.name],
                     cwd=t, env=env, capture_output=True, timeout=120)
        except subprocess.TimeoutExpired:
            raise SkerroError(f"{name}: xschem timed out exporting the schematic")
        if not svg.is_file():
            raise SkerroError(f"{name}: xschem wrote no SVG")
        # CairoSVG in a fresh interpreter: in a long-lived process its output depends on
        # what was rendered before (seen: a schematic's bytes changed after another
        # cell's), which would make the currency check flaky.
        code = ("import sys, cairosvg; sys.stdout.buffer.write(cairosvg.svg2png(url=sys.argv[1], "
                "output_width=int(sys.argv[2]), background_color='white'))")
        p = run_tool([sys.executable, "-c", code, str(svg), str(SCH_WIDTH)], capture_output=True, timeout=120)
        if p.returncode != 0 or not p.stdout.startswith(b"\x89PNG"):
            raise SkerroError(f"{name}: rendering the schematic failed: {p.stderr.decode(errors='replace')[-200:]}")
        return _small_png(p.stdout)


def layout_png(name: str) -> bytes:
    """The generated layout, drawn by KLayout with the kit's layer colours."""
    import klayout.lay as lay
    from .build import build_layout
    from .tech import kit_path
    lyp = kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp")
    with tempfile.TemporaryDirectory(prefix="skerro_ds_") as tmp:
        gds = Path(tmp) / f"{name}.gds"
        build_layout(name).write(gds)
        lv = lay.LayoutView()
        lv.set_config("background-color", "#ffffff")
        lv.set_config("grid-visible", "false")
        lv.load_layout(str(gds), True)
        lv.load_layer_props(str(lyp))
        lv.max_hier()
        lv.zoom_fit()
        out = Path(tmp) / "layout.png"
        lv.save_image(str(out), LAYOUT_WIDTH, LAYOUT_HEIGHT)
        return _small_png(out.read_bytes())


# ---------------------------------------------------------------------------
# Figures from the Liberty files
# ---------------------------------------------------------------------------

def _libraries() -> dict:
    from .char import liberty as lib
    from .char.library import liberty_path
    from .sim.corners import CORNERS
    out = {}
    for cname in CORNER_ORDER:
        p = liberty_path(CORNERS[cname])
        if p.is_file():
            out[cname] = lib.parse(p.read_text())
    return out


def _cell(libs: dict, name: str) -> dict:
    out = {}
    for c, L in libs.items():
        hit = L.sub("cell", name)
        if hit:
            out[c] = hit[0]
    return out


def _ps(v: float) -> str:
    return f"{v * 1000:.0f}"


def datasheet_text(name: str, libs: dict | None = None) -> str:
    from .char import liberty as lib
    from .char.characterize import cell_area
    spec = load(name).CELL
    libs = _libraries() if libs is None else libs
    cells = _cell(libs, name)
    corners = [c for c in CORNER_ORDER if c in cells]
    L = [f"# {name}", "", spec.summary + ".", ""]
    doc = (load(name).__doc__ or "").strip().split("\n\n")
    if len(doc) > 1:
        L += [" ".join(doc[1].split()), ""]
    area = cell_area(name)
    from .lef import lef_path, parse_lef
    size = parse_lef(lef_path(name).read_text())[name].size
    L += [f"Area {size[0]:.2f} x {size[1]:.2f} um = {area:.2f} um^2 "
          f"({round(size[0] / 0.48)} sites of the kit's CoreSite).", ""]
    funcs = {}
    if cells:
        any_cell = cells[corners[0]]
        for p in any_cell.sub("pin"):
            f = p.attr("function")
            if f:
                funcs[p.args[0]] = f
    elif spec.function:
        funcs = {p.name: spec.function for p in spec.signal_pins if p.direction == "OUTPUT"}
    if funcs:
        L += ["## Function", ""] + [f"- `{o} = {f}`" for o, f in funcs.items()] + [""]
    # pins
    L += ["## Pins", "", "| pin | direction | capacitance fF" + (f" ({', '.join(corners)})" if corners else "")
          + " |", "|---|---|---|"]
    for p in spec.pins:
        caps = []
        for c in corners:
            g = cells[c].sub("pin", p.name)
            v = g[0].attr("capacitance") if g else None
            if v is not None:
                caps.append(f"{float(v) * 1000:.2f}")
        L.append(f"| {p.name} | {p.direction.lower() if p.use == 'SIGNAL' else p.use.lower()} | "
                 f"{' / '.join(caps) if caps else '-'} |")
    L.append("")
    L += ["## Schematic and layout", "", f"![schematic]({name}_sch.png)", "",
          f"![layout]({name}_layout.png)", ""]
    if not cells:
        L += ["## Timing and power", "", "Not characterised yet: the cell is not in lib/skerro_*.lib "
              "(run `skerro char " + name + "`).", ""]
    else:
        idx = cells[corners[0]]
        arc0 = None
        for p in idx.sub("pin"):
            for t in p.sub("timing"):
                for tb in t.groups:
                    i1, i2 = lib.indices(tb)
                    if len(i2) > LOAD_J and arc0 is None:
                        arc0 = (i1[SLEW_I], i2[LOAD_J])
        if arc0:
            L += ["## Delays", "",
                  f"At input slew {arc0[0]:g} ns and load {arc0[1] * 1000:g} fF (a point of the Liberty "
                  "table), 50 % to 50 %, in ps; output transition 20-80 % in brackets.", "",
                  "| arc | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
            rows = {}
            for c in corners:
                for p in cells[c].sub("pin"):
                    for t in p.sub("timing"):
                        tt = t.attr("timing_type", "combinational")
                        if tt.startswith(("setup", "hold", "recovery", "removal")):
                            continue
                        for e in ("rise", "fall"):
                            d = t.sub(f"cell_{e}")
                            if not d:
                                continue
                            tr = t.one(f"{e}_transition")
                            key = f"{t.attr('related_pin')} -> {p.args[0]} {e}"
                            rows.setdefault(key, {})[c] = (f"{_ps(lib.table(d[0])[SLEW_I][LOAD_J])} "
                                                           f"({_ps(lib.table(tr)[SLEW_I][LOAD_J])})")
            for k, v in rows.items():
                L.append(f"| {k} | " + " | ".join(v.get(c, "-") for c in corners) + " |")
            L.append("")
        cons = {}
        for c in corners:
            for p in cells[c].sub("pin"):
                for t in p.sub("timing"):
                    tt = t.attr("timing_type", "")
                    if not tt.startswith(("setup", "hold", "recovery", "removal")):
                        continue
                    for e in ("rise", "fall"):
                        g = t.sub(f"{e}_constraint")
                        if g:
                            i1, _ = lib.indices(g[0])
                            cons.setdefault(f"{tt} {p.args[0]} {e} vs {t.attr('related_pin')}", {})[c] = \
                                _ps(lib.table(g[0])[CSLEW_I][CSLEW_I])
        if cons:
            L += ["## Constraints", "", f"Both slews {i1[CSLEW_I]:g} ns, in ps.", "",
                  "| constraint | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
            for k, v in cons.items():
                L.append(f"| {k} | " + " | ".join(v.get(c, "-") for c in corners) + " |")
            L.append("")
        L += ["## Energy and leakage", "",
              "Internal energy per output edge at the same table point (fJ; the load's own C V^2 "
              "is not included), and the cell's leakage averaged over the states in the Liberty file.", "",
              "| | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        erows = {}
        for c in corners:
            for p in cells[c].sub("pin"):
                for ip in p.sub("internal_power"):
                    rel = ip.attr("related_pin")
                    for e in ("rise", "fall"):
                        g = ip.sub(f"{e}_power")
                        if not g:
                            continue
                        vals = lib.table(g[0])
                        if rel:
                            key = f"{rel} -> {p.args[0]} {e}"
                            v = vals[SLEW_I][LOAD_J]
                        else:
                            key = f"{p.args[0]} {e}, no output change" + (
                                f" ({ip.attr('when')})" if ip.attr("when") and len(ip.attr("when")) < 30 else "")
                            v = vals[0][SLEW_I]
                        erows.setdefault(key, {})[c] = f"{v * 1000:.2f}"
            erows.setdefault("leakage (nW)", {})[c] = f"{float(cells[c].attr('cell_leakage_power', 0)) / 1000:.3f}"
        for k, v in erows.items():
            L.append(f"| {k} | " + " | ".join(v.get(c, "-") for c in corners) + " |")
        L.append("")
    notes = spec.notes or {}
    if "K" in notes or "noise" in notes:
        L += ["## Domino figures", ""]
        if "K" in notes:
            k = notes["K"]
            if isinstance(k, dict):
                L += [f"- keeper ratio K ({w}): {v}" for w, v in k.items()]
            else:
                L.append(f"- keeper ratio K: {k}")
        if "noise" in notes:
            n = notes["noise"]
            if isinstance(n, dict):
                L += [f"- {w}: {v}" for w, v in n.items()]
            else:
                L.append(f"- noise: {n}")
        L.append("")
    from .noise.report import datasheet_lines     # domino cells: docs/noise.json, the last `skerro noise all`
    L += datasheet_lines(name)
    from .compare.library import datasheet_section  # its row of docs/compare.md (docs/compare.json)
    L += datasheet_section(name)
    L += ["---", "Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; "
          "characterisation method in docs/char.md.", ""]
    return "\n".join(L)


def generate(name: str) -> Path:
    """Write the page and its two pictures."""
    sch = schematic_png(name)
    lay = layout_png(name)
    for what, data in (("schematic", sch), ("layout", lay)):
        if len(data) > PNG_LIMIT:
            raise SkerroError(f"{name}: {what} picture is {len(data)} bytes, over {PNG_LIMIT}")
    text = datasheet_text(name)
    _write_atomic(sch_png_path(name), sch)
    _write_atomic(layout_png_path(name), lay)
    _write_atomic(md_path(name), text)
    return md_path(name)
