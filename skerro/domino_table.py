"""The domino family's measured table: `python -m skerro.domino_table`.

Runs, in one go at one corner (typ unless told), every domino cell's
extracted netlist and two static references built from kit cells through
skerro.sim's bench (inputs through sg13g2_buf_1, 10 fF on X), and writes the
table into docs/domino.md between its TABLE markers:

  * A->X: worst A rise to X rise (50 % to 50 %) over the inputs, evaluate
    phase, the input rising 2 ns after CLK (late inputs: a conditional
    keeper is already strong then);
  * CLK->X: CLK fall to X fall (precharge), and for the footed styles CLK
    rise to X rise with an input already high;
  * energy per clock cycle (8 ns: 2 ns precharge, 6 ns evaluate), at
    activity 1 (one input rises in the cycle, X switches) and at activity 0
    (no input moves); for the static references, the energy of one input's
    rise and fall;
  * area: the cell's width times the 3.78 um row.

The static references are sg13g2_or4_1 x2 into sg13g2_or2_1 (OR8) and
sg13g2_or4_1 x4 into sg13g2_or4_1 (OR16), as netlists of the kit's cells.

ngspice stops some of the bench's transients (16-input cells, some cells at
the slow corner) with "timestep too small"; such a run is repeated with
`.option reltol=1e-4`, then `.option trtol=1` (RETRIES), and the table says
which option a row needed.
"""
from __future__ import annotations

import argparse
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BUILD_DIR, template as T
from .cellspec import CellSpec, Pin, SUPPLY_PINS, load as load_cell
from .errors import SkerroError

DOMINOES = ["skr_dor8_sfld", "skr_dor8_ftd", "skr_dor8_ck", "skr_dor8_df", "skr_dor8_lck",
            "skr_dor16_sfld", "skr_dor16_df", "skr_dor16_lck"]
DOC = Path(__file__).resolve().parent.parent / "docs" / "domino.md"
BEGIN, END = "<!-- TABLE BEGIN (python -m skerro.domino_table) -->", "<!-- TABLE END -->"

KIT_W = {"sg13g2_or4_1": 3.84, "sg13g2_or2_1": 2.40}     # widths from the kit's LEF (um)
STATIC = {
    "ref_or8_static": (8, [("u0", "sg13g2_or4_1", "n0", ["A0", "A1", "A2", "A3"]),
                           ("u1", "sg13g2_or4_1", "n1", ["A4", "A5", "A6", "A7"]),
                           ("u2", "sg13g2_or2_1", "X", ["n0", "n1"])]),
    "ref_or16_static": (16, [(f"u{k}", "sg13g2_or4_1", f"n{k}", [f"A{4 * k + j}" for j in range(4)])
                             for k in range(4)]
                        + [("u4", "sg13g2_or4_1", "X", ["n0", "n1", "n2", "n3"])]),
}


def _static_spec(name: str) -> CellSpec:
    n = STATIC[name][0]
    return CellSpec(name=name, summary=f"static OR{n} from kit cells",
                    pins=[Pin(f"A{k}", "INPUT") for k in range(n)] + [Pin("X", "OUTPUT")] + SUPPLY_PINS,
                    devices=[], function=" | ".join(f"A{k}" for k in range(n)))


def _static_netlist(name: str, path: Path) -> Path:
    n, insts = STATIC[name]
    ports = [f"A{k}" for k in range(n)] + ["X", "VDD", "VSS"]
    L = [f".subckt {name} {' '.join(ports)}"]
    for inst, cell, out, ins in insts:
        L.append(f"X{inst} {out} {' '.join(ins)} VDD VSS {cell}")
    L += [".ends", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))
    return path


def _static_area(name: str) -> float:
    return round(sum(KIT_W[c] for _, c, _, _ in STATIC[name][1]) * T.HEIGHT, 2)


def _static_vectors(spec: CellSpec):
    from .sim.vectors import SimVector, expect
    ins = [p.name for p in spec.signal_pins if p.direction == "INPUT"]
    seq = [{n: "0" for n in ins}]
    for n in ins:
        seq += [{**seq[0], n: "1"}, dict(seq[0])]
    return expect(spec, [SimVector(i, v) for i, v in enumerate(seq)])


_OPTION = threading.local()      # the option line of this thread's next deck
RETRIES = ("", ".option reltol=1e-4", ".option trtol=1")


def _patch_bench():
    """Let `_OPTION['line']` be added to every deck skerro.sim.bench writes."""
    from .sim import bench as B
    if getattr(B.write_deck, "_domino_table", False):
        return
    orig = B.write_deck

    def write_deck(*a, **k):
        path = orig(*a, **k)
        line = getattr(_OPTION, "line", "")
        if line:
            text = path.read_text()
            path.write_text(text.replace("\n.tran ", f"\n{line}\n.tran ", 1))
        return path
    write_deck._domino_table = True
    B.write_deck = write_deck


def _with_retries(fn):
    """Run fn(); on ngspice's "timestep too small", again with each of RETRIES
    (the bench's transient stops on some 16-input and slow-corner decks)."""
    last = None
    for opt in RETRIES:
        _OPTION.line = opt
        try:
            return fn(), opt
        except SkerroError as e:
            if "imestep too small" not in str(e):
                raise
            last = e
        finally:
            _OPTION.line = ""
    raise last


def measure(corner_name: str = "typ", load: float = 10e-15, jobs: int = 8) -> list[dict]:
    from .build import build_layout
    from .flow.pex import extract
    from .sim.corners import corner
    from .sim.run import cell_vectors, simulate_netlist
    _patch_bench()
    c = corner(corner_name)
    work = BUILD_DIR / "domino_table" / c.name

    def one(name):
        if name in STATIC:
            spec = _static_spec(name)
            net = _static_netlist(name, work / f"{name}.spice")
            res, opt = _with_retries(lambda: simulate_netlist(spec, net, c, load, work / name,
                                                              _static_vectors(spec), plot=False))
            area = _static_area(name)
        else:
            spec = load_cell(name).CELL
            netlist, vecs = extract(name).netlist, cell_vectors(spec)
            res, opt = _with_retries(lambda: simulate_netlist(spec, netlist, c, load, work / name,
                                                              vecs, plot=False))
            area = round(build_layout(name).width * T.HEIGHT, 2)
        return name, spec, res, area, opt

    names = DOMINOES + list(STATIC)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, names))
    rows = []
    for name, spec, res, area, opt in results:
        if not res.ok:
            raise SkerroError(f"{name} at {c.name}: {res.problems[0]}")
        arcs = res.arcs
        a_x = arcs.get("A↑->X↑", {}).get("worst")
        clk_f = arcs.get("CLK↓->X↓", {}).get("worst")
        clk_r = None
        for v in res.vectors:                   # CLK rise with an input already high
            for arc, d in v.delays.values():
                if arc == "CLK↑->X↑":
                    clk_r = max(clk_r or 0, d)
        cyc = res.cycles
        e_sw = next((e for k, e in cyc.items() if k.startswith("switching")), None)
        e_idle = next((e for k, e in cyc.items() if k.startswith("idle")), None)
        if name in STATIC:
            n = STATIC[name][0]
            e_sw = sum(cyc.values()) / n        # one input's rise and fall
        rows.append(dict(cell=name, style=(spec.notes or {}).get("style", "static"),
                         a_x=a_x, clk_f=clk_f, clk_r=clk_r, e_sw=e_sw, e_idle=e_idle, area=area,
                         width=round(area / T.HEIGHT, 2), option=opt))
    return rows


HOLD_TIME = 10e-6        # s, with every input low and CLK high
HOLD_TEMP = 110.0        # deg C
HOLD_LIBS = ("mos_tt", "mos_ff")


def hold(name: str, lib: str, run_dir: Path) -> float:
    """Highest X (V) over HOLD_TIME of evaluate with every input low, at
    HOLD_TEMP, 1.2 V, on the extracted netlist (the keeper's job)."""
    from .flow.pex import extract
    from .sim.corners import Corner, model_lines, prepare_run_dir, run_ngspice, stdcell_spice
    spec = load_cell(name).CELL
    c = Corner(f"hold_{lib}", lib, 1.2, HOLD_TEMP, "")
    net = extract(name).netlist
    prepare_run_dir(run_dir)
    pins = []
    for p in spec.pins:
        pins.append({"POWER": "vdd", "GROUND": "0"}.get(p.use, p.name))
    L = [f"* {name}: hold {HOLD_TIME * 1e6:g} us, inputs low, {lib} {HOLD_TEMP:g} C",
         f".include {stdcell_spice()}", f".include {Path(net).resolve()}", *model_lines(c),
         "Vdd vdd 0 1.2", "Vclk clks 0 PWL(0 0 1n 0 1.05n 1.2)",
         "Xclk CLK clks vdd 0 sg13g2_buf_1"]
    for p in spec.signal_pins:
        if p.direction == "INPUT" and p.name != "CLK":
            L.append(f"Xd_{p.name} {p.name} 0 vdd 0 sg13g2_buf_1")
    L += ["xdut " + " ".join(pins) + f" {name}", "Cl X 0 10f",
          f".tran 5n {HOLD_TIME + 1.1e-6:g}",
          ".meas tran xmax max v(X) from=1.2n",
          ".end", ""]
    deck = Path(run_dir) / "hold.cir"
    deck.write_text("\n".join(L))
    text = run_ngspice(deck).read_text(errors="replace")
    m = re.search(r"xmax\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        raise SkerroError(f"{name}: hold run printed no result ({deck})")
    return float(m.group(1))


def holds(names: list[str], jobs: int = 8) -> dict[str, dict[str, float]]:
    work = BUILD_DIR / "domino_table" / "hold"
    keys = [(n, lib) for n in names for lib in HOLD_LIBS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        vals = list(pool.map(lambda k: hold(k[0], k[1], work / f"{k[0]}_{k[1]}"), keys))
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
        ht = "–" if not h else " / ".join(f"{h[lib] * 1e3:.0f}" for lib in HOLD_LIBS)
        L.append(f"| `{r['cell']}` | {_ps(r['a_x'])} | {_ps(r['clk_f'])} | {_ps(r['clk_r'])} | "
                 f"{_fj(r['e_sw'])} | {_fj(r['e_idle'])} | {r['width']:.2f} × 3.78 = {r['area']:.1f} | {ht} |")
    opts = sorted({r["option"] for r in rows if r.get("option")})
    for o in opts:
        L += ["", f"Run with `{o}` (ngspice stopped on 'timestep too small' with the bench's default): "
              + ", ".join(f"`{r['cell']}`" for r in rows if r.get("option") == o) + "."]
    L += ["", "Static references: energy of one input's rise and fall; no clock.  "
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
    tmp = path.with_suffix(".tmp")
    tmp.write_text(new)
    tmp.replace(path)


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
