"""The datasheet's drawn pictures: pinout from the xschem symbol, pin labels and
a scale bar on the layout picture, and a small copy of the `skerro sim` waveforms.

The pinout is drawn with matplotlib from the symbol's own L/P/B/T lines (the
file the flow's schematic tools read), so the picture cannot disagree with it.
"""
from __future__ import annotations

import io
import re
from pathlib import Path

from . import CELLS_DIR
from .errors import SkerroError

PINOUT_DPI = 100
WAVE_WIDTH = 800            # px: the sim's 1260 px plot, scaled down
WAVE_COLOURS = 32           # traces are a handful of flat colours
SIM_CORNER = "typ"
SCALE_BAR_UM = 1.0


def pinout_png_path(name: str) -> Path:
    return CELLS_DIR / name / f"{name}_pinout.png"


def wave_png_path(name: str) -> Path:
    return CELLS_DIR / name / f"{name}_wave.png"


def sim_png_source(name: str) -> Path:
    """The waveform picture `skerro sim CELL` writes (typ corner)."""
    from .sim.run import SIM_DIR
    return SIM_DIR / name / f"{name}_{SIM_CORNER}.png"


def _font(size: int):
    from matplotlib import font_manager
    from PIL import ImageFont
    return ImageFont.truetype(font_manager.findfont("DejaVu Sans"), size)


def _palette(im, colors: int = 64) -> bytes:
    from PIL import Image
    im = im.convert("RGB").quantize(colors=colors, method=Image.Quantize.MEDIANCUT)
    out = io.BytesIO()
    im.save(out, format="PNG", optimize=True)
    return out.getvalue()


# ---------------------------------------------------------------------------
# Pinout
# ---------------------------------------------------------------------------

_NUM = r"(-?[\d.]+(?:e-?\d+)?)"


def parse_symbol(text: str) -> dict:
    """Lines, polygons, pins (name, dir, centre) and texts of an xschem .sym."""
    out = {"lines": [], "polys": [], "pins": [], "texts": []}
    for ln in text.splitlines():
        if ln.startswith("L "):
            f = ln.split()
            out["lines"].append(tuple(float(v) for v in f[2:6]))
        elif ln.startswith("P "):
            f = ln.split()
            n = int(f[2])
            xy = [float(v) for v in f[3:3 + 2 * n]]
            out["polys"].append(list(zip(xy[0::2], xy[1::2])))
        elif ln.startswith("B "):
            f = ln.split()
            x0, y0, x1, y1 = (float(v) for v in f[2:6])
            m = re.search(r"name=(\S+)", ln)
            d = re.search(r"dir=(\w+)", ln)
            if m:
                out["pins"].append((m.group(1).rstrip("}"), d.group(1) if d else "", (x0 + x1) / 2, (y0 + y1) / 2))
        elif ln.startswith("T "):
            m = re.match(r"T \{([^}]*)\}\s+" + r"\s+".join([_NUM] * 6), ln)
            if m:
                out["texts"].append((m.group(1), *(float(v) for v in m.groups()[1:])))
    return out


def pinout_png(name: str) -> bytes:
    from matplotlib.figure import Figure
    p = CELLS_DIR / name / f"{name}.sym"
    if not p.is_file():
        raise SkerroError(f"{name}: no symbol {p}")
    s = parse_symbol(p.read_text())
    if not s["pins"]:
        raise SkerroError(f"{name}: symbol {p} has no pins")
    xs = [x for ln in s["lines"] for x in ln[0::2]] + [x for pl in s["polys"] for x, _ in pl]
    ys = [y for ln in s["lines"] for y in ln[1::2]] + [y for pl in s["polys"] for _, y in pl]
    w, h = max(xs) - min(xs), max(ys) - min(ys)
    fig = Figure(figsize=(max(2.5, w / 75), max(1.2, h / 75 + 0.4)))
    ax = fig.add_axes((0, 0, 1, 1))
    for x0, y0, x1, y1 in s["lines"]:
        ax.plot([x0, x1], [-y0, -y1], color="k", lw=1.2)
    for pl in s["polys"]:
        ax.plot([x for x, _ in pl], [-y for _, y in pl], color="k", lw=1.5)
    for pname, d, x, y in s["pins"]:
        ax.plot([x], [-y], "s", ms=3, color="tab:red" if d == "out" else "tab:blue" if d == "in" else "0.4")
    for text, x, y, rot, mirror, hs, _vs in s["texts"]:
        if text == "@name":
            continue
        text = name if text == "@symname" else text
        ax.text(x, -y - 6, text, ha="right" if mirror else "left", va="center",
                fontsize=11 if hs >= 0.3 else 8, rotation=rot * 90)
    ax.set_xlim(min(xs) - 10, max(xs) + 10)
    ax.set_ylim(-max(ys) - 12, -min(ys) + 12)
    ax.set_aspect("equal")
    ax.axis("off")
    buf = io.BytesIO()
    # no date or software tag: the bytes depend only on the symbol
    fig.savefig(buf, format="png", dpi=PINOUT_DPI, facecolor="white", metadata={"Software": None})
    from PIL import Image
    return _palette(Image.open(buf))


# ---------------------------------------------------------------------------
# Layout labels and scale
# ---------------------------------------------------------------------------

def label_layout(png: bytes, name: str, view_box) -> bytes:
    """Pin names (from the LEF) and a scale bar drawn over a KLayout picture of `view_box` (um)."""
    from PIL import Image, ImageDraw
    from .lef import lef_path, parse_lef
    im = Image.open(io.BytesIO(png)).convert("RGB")
    W, H = im.size
    x0, y0, x1, y1 = view_box
    sx, sy = W / (x1 - x0), H / (y1 - y0)

    def px(x, y):
        return (x - x0) * sx, H - (y - y0) * sy

    d = ImageDraw.Draw(im)
    font = _font(14)
    macro = parse_lef(lef_path(name).read_text())[name]
    for pin in macro.pins.values():
        if pin.use.upper() in ("POWER", "GROUND"):
            cx, cy = px(0.25, macro.size[1] - 0.25 if pin.use.upper() == "POWER" else 0.25)
            anchor = "lm"
        else:
            if not pin.rects:
                continue
            r = max(pin.rects, key=lambda r: (r[3] - r[1]) * (r[4] - r[2]))
            cx, cy = px((r[1] + r[3]) / 2, (r[2] + r[4]) / 2)
            anchor = "mm"
        box = d.textbbox((cx, cy), pin.name, font=font, anchor=anchor)
        d.rectangle((box[0] - 2, box[1] - 1, box[2] + 2, box[3] + 1), fill="white", outline="black")
        d.text((cx, cy), pin.name, fill="black", font=font, anchor=anchor)
    # scale bar under the cell's left edge
    bx, by = px(0.0, 0.0)
    L = SCALE_BAR_UM * sx
    by = min(H - 8, by + 14)
    d.line((bx, by, bx + L, by), fill="black", width=3)
    for e in (bx, bx + L):
        d.line((e, by - 5, e, by + 5), fill="black", width=2)
    d.text((bx + L + 6, by), f"{SCALE_BAR_UM:g} µm", fill="black", font=_font(12), anchor="lm")
    return _palette(im)


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

# The waveform picture is drawn from an ngspice run on the extracted netlist, and
# klayout-pex does not give one netlist for one layout: from the same GDS it
# splits a few coupling capacitances otherwise between two nodes from one run to
# the next (skr_cntbit_x1: 0.0002 fF of 0.037 fF), which moves ngspice's time
# steps and with them a handful of anti-aliased pixels at the glitches of inner
# nodes (measured: 4 pixels of 645,840 changed, by at most 26 of 255 levels).
# A picture counts as the same when at most WAVE_SAME_PIXELS pixels differ by
# more than WAVE_SAME_LEVEL; a trace that moves, a strip added or lost, or the
# damaged copy in tests/test_sim.py (a ninth of the picture painted over) is
# thousands of pixels.
WAVE_SAME_LEVEL = 48
WAVE_SAME_PIXELS = 200


def wave_png_changed_pixels(a: bytes, b: bytes) -> int:
    """Pixels of two waveform pictures that differ by more than WAVE_SAME_LEVEL
    (every pixel when their sizes differ)."""
    import io
    import numpy as np
    from PIL import Image
    ia, ib = (np.asarray(Image.open(io.BytesIO(x)).convert("RGB")).astype(int) for x in (a, b))
    if ia.shape != ib.shape:
        return max(ia.shape[0] * ia.shape[1], ib.shape[0] * ib.shape[1])
    return int((np.abs(ia - ib).max(axis=2) > WAVE_SAME_LEVEL).sum())


def wave_png_same(a: bytes, b: bytes) -> bool:
    return a == b or wave_png_changed_pixels(a, b) <= WAVE_SAME_PIXELS


def wave_png(name: str) -> bytes:
    """A small copy of the waveforms `skerro sim CELL` drew (typ corner)."""
    from PIL import Image
    src = sim_png_source(name)
    if not src.is_file():
        raise SkerroError(f"{name}: no waveform picture {src}: run 'skerro sim {name}'")
    from .datasheet import PNG_LIMIT
    im = Image.open(src).convert("RGB")
    for width, colours in ((WAVE_WIDTH, WAVE_COLOURS), (WAVE_WIDTH, 16), (640, 16), (520, 16)):
        # busy plots (many strips, long walks) get narrower until they fit the size rule
        h = round(im.size[1] * width / im.size[0])
        data = _palette(im.resize((width, h), Image.Resampling.LANCZOS), colours)
        if len(data) <= PNG_LIMIT:
            break
    return data
