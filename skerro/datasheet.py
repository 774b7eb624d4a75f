"""One-page datasheets: cells/<cell>/<cell>.md with its pictures.

Everything on the page is read from the library's own sources: the CellSpec
(summary, pins, notes such as the domino keeper ratio K), the model's truth or
state table (skerro.datasheet_tables), the LEF (size, pin labels), the
committed Liberty files lib/skerro_<corner>.lib (capacitances, delays at three
slew/load points, energies, leakage, every constraint group) and the drawings:
the pinout from the xschem symbol, a gate-level schematic with wires from the
CDL (skerro.datasheet_schematic), the generated layout drawn by KLayout's
LayoutView with the kit's layer properties (sg13g2.lyp) plus pin names and a
scale bar, and a small copy of the `skerro sim` waveforms.  `skerro datasheet` (and `make`) regenerates them; a test
checks that the committed pages are current.
"""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

from . import CELLS_DIR
from .cellspec import load
from .errors import SkerroError
from .fsutil import write_atomic as _write_atomic

CORNER_ORDER = ("typ", "slow", "fast")
LAYOUT_WIDTH, LAYOUT_HEIGHT = 640, 360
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
    """The cell's gates wired net by net, drawn from its CDL (skerro.datasheet_schematic)."""
    from .datasheet_schematic import schematic_png as draw
    return draw(name)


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
        from .datasheet_figures import label_layout
        from .lef import lef_path, parse_lef
        import klayout.db as kdb
        w, h = parse_lef(lef_path(name).read_text())[name].size
        m = 0.08 * max(w, h)        # room for the scale bar under the cell
        lv.resize(LAYOUT_WIDTH, LAYOUT_HEIGHT)
        lv.zoom_box(kdb.DBox(-m, -2.5 * m, w + m, h + m))
        vb = lv.box()               # what is drawn (the aspect ratio widens one side)
        out = Path(tmp) / "layout.png"
        lv.save_image(str(out), LAYOUT_WIDTH, LAYOUT_HEIGHT)
        return label_layout(out.read_bytes(), name, (vb.left, vb.bottom, vb.right, vb.top))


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


def _points(vals: list[list[float]]) -> list[float]:
    """Small, middle and large corner of a table (diagonal: slew and load grow together)."""
    n1, n2 = len(vals), len(vals[0])
    return [vals[round(k * (n1 - 1) / 2)][round(k * (n2 - 1) / 2)] for k in range(3)]


def _delay_lines(cells: dict, corners: list[str]) -> list[str]:
    from .char import liberty as lib
    rows: dict = {}
    idx = None
    for c in corners:
        for p in cells[c].sub("pin"):
            for t in p.sub("timing"):
                for e in ("rise", "fall"):
                    d = t.sub(f"cell_{e}")
                    tr = t.sub(f"{e}_transition")
                    if not d or not tr:
                        continue
                    i1, i2 = lib.indices(d[0])
                    if len(i1) < 3 or len(i2) < 3:
                        continue
                    idx = idx or (i1, i2)
                    key = f"{t.attr('related_pin')} -> {p.args[0]} {e}"
                    rows.setdefault(key, {})[c] = " / ".join(
                        f"{_ps(a)} ({_ps(b)})" for a, b in zip(_points(lib.table(d[0])), _points(lib.table(tr[0]))))
    if not rows:
        return []
    pts = [(idx[0][round(k * (len(idx[0]) - 1) / 2)], idx[1][round(k * (len(idx[1]) - 1) / 2)]) for k in range(3)]
    L = ["## Delays", "",
         "Delay 50 % to 50 % in ps, output transition in brackets, at three points of the Liberty table: "
         + ", ".join(f"{s:g} ns slew with {ld * 1000:g} fF" for s, ld in pts) + ".", "",
         "| arc | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    L += [f"| {k} | " + " | ".join(v.get(c, "-") for c in corners) + " |" for k, v in rows.items()]
    return L + [""]


def _constraint_lines(cells: dict, corners: list[str]) -> list[str]:
    """Every timing group carrying *_constraint tables (setup, hold, recovery, removal,
    min_pulse_width, non_seq_*...) and every min_pulse_width/min_period pin attribute."""
    from .char import liberty as lib
    cons: dict = {}
    for c in corners:
        for p in cells[c].sub("pin"):
            for k, v in p.attrs:
                if k.startswith(("min_pulse_width", "min_period")):
                    cons.setdefault(f"{k} {p.args[0]}", {})[c] = _ps(float(v))
            for t in p.sub("timing"):
                tt = t.attr("timing_type", "combinational")
                for g in t.groups:
                    if not g.kind.endswith("_constraint"):
                        continue
                    vals = lib.table(g) if g.cattr("values") is not None else None
                    if not vals:
                        continue
                    mid = vals[len(vals) // 2][len(vals[0]) // 2]
                    rel = t.attr("related_pin")
                    key = f"{tt} {p.args[0]} {g.kind.split('_')[0]}" + (f" vs {rel}" if rel and rel != p.args[0] else "")
                    cons.setdefault(key, {})[c] = _ps(mid)
            for g in p.sub("min_pulse_width"):
                for k, v in g.attrs:
                    cons.setdefault(f"min_pulse_width {p.args[0]} {k}", {})[c] = _ps(float(v))
    if not cons:
        return []
    L = ["## Constraints", "", "From the Liberty, in ps, at the middle of each constraint table "
         "(both slews mid-range).", "",
         "| constraint | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    L += [f"| {k} | " + " | ".join(v.get(c, "-") for c in corners) + " |" for k, v in cons.items()]
    return L + [""]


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
    pin_names = {p.name for p in spec.pins}
    funcs = {o: f for o, f in funcs.items()      # a latch's IQ is the Liberty's, not a pin: the state table says it
             if set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", f)) <= pin_names}
    if funcs:
        L += ["## Function", ""] + [f"- `{o} = {f}`" for o, f in funcs.items()] + [""]
    from .datasheet_tables import truth_lines
    L += truth_lines(name)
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
    L += ["## Pinout, schematic and layout", "", f"![pinout]({name}_pinout.png)", "",
          f"![schematic]({name}_sch.png)", "",
          "Schematic: the transistors grouped into gates (channel-connected, from the CDL), "
          "named INV, NANDk, NORk or by their n PMOS + m NMOS count; inputs blue, outputs red, one track per "
          "net, a dot where a wire joins it. Transistor sizes: the CDL.", "",
          f"![layout]({name}_layout.png)", "", "Layout to scale (bar 1 um), pin names from the LEF.", ""]
    if not cells:
        L += ["## Timing and power", "", "Not characterised yet: the cell is not in lib/skerro_*.lib "
              "(run `skerro char " + name + "`).", ""]
    else:
        L += _delay_lines(cells, corners)
        L += _constraint_lines(cells, corners)
        L += ["## Energy and leakage", "",
              "Internal energy per output edge at the same three points, small / middle / large (fJ; "
              "the load's own C V^2 is not included), and the cell's leakage averaged over the states "
              "in the Liberty file.", "",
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
                        else:
                            key = f"{p.args[0]} {e}, no output change" + (
                                f" ({ip.attr('when')})" if ip.attr("when") and len(ip.attr("when")) < 30 else "")
                        erows.setdefault(key, {})[c] = " / ".join(f"{v * 1000:.2f}" for v in _points(vals))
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
    L += ["## Waveforms", "", f"The cell's `skerro sim {name}` run at typ on the extracted netlist "
          "(inputs blue, outputs red with the model's value marked at each strobe, supply current below).", "",
          f"![waveforms]({name}_wave.png)", ""]
    from .noise.report import datasheet_lines     # domino cells: docs/noise.json, the last `skerro noise all`
    L += datasheet_lines(name)
    from .mc.report import datasheet_lines as mc_lines    # docs/mc.json, the last `skerro mc all`
    L += mc_lines(name)
    from .compare.library import datasheet_section  # its row of docs/compare.md (docs/compare.json)
    L += datasheet_section(name)
    L += ["---", "Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; "
          "characterisation method in docs/char.md.", ""]
    return "\n".join(L)


def pictures(name: str) -> list[tuple[Path, object]]:
    """(committed path, maker) of every picture on the page."""
    from . import datasheet_figures as F
    return [(F.pinout_png_path(name), F.pinout_png), (sch_png_path(name), schematic_png),
            (layout_png_path(name), layout_png), (F.wave_png_path(name), F.wave_png)]


def generate(name: str) -> Path:
    """Write the page and its pictures.

    The waveform picture is a copy of the plot a `skerro sim` run drew; where
    no run has drawn one yet (a fresh clone), the committed picture stays as it
    is, and tests/test_sim.py compares it with the plot of CI's own run."""
    from . import datasheet_figures as F
    made = []
    for path, make in pictures(name):
        if make is F.wave_png and not F.sim_png_source(name).is_file():
            if not path.is_file():
                raise SkerroError(f"{name}: no waveform picture: run 'skerro sim {name}' first")
            continue
        made.append((path, make(name)))
    for path, data in made:
        if len(data) > PNG_LIMIT:
            raise SkerroError(f"{name}: picture {path.name} is {len(data)} bytes, over {PNG_LIMIT}")
    text = datasheet_text(name)
    for path, data in made:
        if path == F.wave_png_path(name) and path.is_file() and F.wave_png_same(path.read_bytes(), data):
            continue        # the same waveforms: the committed picture stays (see F.WAVE_SAME_LEVEL)
        _write_atomic(path, data)
    _write_atomic(md_path(name), text)
    return md_path(name)
