"""skerro pex: parasitic extraction of a cell with klayout-pex (kpex, 2.5D engine, RC).

Why kpex and not Magic (measured here, see README "Extraction"): Magic 8.3.629
from the image is ten times faster (0.3 s against 4 s a cell) but kpex warns
that Magic before 8.3.679 reports twice the sidewall capacitance, and on
skr_dor8_ftd Magic's input-to-input coupling is indeed 0.36 fF where kpex
gives 0.20 fF.  kpex also runs the kit's LVS deck on the layout first, so an
extracted netlist always carries the schematic's net names for every matched
net, and a layout that does not match cannot be extracted silently.  At 17
cells the kpex time is well under a minute on two cores.

kpex lives in its own Python 3.12 venv (`.venv-pex`, made by `make setup`)
because it does not install into the project's Python 3.11.  Like the kit's
LVS runner, kpex exits 0 when the netlists do not match: the verdict is read
from the LVS database it writes, with the same strict reading as `skerro lvs`.

The netlist kpex writes is post-processed into the form the benches need:

* the subcircuit is named as the cell and its ports follow the CellSpec pin
  order (kpex orders them by layout);
* nets take their schematic names from the LVS cross-reference (kpex names
  inner nets `$12`; the dynamic node becomes `D` again), so a bench can probe
  an inner node by its schematic name, and RC sub-nodes become `D_P0_GatPoly`;
  `$` and `.` are replaced since ngspice reads `.` as a hierarchy separator;
* devices stay `X` instances of `sg13_lv_nmos` / `sg13_lv_pmos`, as the kit's
  ngspice models are subcircuits.

Outputs under build/pex/<cell>/: `<cell>.spice` (the netlist), `<cell>.gds`
(the generator's layout, the input kpex read), `fingerprint` (what the netlist was made from) and
`kpex/` (kpex's own run directory).
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import BUILD_DIR, CELLS_DIR, ROOT
from ..cellspec import CellSpec, load
from ..errors import SkerroError
from .kit import kit_env
from .lvs import read_verdict

PEX_DIR = BUILD_DIR / "pex"
PEX_VENV = ROOT / ".venv-pex"
# kpex's 2.5D engine in RC mode: coupling and ground capacitance plus wire,
# contact and gate-poly resistance.  Costs the same time as CC mode here.
KPEX_ARGS = ["--pdk", "ihp-sg13g2", "--2.5D", "--mode", "RC", "--threads", "1"]
KPEX_TIMEOUT_S = 600

_locks: dict[str, threading.Lock] = {}
_locks_guard = threading.Lock()


def _lock(name: str) -> threading.Lock:
    with _locks_guard:
        return _locks.setdefault(name, threading.Lock())


@dataclass
class PexResult:
    cell: str
    netlist: Path
    seconds: float          # wall time of this call (0 extraction when cached)
    extracted: bool         # False when the netlist was up to date
    devices: int
    resistors: int
    capacitors: int
    cap_total_ff: float     # every extracted capacitor, summed


def kpex_exe() -> Path:
    exe = os.environ.get("SKERRO_KPEX")
    path = Path(exe) if exe else PEX_VENV / "bin" / "kpex"
    if not path.is_file():
        raise SkerroError(f"klayout-pex not installed ({path}): run 'make setup'")
    return path


def kpex_version() -> str:
    try:
        r = subprocess.run([str(kpex_exe()), "--version"], capture_output=True, text=True, timeout=120)
    except OSError as e:
        raise SkerroError(f"klayout-pex does not run ({kpex_exe()}): {e}")
    if r.returncode != 0:
        raise SkerroError(f"klayout-pex does not run ({kpex_exe()}): {(r.stderr or r.stdout).strip()[:200]}")
    return (r.stdout or r.stderr).strip()


def netlist_path(name: str) -> Path:
    return PEX_DIR / name / f"{name}.spice"


def _write_atomic(path: Path, data: str | bytes) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    with os.fdopen(fd, "wb") as fh:
        fh.write(data.encode() if isinstance(data, str) else data)
    os.replace(tmp, path)


def _canonical(src: db.Layout) -> db.Layout:
    """A copy of the (flat, one-cell) generated layout with every layer's shapes
    merged and in sorted order.

    kpex numbers devices and net pieces in the order it meets the shapes, and
    ngspice's answers move in the last digit with the element order; a freshly
    routed cell and the same cell loaded from the route cache list (and split)
    their shapes differently, so without this the Liberty would not reproduce.
    """
    top = src.top_cell()
    if len(list(src.each_cell())) != 1:
        raise SkerroError(f"{top.name}: the generated layout is expected flat (one cell)")
    ly = db.Layout()
    ly.dbu = src.dbu
    dc = ly.create_cell(top.name)
    for li in sorted(src.layer_indexes(), key=lambda i: (src.get_info(i).layer, src.get_info(i).datatype)):
        dl = ly.layer(src.get_info(li))
        for poly in sorted(db.Region(top.shapes(li)).merged().each(), key=str):
            dc.shapes(dl).insert(poly)
        for text in sorted((sh.text for sh in top.shapes(li).each() if sh.is_text()), key=str):
            dc.shapes(dl).insert(text)
    return ly


def _layout(name: str) -> tuple[bytes, bytes]:
    """The cell's generated layout: GDS bytes (no timestamp) and a canonical digest.

    The digest lists every shape sorted per layer: the generator's shape
    order can change from run to run (set iteration), the geometry does not.
    """
    from ..build import build_layout
    ly = _canonical(build_layout(name).ly)
    h = hashlib.sha256()
    for cell in sorted(ly.each_cell(), key=lambda c: c.name):
        h.update(f"cell {cell.name}\n".encode())
        for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
            shapes = sorted(str(sh) for sh in cell.shapes(li).each())
            if shapes:
                h.update(f"layer {ly.get_info(li)}\n".encode() + "\n".join(shapes).encode())
        for inst in sorted(str(i) for i in cell.each_inst()):
            h.update(inst.encode())
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.write_timestamps = False
    with tempfile.TemporaryDirectory(prefix="skerro_pex_") as tmp:
        p = Path(tmp) / f"{name}.gds"
        ly.write(str(p), opts)
        return p.read_bytes(), h.digest()


# ---------------------------------------------------------------------------
# SPICE netlist text
# ---------------------------------------------------------------------------

def logical_lines(text: str) -> list[str]:
    """Netlist lines with `+` continuations joined and comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def split_element(line: str) -> tuple[str, list[str], list[str]]:
    """(name, nodes, rest) of an element line: X name n.. model params; R/C name a b value."""
    toks = line.split()
    kind = toks[0][0].upper()
    if kind in "RCL":
        return toks[0], toks[1:3], toks[3:]
    if kind == "X":
        k = next((i for i, t in enumerate(toks) if "=" in t), len(toks))
        return toks[0], toks[1:k - 1], toks[k - 1:]
    if kind == "M":
        return toks[0], toks[1:5], toks[5:]
    raise SkerroError(f"extracted netlist: element kind '{toks[0]}' not handled")


def read_subckt(text: str) -> tuple[str, list[str], list[str]]:
    """(name, ports, element lines) of the one subcircuit in a netlist."""
    name, ports, body, inside = None, [], [], False
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            if name is not None:
                raise SkerroError("extracted netlist holds more than one subcircuit")
            toks = line.split()
            name, ports, inside = toks[1], toks[2:], True
        elif low.startswith(".ends"):
            inside = False
        elif inside:
            body.append(line)
    if name is None:
        raise SkerroError("extracted netlist holds no subcircuit")
    return name, ports, body


def _node_name(tok: str, rename: dict[str, str]) -> str:
    """Node token with its net renamed and SPICE-safe characters: \\$12.$4.Metal1 -> D__4_Metal1."""
    t = tok.replace("\\", "")
    base, dot, sub = t.partition(".")
    base = rename.get(base, base)
    if base.startswith("$"):
        base = "net" + base[1:]
    s = base + ("_" + sub if dot else "")
    return s.replace("$", "_").replace(".", "_")


def convert(text: str, spec: CellSpec, rename: dict[str, str]) -> str:
    """kpex netlist text -> the cell's subcircuit with spec pin order and schematic net names."""
    name, ports, body = read_subckt(text)
    if name.lower() != spec.name.lower():
        raise SkerroError(f"{spec.name}: extracted subcircuit is named {name}")
    ports = [_node_name(p, rename) for p in ports]
    pins = [p.name for p in spec.pins]
    by_upper = {p.upper(): p for p in ports}
    missing = [p for p in pins if p.upper() not in by_upper]
    extra = [p for p in ports if p.upper() not in {q.upper() for q in pins}]
    if missing or extra:
        raise SkerroError(f"{spec.name}: extracted ports {ports} do not match the pins "
                          f"(missing {missing}, extra {extra})")
    L = [f"* {spec.name}: extracted by klayout-pex ({' '.join(KPEX_ARGS)}), written by skerro.flow.pex",
         "* ports in CellSpec pin order; nets carry their schematic names (LVS cross-reference)",
         f".subckt {spec.name} {' '.join(by_upper[p.upper()] for p in pins)}"]
    for line in body:
        ename, nodes, rest = split_element(line)
        ename = ename[0] + re.sub(r"[^A-Za-z0-9_]", "", ename[1:])
        L.append(" ".join([ename] + [_node_name(n, rename) for n in nodes] + rest))
    L += [f".ends {spec.name}", ""]
    return "\n".join(L)


def netlist_stats(text: str) -> tuple[int, int, int, float]:
    """(devices, resistors, capacitors, total capacitance fF) of a converted netlist."""
    _, _, body = read_subckt(text)
    ndev = nres = ncap = 0
    ctot = 0.0
    for line in body:
        k = line[0].upper()
        if k in "XM":
            ndev += 1
        elif k == "R":
            nres += 1
        elif k == "C":
            ncap += 1
            ctot += spice_number(line.split()[3]) * 1e15
    return ndev, nres, ncap, ctot


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text: str) -> float:
    """A SPICE number such as 10f, 0.2p, 1.5e-15, 3meg (trailing units ignored)."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*\s*",
                     text.lower())
    if not m:
        raise SkerroError(f"not a SPICE number: '{text}'")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def finger_netlist(cdl_text: str) -> str:
    """The CDL with every multi-finger device (ng=N, m=M) written as N*M single devices.

    kpex's own LVS deck keeps parallel devices apart (each finger gets its own
    parasitics), so its reference must list fingers one by one; the circuit
    is the same as the CDL the kit LVS checks.
    """
    out = []
    for line in logical_lines(cdl_text):
        if not line[0] in "Mm":
            out.append(line)
            continue
        toks = line.split()
        params = {t.split("=", 1)[0].lower(): t.split("=", 1)[1] for t in toks if "=" in t}
        ng = int(float(params.get("ng", "1")))
        m = int(float(params.get("m", "1")))
        if ng * m == 1:
            out.append(line)
            continue
        w = spice_number(params["w"]) / ng
        rest = [t for t in toks[1:] if "=" not in t]
        keep = [t for t in toks if "=" in t and t.split("=")[0].lower() not in ("w", "ng", "m")]
        for k in range(ng * m):
            out.append(" ".join([f"{toks[0]}_f{k}"] + rest + [f"w={w * 1e6:.6g}u"] + keep + ["ng=1", "m=1"]))
    return "\n".join(out) + "\n"


def _fingerprint(name: str, gds: bytes, cdl: bytes, version: str) -> str:
    h = hashlib.sha256()
    for part in (gds, cdl, version.encode(), " ".join(KPEX_ARGS).encode(),
                 Path(__file__).read_bytes()):
        h.update(hashlib.sha256(part).digest())
    return h.hexdigest()


def extract(name: str, force: bool = False) -> PexResult:
    """Extract one cell if its layout, CDL or kpex changed; return what was done."""
    t0 = time.time()
    spec = load(name).CELL
    with _lock(name):
        cdl = CELLS_DIR / name / f"{name}.cdl"
        if not cdl.is_file():
            raise SkerroError(f"{name}: no schematic netlist {cdl}: run 'skerro build {name}'")
        gds_bytes, digest = _layout(name)
        version = kpex_version()
        fp = _fingerprint(name, digest, cdl.read_bytes(), version)
        cell_dir = PEX_DIR / name
        out = netlist_path(name)
        fp_file = cell_dir / "fingerprint"
        if not force and out.is_file() and fp_file.is_file() and fp_file.read_text().strip() == fp:
            text = out.read_text()
            return PexResult(name, out, time.time() - t0, False, *netlist_stats(text))
        gds = cell_dir / f"{name}.gds"
        _write_atomic(gds, gds_bytes)
        text = run_kpex(spec, gds, cdl.read_text(), cell_dir)
        _write_atomic(out, text)
        _write_atomic(fp_file, fp + "\n")
        return PexResult(name, out, time.time() - t0, True, *netlist_stats(text))


def run_kpex(spec: CellSpec, gds: Path, cdl_text: str, work_dir: Path) -> str:
    """Run kpex on a GDS against a CDL in work_dir; the converted netlist text.

    Raises SkerroError when kpex fails or its LVS finds the layout does not
    match the CDL (kpex itself exits 0 then).
    """
    name = spec.name
    work_dir = Path(work_dir).resolve()
    run_dir = work_dir / "kpex"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    log = work_dir / "kpex.log"     # kpex empties its own out-dir
    ref = work_dir / f"{name}_fingers.cdl"
    _write_atomic(ref, finger_netlist(cdl_text))
    cmd = [str(kpex_exe()), "extract", *KPEX_ARGS, "--gds", str(Path(gds).resolve()),
           "--schematic", str(ref), "--cell", name, "--out-dir", str(run_dir)]
    env = kit_env()
    env["COLUMNS"] = "200"          # kpex formats its log to the terminal width
    try:
        with open(log, "w") as fh:
            p = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env,
                               timeout=KPEX_TIMEOUT_S, cwd=run_dir)
    except subprocess.TimeoutExpired:
        raise SkerroError(f"{name}: klayout-pex timed out after {KPEX_TIMEOUT_S} s (log {log})")
    if p.returncode != 0:
        raise SkerroError(f"{name}: klayout-pex failed (exit {p.returncode}, log {log})")
    lvsdbs = sorted(run_dir.glob(f"*__{name}/{name}.lvsdb*"))
    nets = sorted(run_dir.glob(f"*__{name}/{name}_k25d_pex_netlist.spice"))
    if not lvsdbs or not nets:
        raise SkerroError(f"{name}: klayout-pex wrote no {'LVS database' if not lvsdbs else 'netlist'} (log {log})")
    # kpex exits 0 on an LVS mismatch: read the verdict ourselves.
    verdict = read_verdict(lvsdbs[0], name)
    if not verdict.match:
        raise SkerroError(f"{name}: layout does not match its schematic, not extracted: "
                          f"{'; '.join(verdict.problems[:3])}")
    return convert(nets[0].read_text(), spec, _schematic_names(lvsdbs[0]))


def _schematic_names(lvsdb: Path) -> dict[str, str]:
    """Layout net name -> schematic net name, from the LVS cross-reference."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    names: dict[str, str] = {}
    for cp in xref.each_circuit_pair():
        for npair in xref.each_net_pair(cp):
            a, b = npair.first(), npair.second()
            if a and b and a.name != b.name:
                names[a.expanded_name()] = b.expanded_name()
    return names


def extracted_netlist(cell: str) -> Path:
    """The extracted SPICE subcircuit of a cell (extracted now if stale).

    The file holds `.subckt <cell> <pins in CellSpec order>` with `X` instances
    of sg13_lv_nmos / sg13_lv_pmos and the extracted R and C; inner nets carry
    their schematic names.  Raises SkerroError for an unknown cell, a missing
    kpex, or a layout that does not match its schematic.
    """
    return extract(cell).netlist
