"""Sizing sweep of the domino styles on extracted layouts: `skerro sweep`.

Each point is a domino cell with some of its devices resized (the devices the
style leaves free: precharge, keepers, foot, diode and mirror, comparator and
tail, output inverter; `skerro.domino.resized`).  For each point the cell's
own generator (skerro.layout.domino) draws the variant in the 3.78 um row; a
variant the row cannot hold is recorded as such, not drawn smaller.  The
layout is extracted with the library's klayout-pex settings (kpex's LVS
against the variant's CDL first, skerro.flow.pex.extract_layout) into
build/pex/<variant>/, then measured with the library's own benches:

* skerro.compare (typ, inputs through sg13g2_buf_1, 10 fF on X, one 8 ns
  clock cycle per event): A->X (worst input, rising 2 ns after CLK),
  precharge CLK fall -> X fall, energy per cycle with one input rising and
  idle -- the figures docs/domino.md and targets.toml use;
* skerro.noise (mos_tt, 1.2 V, 110 C; docs/noise.md): energy per cycle at
  1 GHz and at the column clock (A0 high in every evaluate), ANI with the
  pulse on A0 alone and on every input at both clocks, VIL (A0 alone / all);
* the hold test at mos_ff, 110 C (highest X over 10 us of evaluate with every
  input low; it holds below 10 % of VDD), and the supply current in evaluate
  at the kit's typ corner (bias = evaluate - precharge leakage).

`skerro sweep [CELLS] [--set DEV=W[xNF][lL],...] [--write]`: CELLS the
domino cells (default every one) at every point of GRID_TEXT; --set measures one
extra point of one cell instead; --write puts docs/sweep.csv, the table in
docs/sweep.md and docs/sweep.png (delay against ANI per style).  Each point's
row is cached in build/sweep/<variant>.json against its netlist and this
module.
"""
from __future__ import annotations

import csv
import hashlib
import io
import json
import re
from pathlib import Path

from . import BUILD_DIR, ROOT, template as T
from .cellspec import CellSpec, load
from .errors import SkerroError
from .fsutil import write_atomic

SWEEP_DIR = BUILD_DIR / "sweep"
DOC_CSV = ROOT / "docs" / "sweep.csv"
DOC_MD = ROOT / "docs" / "sweep.md"
DOC_PNG = ROOT / "docs" / "sweep.png"
BEGIN, END = "<!-- SWEEP BEGIN (skerro sweep --write) -->", "<!-- SWEEP END -->"
NOISE_LIB, NOISE_VDD, NOISE_TEMP = "mos_tt", 1.2, 110.0

# The sweep grid: per cell, the points (device -> size) measured besides the
# cell as committed ("base").  A size is {w, nf, l} of skerro.cellspec.Device
# (w per finger).  One factor at a time around the committed cell, then the
# combinations that the single factors pointed to.
GRID_TEXT: dict[str, list[str]] = {
    # precharge fingers, output inverter, keeper (K), input width
    # (the narrow-input points stretch sfld's delay toward the slow styles' for the
    # equal-delay table)
    "skr_dor8_sfld": ["PRE=0.88", "PRE=0.88x3", "INVN=0.58x2", "INVP=0.7x3", "INVP=0.88x4", "KEEP=0.3",
                      "KEEP=0.51", "IN=0.7", "IN=0.3", "IN=0.15", "IN=0.15,KEEP=0.51"],
    "skr_dor16_sfld": ["PRE=0.88x3", "INVP=0.88x4", "KEEP=0.3", "KEEP=0.51", "IN=0.7", "IN=0.3", "IN=0.15",
                       "IN=0.15,KEEP=0.51"],
    # ... and the foot
    "skr_dor8_ftd": ["PRE=0.88x3", "FOOT=0.96x1", "FOOT=0.96x1,PRE=0.88x3", "INVP=0.88x4", "KEEP=0.3"],
    # ... the conditional keeper (KL1-KL2) and the delay of CB (DN's length)
    "skr_dor8_ck": ["PRE=0.88", "KS=0.3", "KL1=0.5,KL2=0.5", "DN=0.15l0.5", "DN=0.15l2.0"],
    # ... diode, mirror (gates contacted on the node level: W <= 0.58), keeper
    "skr_dor8_df": ["PRE=0.88x4", "DIO=0.58", "MIR=0.58x4", "INVN=0.4", "KEEP=0.3l1.0", "KEEP=0.15l2.0"],
    "skr_dor16_df": ["PRE=0.88x5", "INVN=0.58x1", "INVN=0.58x2", "DIO=0.58", "MIR=0.58x6"],
    # comparator M4, loads M1/M2, M3 (the branch that draws the bias), N4's precharge M6-M7
    "skr_dor8_lck": ["M4=0.96x3", "INVN=0.58", "M2=0.15l1.0", "M6=0.88l0.3,M7=0.88", "M3=0.15l2.0",
                     "M1=0.15l2.0"],
    "skr_dor16_lck": ["M4=0.96x4", "INVN=0.58", "M3=0.15l2.0"],
}


def size_text(sizes: dict[str, dict]) -> str:
    """DEV=W[xNF][lL] joined by commas, devices sorted (the --set syntax)."""
    out = []
    for dev in sorted(sizes):
        s = sizes[dev]
        t = f"{dev}={s.get('w', '')}"
        if "nf" in s:
            t += f"x{s['nf']}"
        if "l" in s:
            t += f"l{s['l']}"
        out.append(t)
    return ",".join(out) or "base"


def parse_sizes(text: str) -> dict[str, dict]:
    """--set text -> sizes; one line of error on a bad item."""
    out: dict[str, dict] = {}
    for item in [t.strip() for t in text.split(",") if t.strip()]:
        m = re.fullmatch(r"([A-Z][A-Z0-9]*)=(\d*\.?\d+)?(?:x(\d+))?(?:l(\d*\.?\d+))?", item)
        if not m or not any(m.groups()[1:]):
            raise SkerroError(f"--set {item!r}: expected DEV=W[xNF][lL] (e.g. PRE=0.5x2, KEEP=0.15l1.0)")
        s = {}
        if m.group(2):
            s["w"] = float(m.group(2))
        if m.group(3):
            s["nf"] = int(m.group(3))
        if m.group(4):
            s["l"] = float(m.group(4))
        out[m.group(1)] = s
    return out


def variant_name(base: str, sizes: dict) -> str:
    if not sizes:
        return f"{base}__base"
    h = hashlib.sha256(size_text(sizes).encode()).hexdigest()[:8]
    return f"{base}__{h}"


def variant_spec(base: str, sizes: dict) -> CellSpec:
    from .domino import resized
    return resized(load(base).CELL, variant_name(base, sizes), sizes)


def cdl_text(spec: CellSpec) -> str:
    """The CDL the xschem export writes for a spec (the form skerro.schematic
    checks with check_cdl_matches_spec), written straight from the device table."""
    from .schematic import MODEL, um
    pins = [p.name for p in spec.pins]
    info = " ".join(f"{p.name}:{ {'INPUT': 'I', 'OUTPUT': 'O'}.get(p.direction, 'B')}" for p in spec.pins)
    L = [f".subckt {spec.name} {' '.join(pins)}", f"*.PININFO {info}"]
    for d in spec.devices:
        L.append(f"MM{d.name} {d.d} {d.g} {d.s} {d.bulk} {MODEL[d.kind]} w={um(d.w * d.nf)} "
                 f"l={um(d.l)} ng={d.nf} m=1")
    L.append(".ends")
    return "\n".join(L) + "\n"


def draw(base: str, spec: CellSpec):
    """The variant drawn by its cell's generator (a CellLayout); SkerroError if it does not fit."""
    from .layout.cell import CellLayout
    cl = CellLayout(spec)
    load(base).layout(cl)
    return cl


def _operand(spec: CellSpec, pex, width: float):
    from .compare.operands import Operand
    from .compare.references import Map

    class VariantOperand(Operand):
        def extract(self):
            return pex

        @property
        def area(self):
            return round(width * T.HEIGHT, 4)
    op = VariantOperand(spec.name, "skerro", spec.name, f"or{spec.notes['fanin']}", Map())
    op.__dict__["spec"] = spec
    return op


# What a cached row was measured with besides the netlist and the benches'
# code: raise it when measure_point measures differently (not for grid edits).
MEASURE_VERSION = "1"


def _key(spec: CellSpec, netlist_text: str) -> str:
    h = hashlib.sha256()
    h.update(netlist_text.encode())
    h.update(MEASURE_VERSION.encode())
    for part in ("compare/measure.py", "noise/bench.py", "noise/measure.py", "sim/bench.py"):
        h.update((ROOT / "skerro" / part).read_bytes())
    return h.hexdigest()


def measure_point(base: str, sizes: dict, force: bool = False, quick: bool = False) -> dict:
    """Draw, extract and measure one point; the row (cached in build/sweep)."""
    from .compare.measure import measure
    from .flow.pex import extract_layout, layout_bytes
    from .noise import bench as NB
    from .noise import measure as NM
    from .sim.corners import corner
    spec = variant_spec(base, sizes)
    name = spec.name
    n = spec.notes
    row = {"cell": base, "style": n["style"], "fanin": n["fanin"], "point": size_text(sizes),
           "variant": name, "K": max(n["K"].values())}
    try:
        cl = draw(base, spec)
    except SkerroError as e:
        row["error"] = f"layout: {e}"
        return row
    width = round(cl.width, 3)
    row.update(width_um=width, area_um2=round(width * T.HEIGHT, 2))
    cdl = cdl_text(spec)
    try:
        pex = extract_layout(spec, lambda: layout_bytes(cl.ly, name), cdl)
    except SkerroError as e:              # drawn but not the circuit (a generator limit)
        row["error"] = f"extraction: {str(e).split(': ', 1)[-1][:120]}"
        return row
    key = _key(spec, pex.netlist.read_text())
    cache = SWEEP_DIR / f"{name}.json"
    if not force and cache.is_file():
        old = json.loads(cache.read_text())
        if old.get("key") == key and (quick or "bias_ua" in old["row"]):
            return old["row"]
    run = SWEEP_DIR / "runs" / name
    f = measure(_operand(spec, pex, width), corner("typ"), 10e-15)
    ps = lambda v: None if v is None else round(v * 1e12, 1)
    fj = lambda v: None if v is None else round(v * 1e15, 2)
    row.update(a_x_ps=ps(f.rise), clk_x_ps=ps(f.fall), clk_rise_ps=ps(f.extra.get("clk_rise")),
               e_cycle_fj=fj(f.e_event), e_idle_fj=fj(f.e_idle))
    if quick:             # the compare figures alone (exploring)
        write_atomic(cache, json.dumps({"key": key, "row": row}, indent=1) + "\n")
        return row
    cond = NB.Cond(NOISE_LIB, NOISE_VDD, NOISE_TEMP)
    for clock, period in NB.clocks().items():
        c = NM.cycle(name, cond, period, run / f"cycle_{clock}", pex.netlist, spec)
        row[f"e_{clock}_fj"] = fj(c.e_switch)
        row[f"a0_x_{clock}_ps"] = ps(c.delay)
        for mode in ("one", "all"):
            a = NM.ani(name, cond, c, mode, run / f"ani_{clock}_{mode}", pex.netlist, spec)
            row[f"ani_{mode}_{clock}"] = None if a.ani is None else round(a.ani, 3)
    v, = NM.vil(name, NOISE_LIB, NOISE_TEMP, [NOISE_VDD], run / "vil", pex.netlist, spec)
    row.update(vil_one_mv=None if v.one is None else round(v.one * 1e3), vil_all_mv=None if v.all is None else round(v.all * 1e3))
    h = NM.hold(name, "mos_ff", run / "hold_ff", NOISE_VDD, NOISE_TEMP, pex.netlist, spec)
    row["hold_ff_mv"] = round(h.xmax * 1e3, 1)
    t = NM.hold(name, "mos_tt", run / "hold_typ", 1.2, 25.0, pex.netlist, spec)
    row["bias_ua"] = round(t.bias * 1e6, 3)
    write_atomic(cache, json.dumps({"key": key, "row": row}, indent=1) + "\n")
    return row


COLUMNS = ["cell", "style", "fanin", "point", "width_um", "area_um2", "K", "a_x_ps", "clk_x_ps", "clk_rise_ps",
           "e_cycle_fj", "e_idle_fj", "a0_x_1GHz_ps", "a0_x_column_ps", "e_1GHz_fj", "e_column_fj",
           "ani_one_1GHz", "ani_all_1GHz",
           "ani_one_column", "ani_all_column", "vil_one_mv", "vil_all_mv", "hold_ff_mv", "bias_ua", "error"]


def points(cells: list[str]) -> list[tuple[str, dict]]:
    out = []
    for c in cells:
        out.append((c, {}))
        out += [(c, parse_sizes(p)) for p in GRID_TEXT.get(c, [])]
    return out


def run(todo: list[tuple[str, dict]], progress=None, force: bool = False, quick: bool = False) -> list[dict]:
    from .pool import parallel_map
    keys = [f"{c} {size_text(s)}" for c, s in todo]
    by = dict(zip(keys, todo))
    res = parallel_map(lambda k: measure_point(*by[k], force=force, quick=quick), keys, "measured", progress)
    return [res[k] for k in keys]


def csv_text(rows: list[dict]) -> str:
    buf = io.StringIO()
    w = csv.DictWriter(buf, COLUMNS, extrasaction="ignore", lineterminator="\n")
    w.writeheader()
    for r in rows:
        w.writerow({k: ("" if r.get(k) is None else r.get(k)) for k in COLUMNS})
    return buf.getvalue()


def _v(x, fmt="{:g}"):
    return "–" if x is None or x == "" else fmt.format(x)


def markdown(rows: list[dict]) -> str:
    L = ["| cell | point | area µm² | K | A→X ps | CLK↓→X↓ ps | energy/cycle fJ (typ, 8 ns) | "
         "1 GHz / column fJ | ANI one / all, 1 GHz | ANI one / all, column | VIL one / all mV | "
         "hold ff mV | bias µA |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if r.get("error"):
            L.append(f"| `{r['cell']}` | `{r['point']}` | {r['error']} |||||||||||")
            continue
        L.append(f"| `{r['cell']}` | `{r['point']}` | {_v(r.get('area_um2'))} | {_v(r['K'], '{:.3f}')} | "
                 f"{_v(r.get('a_x_ps'))} | {_v(r.get('clk_x_ps'))} | {_v(r.get('e_cycle_fj'))} | "
                 f"{_v(r.get('e_1GHz_fj'))} / {_v(r.get('e_column_fj'))} | "
                 f"{_v(r.get('ani_one_1GHz'))} / {_v(r.get('ani_all_1GHz'))} | "
                 f"{_v(r.get('ani_one_column'))} / {_v(r.get('ani_all_column'))} | "
                 f"{_v(r.get('vil_one_mv'))} / {_v(r.get('vil_all_mv'))} | {_v(r.get('hold_ff_mv'))} | "
                 f"{_v(r.get('bias_ua'))} |")
    return "\n".join(L)


def plot(rows: list[dict], path: Path = DOC_PNG) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.8), sharey=True)
    marks = {"sfld": "o", "ftd": "s", "ck": "^", "df": "D", "lck": "v"}
    for ax, fanin in zip(axes, (8, 16)):
        for style, m in marks.items():
            pts = [(r["a_x_ps"], r["ani_one_1GHz"]) for r in rows
                   if r.get("fanin") == fanin and r.get("style") == style and r.get("a_x_ps")
                   and r.get("ani_one_1GHz") is not None]
            if pts:
                xs, ys = zip(*sorted(pts))
                ax.plot(xs, ys, m, label=style, alpha=0.8)
        ax.set_title(f"OR{fanin}")
        ax.set_xlabel("A→X ps (typ, 10 fF)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
    axes[0].set_ylabel("ANI, A0 alone (1 GHz, mos_tt 1.2 V 110 °C)")
    fig.suptitle("skerro sweep: delay against noise immunity, every point", fontsize=10)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=90)
    plt.close(fig)
    write_atomic(path, buf.getvalue())
    return path


def _replace(doc: str, begin: str, end: str, text: str) -> str:
    if begin not in doc or end not in doc:
        raise SkerroError(f"{DOC_MD}: no {begin} ... {end} markers")
    a, rest = doc.split(begin, 1)
    _, b = rest.split(end, 1)
    return a + begin + "\n" + text + "\n" + end + b


def write_docs(rows: list[dict]):
    from .domino_equal import BEGIN as EQ_BEGIN, END as EQ_END, table as equal_table
    write_atomic(DOC_CSV, csv_text(rows))
    doc = _replace(DOC_MD.read_text(), BEGIN, END, markdown(rows))
    doc = _replace(doc, EQ_BEGIN, EQ_END, equal_table(read_csv(DOC_CSV)))
    write_atomic(DOC_MD, doc)
    plot(rows)


def check_current(rows: list[dict] | None = None, doc: Path = DOC_MD) -> list[str]:
    """Why the committed sweep results are not those of today's cells ([] when
    they are): each cell's `base` row must carry its area and K, and the two
    tables in docs/sweep.md must be the rendering of the CSV."""
    from .build import build_layout
    from .domino_equal import BEGIN as EQ_BEGIN, END as EQ_END, table as equal_table
    from .noise import domino_cells
    rows = read_csv() if rows is None else rows
    out = []
    for c in domino_cells():
        base = [r for r in rows if r["cell"] == c and r["point"] == "base"]
        if not base:
            out.append(f"{c}: no base row in {DOC_CSV.name}: run 'skerro sweep --write'")
            continue
        area = round(build_layout(c).width * T.HEIGHT, 2)
        k = max(load(c).CELL.notes["K"].values())
        if abs(base[0]["area_um2"] - area) > 0.005 or abs(base[0]["K"] - k) > 1e-4:
            out.append(f"{c}: the sweep's base row (area {base[0]['area_um2']}, K {base[0]['K']}) is not the "
                       f"cell as committed (area {area}, K {k}): run 'skerro sweep --write'")
    text = doc.read_text()
    for b, e, want in ((BEGIN, END, markdown(rows)), (EQ_BEGIN, EQ_END, equal_table(rows))):
        if b not in text or e not in text:
            out.append(f"{doc.name}: no {b} markers")
        elif text.split(b, 1)[1].split(e, 1)[0].strip("\n") != want:
            out.append(f"{doc.name}: the table after {b} is not the rendering of {DOC_CSV.name}")
    return out


def read_csv(path: Path = DOC_CSV) -> list[dict]:
    """The committed sweep rows, numbers as numbers."""
    out = []
    with open(path, newline="") as fh:
        for r in csv.DictReader(fh):
            row = {}
            for k, v in r.items():
                if v == "":
                    row[k] = None
                    continue
                try:
                    row[k] = int(v) if re.fullmatch(r"-?\d+", v) else float(v)
                except ValueError:
                    row[k] = v
            out.append(row)
    return out


def todo_list(cells_text: str = "all", sizes_text: str | None = None) -> list[tuple[str, dict]]:
    """The points asked for, checked before anything runs (one line per fault)."""
    from .cellspec import select
    from .noise import domino_cells, is_domino
    cells = domino_cells() if cells_text == "all" else select(cells_text)
    for c in cells:
        if not is_domino(c):
            raise SkerroError(f"{c} is not a domino cell: the sweep is for the domino cells "
                              f"({', '.join(domino_cells())})")
    if sizes_text is None:
        return points(cells)
    out = []
    for c in cells:
        for t in sizes_text.split(";"):
            sizes = parse_sizes(t)
            variant_spec(c, sizes)            # an unknown device is one line, here
            out.append((c, sizes))
    return out


def sweep(cells_text: str = "all", sizes_text: str | None = None, write: bool = False,
          quick: bool = False, force: bool = False, progress=None) -> list[dict]:
    """`skerro sweep`: measure the points, print-ready rows; --write the docs (full figures only)."""
    if write and (quick or sizes_text is not None or cells_text != "all"):
        raise SkerroError("--write needs the whole grid with every figure (no --set, --quick or cell list)")
    todo = todo_list(cells_text, sizes_text)
    rows = run(todo, progress, force, quick)
    if write:
        write_docs(rows)
    return rows


def main(argv=None):
    import argparse
    import sys
    ap = argparse.ArgumentParser(prog="python -m skerro.domino_sweep")
    ap.add_argument("cells", nargs="?", default="all")
    ap.add_argument("--set", dest="sizes", default=None)
    ap.add_argument("--write", action="store_true")
    ap.add_argument("--force", action="store_true")
    ap.add_argument("--quick", action="store_true", help="delay and energy only (skerro.compare)")
    a = ap.parse_args(argv)
    rows = sweep(a.cells, a.sizes, a.write, a.quick, a.force, lambda m: print(m, file=sys.stderr, flush=True))
    print(markdown(rows))


if __name__ == "__main__":
    try:
        main()
    except SkerroError as e:
        raise SystemExit(f"error: {e}")
