"""The domino family's measured table: `python -m skerro.domino_table`.

Measures, at one corner (typ unless told), every domino cell and the two
static references of the kit (ref_or8: 2 x sg13g2_or4_1 into sg13g2_or2_1;
ref_or16: 5 x sg13g2_or4_1), all extracted (the references as wired rows of
kit cells), through skerro.compare: one implementation of the bench, the
stimulus plans and the measurement (definitions in skerro/compare/functions.py).
Writes the table into docs/domino.md between its TABLE markers:

  * A->X: worst A rise to X rise (50 % to 50 %), evaluate phase, the input
    rising 2 ns after CLK (late inputs: a conditional keeper is already
    strong then);
  * CLK->X: CLK fall to X fall (precharge), and for the footed styles CLK
    rise to X rise with an input already high;
  * energy per clock cycle (8 ns: 2 ns precharge, 6 ns evaluate) at activity
    1 (one input rises and falls in the cycle) and 0 (no input moves), from
    the cell's supply; for the static references, the energy of one input's
    rise and fall;
  * area: the cell's width times the 3.78 um row;
  * hold: see holds().
"""
from __future__ import annotations

import argparse
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BUILD_DIR, template as T
from .errors import SkerroError
from .fsutil import write_atomic

DOMINOES = ["skr_dor8_sfld", "skr_dor8_ftd", "skr_dor8_ck", "skr_dor8_df", "skr_dor8_lck",
            "skr_dor16_sfld", "skr_dor16_df", "skr_dor16_lck"]
STATIC = ["ref_or8", "ref_or16"]
DOC = Path(__file__).resolve().parent.parent / "docs" / "domino.md"
BEGIN, END = "<!-- TABLE BEGIN (python -m skerro.domino_table) -->", "<!-- TABLE END -->"


def measure(corner_name: str = "typ", load: float = 10e-15) -> list[dict]:
    """One row per domino and static reference (skerro.compare's figures)."""
    from .compare.compare import measure_all
    from .compare.operands import resolve
    from .sim.corners import corner
    c = corner(corner_name)
    ops = []
    for fanin in (8, 16):
        ops += resolve([d for d in DOMINOES if f"_dor{fanin}_" in d] + [f"ref_or{fanin}"])[1]
    figs = measure_all(ops, [c], load)
    rows = []
    for o in ops:
        f = figs[(o.impl, c.name)]
        static = o.impl in STATIC
        rows.append(dict(cell=o.impl, style=(o.spec.notes or {}).get("style", "static"),
                         a_x=f.rise, clk_f=None if static else f.fall, clk_r=f.extra.get("clk_rise"),
                         e_sw=f.e_event, e_idle=None if static else f.e_idle, area=round(f.area, 2),
                         width=round(f.area / T.HEIGHT, 2)))
    return rows


def holds(names: list[str], jobs: int = 8) -> dict[str, dict[str, float]]:
    """Highest X (V) over the 10 us hold at 110 C, 1.2 V, per cell and model
    section: the one hold test, skerro.noise.measure.hold."""
    from .noise.measure import HOLD_LIBS, hold
    work = BUILD_DIR / "domino_table" / "hold"
    keys = [(n, lib) for n in names for lib in HOLD_LIBS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        vals = list(pool.map(lambda k: hold(k[0], k[1], work / f"{k[0]}_{k[1]}").xmax, keys))
    out: dict[str, dict[str, float]] = {}
    for (n, lib), v in zip(keys, vals):
        out.setdefault(n, {})[lib] = v
    return out


def _ps(v):
    return "–" if v is None else f"{v * 1e12:.0f}"


def _fj(v):
    return "–" if v is None else f"{v * 1e15:.1f}"


def table(rows: list[dict], corner_name: str, hold_v: dict | None = None) -> str:
    hold_v = hold_v or {}
    L = [f"Measured at {corner_name} (extracted netlists, inputs through sg13g2_buf_1, 10 fF on X; "
         "`python -m skerro.domino_table`):", "",
         "| cell | A→X rise ps | CLK↓→X↓ ps | CLK↑→X↑ ps | energy/cycle, 1 input rises fJ "
         "| energy/cycle, idle fJ | area µm² | X after 10 µs hold, 110 °C, tt / ff mV |",
         "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        h = hold_v.get(r["cell"])
        ht = "–" if not h else " / ".join(f"{h[lib] * 1e3:.0f}" for lib in ("mos_tt", "mos_ff"))
        L.append(f"| `{r['cell']}` | {_ps(r['a_x'])} | {_ps(r['clk_f'])} | {_ps(r['clk_r'])} | "
                 f"{_fj(r['e_sw'])} | {_fj(r['e_idle'])} | {r['width']:.2f} × 3.78 = {r['area']:.1f} | {ht} |")
    opts = sorted({r["option"] for r in rows if r.get("option")})
    for o in opts:
        L += ["", f"Run with `{o}` (ngspice stopped on 'timestep too small' with the bench's default): "
              + ", ".join(f"`{r['cell']}`" for r in rows if r.get("option") == o) + "."]
    L += ["", "Static references: rows of kit cells, wired and extracted like the cells (skerro.compare); "
          "energy of one input's rise and fall; no clock.  "
          "A clock cycle is 8 ns (2 ns precharge, 6 ns evaluate).  Hold: the highest X over "
          "10 µs of evaluate with every input low (a keeper that fails lets X rise to VDD)."]
    return "\n".join(L)


def write_doc(text: str, path: Path = DOC):
    doc = path.read_text()
    if BEGIN not in doc or END not in doc:
        raise SkerroError(f"{path}: no {BEGIN} ... {END} markers")
    a, rest = doc.split(BEGIN, 1)
    _, b = rest.split(END, 1)
    new = a + BEGIN + "\n" + text + "\n" + END + b
    write_atomic(path, new)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m skerro.domino_table")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--no-write", action="store_true", help="print only")
    a = ap.parse_args(argv)
    rows = measure(a.corner)
    text = table(rows, a.corner, holds(DOMINOES))
    print(text)
    if not a.no_write:
        write_doc(text)


if __name__ == "__main__":
    try:
        main()
    except SkerroError as e:
        raise SystemExit(f"error: {e}")
