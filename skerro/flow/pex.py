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
  an inner node by its schematic name; the net's other RC nodes become
  `D__1`, `D__2`, ... in one canonical order of nodes and elements
  (skerro.flow.netlist_order: kpex's own order and numbers change from run to
  run);
* devices stay `X` instances of `sg13_lv_nmos` / `sg13_lv_pmos`, as the kit's
  ngspice models are subcircuits.

Outputs under build/pex/<cell>/: `<cell>.spice` (the netlist), `<cell>.gds`
(the generator's layout, the input kpex read), `fingerprint` (what the netlist was made from) and
`kpex/` (kpex's own run directory).

Kit cells (`extract_kit`) and rows of kit cells (skerro.compare.rows) go
through the same `extract_layout` with the same KPEX_ARGS: a kit cell's layout
is copied out of the kit's sg13g2_stdcell.gds and checked against its
subcircuit in the kit's sg13g2_stdcell.cdl.
"""
from __future__ import annotations

import hashlib
import os
import re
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
# file_lock: two `skerro` runs (or a test beside a command) extracting the same
# cell wait for each other instead of sharing one kpex run directory.
from ..fsutil import file_lock, scratch_dir, write_atomic as _write_atomic
from ..pool import run_tool
from .kit import kit_env
from .lvs import read_verdict
from .netlist_order import canonical_order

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


_versions: dict = {}


def kpex_version() -> str:
    """kpex's own version line, asked once per process and installed executable:
    every extraction's fingerprint holds it, and `kpex --version` costs about a
    CPU-second (it imports klayout), which a cached netlist would otherwise pay
    on every call (15 cells x every test module that extracts)."""
    exe = kpex_exe()
    st = exe.stat()
    key = (str(exe), st.st_mtime_ns, st.st_size)
    if key in _versions:
        return _versions[key]
    try:
        r = run_tool([str(exe), "--version"], capture_output=True, text=True, timeout=120)
    except OSError as e:
        raise SkerroError(f"klayout-pex does not run ({exe}): {e}")
    if r.returncode != 0:
        raise SkerroError(f"klayout-pex does not run ({exe}): {(r.stderr or r.stdout).strip()[:200]}")
    _versions[key] = (r.stdout or r.stderr).strip()
    return _versions[key]


def netlist_path(name: str) -> Path:
    return PEX_DIR / name / f"{name}.spice"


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
    """The cell's generated layout: GDS bytes (no timestamp) and a canonical digest."""
    from ..build import build_layout
    return layout_bytes(build_layout(name).ly, name)


def layout_bytes(src: db.Layout, name: str) -> tuple[bytes, bytes]:
    """GDS bytes (no timestamp) and a canonical digest of a flat one-cell layout.

    The digest lists every shape sorted per layer: the generator's shape
    order can change from run to run (set iteration), the geometry does not.
    """
    ly = _canonical(src)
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


def _node_label(tok: str, rename: dict[str, str]) -> str:
    """The net a node belongs to (its schematic name, or `net#` for a net the
    schematic does not name): what stays the same from one extraction to the
    next.  kpex's sub-node numbers and even which of a net's nodes carries the
    bare net name change from run to run (skr_dor8_lck: N1 on a diffusion node
    in one run, on a poly node in the next)."""
    base = tok.replace("\\", "").partition(".")[0]
    base = rename.get(base, base)
    return "net#" if base.startswith("$") else base.replace("$", "_").replace(".", "_")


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
    elements, labels = [], {}
    for line in body:
        ename, nodes, rest = split_element(line)
        ename = ename[0] + re.sub(r"[^A-Za-z0-9_]", "", ename[1:])
        names = [_node_name(n, rename) for n in nodes]
        labels.update(zip(names, (_node_label(n, rename) for n in nodes)))
        elements.append((ename, names, rest))
    L += canonical_order(elements, labels, set(ports))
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
                 Path(__file__).read_bytes(), (Path(__file__).parent / "netlist_order.py").read_bytes()):
        h.update(hashlib.sha256(part).digest())
    return h.hexdigest()


def extract(name: str, force: bool = False) -> PexResult:
    """Extract one cell if its layout, CDL or kpex changed; return what was done."""
    spec = load(name).CELL
    cdl = CELLS_DIR / name / f"{name}.cdl"
    if not cdl.is_file():
        raise SkerroError(f"{name}: no schematic netlist {cdl}: run 'skerro build {name}'")
    return extract_layout(spec, lambda: _layout(name), cdl.read_text(), force=force)


def extract_layout(spec: CellSpec, layout, cdl_text: str, force: bool = False) -> PexResult:
    """Extract any flat one-cell layout against its CDL into build/pex/<spec.name>/.

    `layout` is a function giving (GDS bytes, canonical digest) (see
    layout_bytes); the netlist is reused while digest, CDL, kpex and this
    module are unchanged.  Skerro cells, kit cells and rows of kit cells
    (skerro.compare) all go through here, so both sides of a comparison are
    extracted with the same KPEX_ARGS.
    """
    t0 = time.time()
    name = spec.name
    with _lock(name), file_lock(PEX_DIR / name / ".lock"):
        gds_bytes, digest = layout()
        version = kpex_version()
        fp = _fingerprint(name, digest, cdl_text.encode(), version)
        cell_dir = PEX_DIR / name
        out = netlist_path(name)
        fp_file = cell_dir / "fingerprint"
        if not force and out.is_file() and fp_file.is_file() and fp_file.read_text().strip() == fp:
            text = out.read_text()
            return PexResult(name, out, time.time() - t0, False, *netlist_stats(text))
        gds = cell_dir / f"{name}.gds"
        _write_atomic(gds, gds_bytes)
        text = run_kpex(spec, gds, cdl_text, cell_dir)
        _write_atomic(out, text)
        _write_atomic(fp_file, fp + "\n")
        return PexResult(name, out, time.time() - t0, True, *netlist_stats(text))


# ---------------------------------------------------------------------------
# Kit cells: layout from the kit's GDS, circuit from the kit's CDL
# ---------------------------------------------------------------------------

KIT_GDS = ("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
KIT_CDL = ("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")
_PIN_DIR = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
_kit_cache: dict = {}


def kit_cdl(cell: str) -> str:
    """The `.SUBCKT cell ... .ENDS` block of the kit's CDL (M devices, *.PININFO)."""
    from ..tech import kit_path
    key = ("cdl",)
    if key not in _kit_cache:
        _kit_cache[key] = kit_path(*KIT_CDL).read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s.*?^\.ENDS", _kit_cache[key], re.M | re.S | re.I)
    if not m:
        raise SkerroError(f"unknown kit cell '{cell}' (not in the kit's sg13g2_stdcell.cdl)")
    return m.group(0) + "\n"


def kit_spec(cell: str) -> CellSpec:
    """A CellSpec of a kit cell: pins in the kit CDL's port order, directions from *.PININFO."""
    from ..cellspec import Pin
    text = kit_cdl(cell)
    ports = logical_lines(text)[0].split()[2:]
    m = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
    info = dict(t.split(":", 1) for t in (m.group(1).split() if m else []))
    pins = []
    for p in ports:
        use = "POWER" if p == "VDD" else "GROUND" if p == "VSS" else "SIGNAL"
        pins.append(Pin(p, _PIN_DIR.get(info.get(p, "B"), "INOUT"), use))
    return CellSpec(cell, f"kit cell {cell}", pins, [])


def kit_layout() -> db.Layout:
    """The kit's whole stdcell GDS (read once)."""
    from ..tech import kit_path
    key = ("gds",)
    with _locks_guard:
        if key not in _kit_cache:
            ly = db.Layout()
            ly.read(str(kit_path(*KIT_GDS)))
            _kit_cache[key] = ly
    return _kit_cache[key]


def kit_cell_layout(cell: str) -> db.Layout:
    """One kit cell copied out of the kit's GDS into a layout of its own (kit cells are flat)."""
    src = kit_layout()
    if not src.has_cell(cell):
        raise SkerroError(f"unknown kit cell '{cell}' (not in the kit's sg13g2_stdcell.gds)")
    ly = db.Layout()
    ly.dbu = src.dbu
    with _locks_guard:          # one reader of the shared kit layout at a time
        ly.create_cell(cell).copy_tree(src.cell(cell))
    return ly


def extract_kit(cell: str, force: bool = False) -> PexResult:
    """A kit cell's layout from the kit's GDS, extracted against its kit CDL
    with the same kpex settings as a Skerro cell (-> build/pex/<cell>/)."""
    spec = kit_spec(cell)
    return extract_layout(spec, lambda: layout_bytes(kit_cell_layout(cell), cell), kit_cdl(cell), force=force)


def run_kpex(spec: CellSpec, gds: Path, cdl_text: str, work_dir: Path) -> str:
    """Run kpex on a GDS against a CDL in work_dir; the converted netlist text.

    Raises SkerroError when kpex fails or its LVS finds the layout does not
    match the CDL (kpex itself exits 0 then).
    """
    name = spec.name
    work_dir = Path(work_dir).resolve()
    run_dir = work_dir / "kpex"
    scratch_dir(run_dir)
    log = work_dir / "kpex.log"     # kpex empties its own out-dir
    ref = work_dir / f"{name}_fingers.cdl"
    _write_atomic(ref, finger_netlist(cdl_text))
    cmd = [str(kpex_exe()), "extract", *KPEX_ARGS, "--gds", str(Path(gds).resolve()),
           "--schematic", str(ref), "--cell", name, "--out-dir", str(run_dir)]
    env = kit_env()
    env["COLUMNS"] = "200"          # kpex formats its log to the terminal width
    try:
        with open(log, "w") as fh:
            p = run_tool(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env,
                         timeout=KPEX_TIMEOUT_S, cwd=run_dir)
    except subprocess.TimeoutExpired:
        raise SkerroError(f"{name}: klayout-pex timed out after {KPEX_TIMEOUT_S} s (log {log})")
    off = []
    if p.returncode != 0:
        off = off_network_terminals(log.read_text(errors="replace"))
        if not off:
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
    text = nets[0].read_text()
    if off:
        text = join_off_network(text, off)
    return convert(text, spec, _schematic_names(lvsdbs[0]))


_OFF = re.compile(r"^\s*- terminal (\w+) of device \$(\d+) is not on the resistor network of its net (\S+)\s*$")


def off_network_terminals(log_text: str) -> list[tuple[str, str, str]]:
    """(terminal, device, net) of every "terminal ... is not on the resistor network"
    kpex's RC check reports, when that is all its check reports; else [].

    Seen on kit cells (sg13g2_dfrbp_1): a source diffusion joined to the rail
    through the well tap's Activ, to which the kit's tech info gives kpex no
    sheet resistance, so kpex leaves that node off its net's resistor network
    (floating in the netlist), says so and exits 1 after writing the netlist.
    """
    lines = log_text.splitlines()
    start = next((i for i, ln in enumerate(lines) if "extracted netlist is inconsistent" in ln), None)
    if start is None:
        return []
    out = []
    for ln in lines[start + 1:]:
        if re.match(r"^\[\d\d:\d\d:\d\d\]", ln) or not ln.strip():
            break
        m = _OFF.match(ln)
        if not m:
            return []               # some other inconsistency: not repaired
        out.append(m.groups())
    return out


def join_off_network(text: str, off: list[tuple[str, str, str]]) -> str:
    """kpex netlist text with each off-network terminal's node joined to its net's
    port node (no resistance): the LVS has put the terminal on that net."""
    terms = {"D": 0, "G": 1, "S": 2, "B": 3}
    lines = logical_lines(text)
    dev = {}
    for ln in lines:
        toks = ln.split()
        if toks[0].startswith("X$"):
            dev[toks[0][2:]] = toks[1:5]
    ports = set(next(ln.split()[2:] for ln in lines if ln.lower().startswith(".subckt")))
    rename = {}
    for term, d, net in off:
        if d not in dev or term not in terms:
            raise SkerroError(f"kpex names device ${d} terminal {term}, not in its netlist")
        if net not in ports:
            raise SkerroError(f"kpex leaves a terminal of inner net {net} off its resistor network")
        node = dev[d][terms[term]]
        if node != net:
            rename[node] = net
    out = []
    for raw in text.splitlines():
        if raw.startswith("*") or not raw.strip():
            out.append(raw)
            continue
        out.append(" ".join(rename.get(t, t) for t in raw.split()))
    return "\n".join(out) + "\n"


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


def extracted_netlists(names: list[str], progress=None) -> dict[str, Path]:
    """Every cell's extracted netlist (extracted first where stale), on the shared pool;
    a missing klayout-pex is one line before anything runs."""
    from ..pool import parallel_map
    kpex_exe()
    return {n: r.netlist for n, r in parallel_map(extract, names, "extracted", progress).items()}
