"""xschem views of a cell: schematic (.sch), symbol (.sym) and LVS netlist (.cdl).

The .sch is written once from the CellSpec device table and then committed as
the source of truth; the .sym and .cdl are always produced by xschem itself
from it (never hand-written), so the CDL used by LVS is what the schematic says.
`check_cdl_matches_spec` closes the loop: it compares the CDL with the spec.
"""
from __future__ import annotations

import itertools
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import CELLS_DIR
from .cellspec import CellSpec, load
from .errors import SkerroError
from .fsutil import write_atomic as _atomic_write
from .pool import run_tool

PDK = "ihp-sg13g2"
MODEL = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
PIN_SYM = {"INPUT": "ipin.sym", "OUTPUT": "opin.sym", "INOUT": "iopin.sym"}
# Version header of xschem 3.4.x files; file_version 1.2 is read by 3.4.4 and later.
HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"
PER_ROW = 6  # devices per schematic row, to keep wide cells readable
TIMEOUT = 60  # s; xschem exports a cell in well under a second


def rcfile() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SkerroError("PDK_ROOT is not set: cannot find the IHP SG13G2 xschemrc")
    rc = Path(root) / PDK / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise SkerroError(f"xschemrc not found at {rc}")
    return rc


def um(x: float) -> str:
    """Micrometre value as xschem/CDL text: 1.16 -> '1.16u' (3 decimals are the kit grid)."""
    return f"{round(x, 3):g}u"


# ---------------------------------------------------------------- schematic
def sch_text(spec: CellSpec) -> str:
    """The schematic as text: one column per device (PMOS on top, NMOS below),
    every terminal tied to a short wire ending in a lab_pin net label; the
    cell pins in a column on the left in spec order (xschem orders the
    .subckt ports by pin-instance order, so this order is what LVS sees)."""
    out = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    wires, insts = [], []
    n_lab = itertools.count(1)

    def label(x, y, net, right):
        # lab_pin's text sits left of its pin; flip it for labels to the right.
        insts.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} "
                     f"{{name=l{next(n_lab)} sig_type=std_logic lab={net}}}\n")

    for i, p in enumerate(spec.pins):
        x, y = -200, i * 40
        insts.append(f"C {{{PIN_SYM[p.direction]}}} {x} {y} 0 0 "
                     f"{{name=p{i + 1} lab={p.name}}}\n")

    cols = {"p": 0, "n": 0}
    for d in spec.devices:
        # Symbol pin offsets: G (-20,0), B (20,0); the NMOS has D on top (20,-30)
        # and S below (20,30), the PMOS the other way round (S on top, at VDD side).
        # At most PER_ROW devices a row; extra PMOS rows grow upwards, NMOS rows downwards.
        r, c = divmod(cols[d.kind], PER_ROW)
        x, y = 280 * c, (-200 * r if d.kind == "p" else 200 + 200 * r)
        cols[d.kind] += 1
        top, bot = (d.d, d.s) if d.kind == "n" else (d.s, d.d)
        for (px, py), net, dx in (((-20, 0), d.g, -40), ((20, -30), top, 40),
                                  ((20, 0), d.bulk, 40), ((20, 30), bot, 40)):
            ax, ay = x + px, y + py
            wires.append(f"N {ax} {ay} {ax + dx} {ay} {{lab={net}}}\n")
            label(ax + dx, ay, net, right=dx > 0)
        insts.append(
            f"C {{sg13g2_pr/{MODEL[d.kind]}.sym}} {x} {y} 0 0 {{name=M{d.name}\n"
            f"l={um(d.l)}\nw={um(d.w * d.nf)}\nng={d.nf}\nm=1\n"
            f"model={MODEL[d.kind]}\nspiceprefix=X\n}}\n")
    return "".join(out + wires + insts)


def write_sch(spec: CellSpec, path: Path) -> None:
    _atomic_write(Path(path), sch_text(spec))


# ---------------------------------------------------------------- xschem runs
def xschem_env() -> dict:
    """The environment for an xschem run: PDK set (the shell's is sky130A; the
    rcfile reads it), and ~/.xschem made first -- xschem creates it at start-up
    and parallel first runs race on it ("failure creating /root/.xschem")."""
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    return dict(os.environ, PDK=PDK)


def _xschem(args: list[str], cwd: Path, strict: bool = True) -> None:
    """Run xschem.  It exits 10 when netlisting finds an electrical error
    (e.g. "Error: undriven node: X") but still writes the netlist: strict=False
    lets a caller inspect such a netlist instead of failing."""
    exe = shutil.which("xschem")
    if not exe:
        raise SkerroError("xschem not found on PATH (needed for schematic views)")
    env = xschem_env()
    try:
        r = run_tool([exe, *args], cwd=cwd, env=env, capture_output=True,
                     text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SkerroError(f"xschem timed out after {TIMEOUT} s: {' '.join(args)}")
    if r.returncode != 0 and (strict or r.returncode != 10):
        msgs = (r.stderr + r.stdout).splitlines()
        why = [m for m in msgs if m.startswith("Error")] or msgs[-1:] or ["no output"]
        raise SkerroError(f"xschem failed (exit {r.returncode}): {'; '.join(why)}")


def make_symbol(cell: str, celldir: Path | None = None) -> Path:
    """<cell>.sym from <cell>.sch with xschem's own make_symbol (pin order = .sch pin order)."""
    celldir = Path(celldir or CELLS_DIR / cell)
    sym = celldir / f"{cell}.sym"
    # xschem writes the symbol beside the schematic: it works on a copy, so a
    # Ctrl-C or a second build at once never leaves half a .sym.
    with tempfile.TemporaryDirectory(dir=celldir) as tmp:
        shutil.copy(celldir / f"{cell}.sch", tmp)
        _xschem(["-q", "-x", "-r", "--rcfile", str(rcfile()),
                 "--command", "xschem make_symbol", f"{cell}.sch"], cwd=Path(tmp))
        out = Path(tmp, f"{cell}.sym")
        if not out.is_file():
            raise SkerroError(f"xschem make_symbol wrote no {sym}")
        _atomic_write(sym, out.read_bytes())
    return sym


# Lines xschem stamps with run-specific data; dropped so the CDL is reproducible.
_VOLATILE = re.compile(r"^\*\*.*(sch_path|date|time|host|user)", re.I)


def export_cdl(cell: str, outdir: Path, celldir: Path | None = None,
               strict: bool = True) -> Path:
    """CDL (LVS form: .subckt with ports, M devices) of <cell>.sch in outdir/<cell>.cdl."""
    celldir = Path(celldir or CELLS_DIR / cell)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    sch = (celldir / f"{cell}.sch").resolve()
    if not sch.is_file():
        raise SkerroError(f"no schematic {sch}")
    with tempfile.TemporaryDirectory(dir=outdir) as tmp:
        _xschem(["-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile()),
                 "--tcl", "set top_is_subckt 1; set lvs_netlist 1",
                 "-o", tmp, "-N", f"{cell}.cdl", str(sch)], cwd=celldir, strict=strict)
        raw = Path(tmp, f"{cell}.cdl")
        if not raw.is_file():
            raise SkerroError(f"xschem wrote no netlist for {cell}")
        lines = [l for l in raw.read_text().splitlines() if not _VOLATILE.match(l)]
    text = "\n".join(lines).strip() + "\n"
    # xschem exits 0 even when a symbol is not found; it only leaves a comment.
    missing = [l for l in lines if "IS MISSING" in l]
    if missing:
        raise SkerroError(f"{cell}: xschem could not resolve a symbol: {missing[0].strip('* ')}")
    ports = subckt_ports(text, cell)
    spec = load(cell).CELL if celldir == CELLS_DIR / cell else None
    if spec and ports != [p.name for p in spec.pins]:
        raise SkerroError(f"{cell}: .subckt pins {ports} differ from spec order "
                          f"{[p.name for p in spec.pins]}")
    dest = outdir / f"{cell}.cdl"
    _atomic_write(dest, text)
    return dest


# ---------------------------------------------------------------- checks
def subckt_ports(cdl_text: str, cell: str) -> list[str]:
    for line in cdl_text.splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == cell:
            return f[2:]
    raise SkerroError(f"no .subckt {cell} in netlist")


def _param(s: str) -> float:
    """'1.16u' / '130n' / '1' -> um (ng is unitless and parsed with int())."""
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    s = s.lower()
    return float(s[:-1]) * scale[s[-1]] if s[-1] in scale else float(s) * 1e6


def check_cdl_matches_spec(cdl_text: str, spec: CellSpec) -> list[str]:
    """Problems (empty list = match) between a CDL and the spec: port order,
    each device's nets D G S B, model, total width, length, ng, m."""
    problems = []
    try:
        ports = subckt_ports(cdl_text, spec.name)
        if ports != [p.name for p in spec.pins]:
            problems.append(f"ports {ports} != spec {[p.name for p in spec.pins]}")
    except SkerroError as e:
        problems.append(str(e))
    found = {}
    for line in cdl_text.splitlines():
        f = line.split()
        if f and f[0][0] in "Mm":
            found[f[0]] = f
    # Instance M<dev>; the kit symbol's lvs_format is "M@name", so the CDL says MM<dev>.
    want = {f"MM{d.name}": d for d in spec.devices}
    for name in sorted(set(found) - set(want)):
        problems.append(f"{name}: in CDL, not in spec")
    for name, d in want.items():
        f = found.get(name)
        if f is None:
            problems.append(f"{name}: in spec, missing from CDL")
            continue
        nets, model = f[1:5], f[5] if len(f) > 5 else ""
        params = dict(p.split("=", 1) for p in f[6:] if "=" in p)
        if nets != [d.d, d.g, d.s, d.bulk]:
            problems.append(f"{name}: nets D G S B {nets} != spec {[d.d, d.g, d.s, d.bulk]}")
        if model != MODEL[d.kind]:
            problems.append(f"{name}: model {model} != {MODEL[d.kind]}")
        try:
            if abs(_param(params["w"]) - d.w * d.nf) > 1e-6:
                problems.append(f"{name}: w={params['w']} != {um(d.w * d.nf)}")
            if abs(_param(params["l"]) - d.l) > 1e-6:
                problems.append(f"{name}: l={params['l']} != {um(d.l)}")
            if int(params["ng"]) != d.nf:
                problems.append(f"{name}: ng={params['ng']} != {d.nf}")
            if int(params.get("m", "1")) != 1:
                problems.append(f"{name}: m={params['m']} != 1")
        except (KeyError, ValueError) as e:
            problems.append(f"{name}: bad or missing parameter {e}")
    return problems


# ---------------------------------------------------------------- driver
def generate(cell: str, force: bool = False) -> Path:
    """Write <cell>.sch (only if absent or force), then .sym and .cdl from it with xschem,
    and fail if the CDL disagrees with the spec."""
    spec = load(cell).CELL
    celldir = CELLS_DIR / cell
    sch = celldir / f"{cell}.sch"
    if force or not sch.is_file():
        write_sch(spec, sch)
    make_symbol(cell)
    cdl = export_cdl(cell, celldir)
    problems = check_cdl_matches_spec(cdl.read_text(), spec)
    if problems:
        raise SkerroError(f"{cell}: CDL differs from spec: {'; '.join(problems)}")
    return cdl


if __name__ == "__main__":  # python -m skerro.schematic [cell ...] [--force]
    import sys
    args = [a for a in sys.argv[1:] if a != "--force"]
    from .cellspec import select
    for c in select(args or "all"):
        print(generate(c, force="--force" in sys.argv))
